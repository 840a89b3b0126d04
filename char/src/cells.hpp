// ============================================================================
// cells.hpp  cell table, corners and grids
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace jotile::characterise {

struct Corner {
    std::string name;
    std::string section;
    double vdd;
    double temp;
    double settle_ns_per_pf;   // output settling allowance for the heaviest load
};

enum class Kind { Combinational, Latch, Register, Physical };

// One data and clock pair of a latch or register; a DICE cell has one pair a copy.
struct Copy {
    std::string data;
    std::string clock;
};

struct Output {
    std::string pin;
    std::string function;
};

struct CellRow {
    std::string name;
    Kind kind;
    std::vector<std::string> inputs;
    std::vector<Output> outputs;
    std::vector<Copy> copies;         // latches and registers
    std::string enable;               // latch enable, register clocked_on
    std::string data_in;              // latch data_in, register next_state
    std::string lef;                  // file that holds its MACRO
};

const std::vector<Corner>& corners();
const Corner& corner(const std::string& name);
const std::vector<CellRow>& cell_table();
const CellRow& cell_row(const std::string& name);

// Kit grids (sg13g2_stdcell), ns and pF
const std::vector<double>& slew_index();
const std::vector<double>& load_index();
const std::vector<double>& constraint_index();

// 20 to 80 % slew to the length of a straight rail-to-rail ramp
inline double ramp_of(double slew) { return slew / 0.6; }

}  // namespace jotile::characterise
