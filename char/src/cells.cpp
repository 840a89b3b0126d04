// ============================================================================
// cells.cpp  cell table, corners and grids
// ============================================================================
#include "cells.hpp"

#include <stdexcept>

namespace jotile::characterise {

namespace {
const std::string kKitLef = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
}

const std::vector<Corner>& corners() {
    static const std::vector<Corner> table = {
        // name              section   vdd   temp  ns/pF
        {"typ_1p20V_25C",   "mos_tt", 1.20,  25.0, 50.0},
        {"slow_1p08V_125C", "mos_ss", 1.08, 125.0, 90.0},
    };
    return table;
}

const Corner& corner(const std::string& name) {
    for (const auto& one : corners()) if (one.name == name) return one;
    throw std::runtime_error("unknown corner " + name);
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------
// Kit cells are here so that the same benches give their figures for the
// comparison tables; they are never written into the Jotile Liberty.
const std::vector<CellRow>& cell_table() {
    static const std::vector<CellRow> table = {
        {"jt_inv_1", Kind::Combinational, {"A"}, {{"Y", "!A"}}, {}, "", "", "lef/jt_inv_1.lef"},
        {"jt_mux2_1", Kind::Combinational, {"A0", "A1", "S"}, {{"X", "(S*A1)+(!S*A0)"}}, {}, "", "",
         "lef/jt_mux2_1.lef"},
        {"jt_dicelatch_1", Kind::Latch, {"D0", "D1", "G0", "G1"}, {{"Q0", "IQ"}, {"Q1", "IQ"}},
         {{"D0", "G0"}, {"D1", "G1"}}, "(G0*G1)", "(D0*D1)", "lef/jt_dicelatch_1.lef"},
        {"jt_dicedff_1", Kind::Register, {"D0", "D1", "CK0", "CK1"}, {{"Q0", "IQ"}, {"Q1", "IQ"}},
         {{"D0", "CK0"}, {"D1", "CK1"}}, "(CK0*CK1)", "(D0*D1)", "lef/jt_dicedff_1.lef"},
        {"jt_tap", Kind::Physical, {}, {}, {}, "", "", "lef/jt_tap.lef"},

        {"sg13g2_inv_1", Kind::Combinational, {"A"}, {{"Y", "!A"}}, {}, "", "", kKitLef},
        {"sg13g2_mux2_1", Kind::Combinational, {"A0", "A1", "S"}, {{"X", "(S*A1)+(!S*A0)"}}, {}, "", "",
         kKitLef},
        {"sg13g2_dlhq_1", Kind::Latch, {"D", "GATE"}, {{"Q", "IQ"}}, {{"D", "GATE"}}, "GATE", "D", kKitLef},
    };
    return table;
}

const CellRow& cell_row(const std::string& name) {
    for (const auto& row : cell_table()) if (row.name == name) return row;
    throw std::runtime_error("no characterisation row for cell " + name);
}

// ---------------------------------------------------------------------------
// Grids
// ---------------------------------------------------------------------------
const std::vector<double>& slew_index() {
    static const std::vector<double> index = {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
    return index;
}

const std::vector<double>& load_index() {
    static const std::vector<double> index = {0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3};
    return index;
}

const std::vector<double>& constraint_index() {
    static const std::vector<double> index = {0.0186, 0.51636, 1.263, 2.5074};
    return index;
}

}  // namespace jotile::characterise
