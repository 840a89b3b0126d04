// ============================================================================
// rules.cpp  kit and own design rules
// ============================================================================
#include "jotile/rules.hpp"

#include <cmath>
#include <stdexcept>
#include <vector>

namespace jotile {

namespace {

// Kit values are copied from sg13g2_tech_default.json (um, um2 for areas).
// tests/test_rule_table.py compares every kit entry against the JSON.
const std::vector<Rule>& entries() {
    static const std::vector<Rule> list = {
        // -------------------------------------------------------------------
        // Grid
        // -------------------------------------------------------------------
        {"grid",          0.005, false, "Drawing grid"},

        // -------------------------------------------------------------------
        // NWell
        // -------------------------------------------------------------------
        {"NW_a",          0.62,  false, "Min. NWell width"},
        {"NW_b",          0.62,  false, "Min. NWell space or notch (same net)"},
        {"NW_c",          0.31,  false, "Min. NWell enclosure of P+Activ"},
        {"NW_d",          0.31,  false, "Min. NWell space to external N+Activ"},
        {"NW_e",          0.24,  false, "Min. NWell enclosure of NWell tie N+Activ"},
        {"NW_f",          0.24,  false, "Min. NWell space to substrate tie P+Activ"},

        // -------------------------------------------------------------------
        // Activ
        // -------------------------------------------------------------------
        {"Act_a",         0.15,  false, "Min. Activ width"},
        {"Act_b",         0.21,  false, "Min. Activ space or notch"},
        {"Act_c",         0.23,  false, "Min. Activ drain/source extension beyond GatPoly"},
        {"Act_d",         0.122, false, "Min. Activ area (um2)"},
        {"Act_e",         0.15,  false, "Min. Activ enclosed area (um2)"},

        // -------------------------------------------------------------------
        // GatPoly
        // -------------------------------------------------------------------
        {"Gat_a",         0.13,  false, "Min. GatPoly width"},
        {"Gat_b",         0.18,  false, "Min. GatPoly space or notch"},
        {"Gat_c",         0.18,  false, "Min. GatPoly extension over Activ (end cap)"},
        {"Gat_d",         0.07,  false, "Min. GatPoly space to Activ"},
        {"Gat_e",         0.09,  false, "Min. GatPoly area (um2)"},

        // -------------------------------------------------------------------
        // pSD
        // -------------------------------------------------------------------
        {"pSD_a",         0.31,  false, "Min. pSD width"},
        {"pSD_b",         0.31,  false, "Min. pSD space or notch"},
        {"pSD_c",         0.18,  false, "Min. pSD enclosure of P+Activ in NWell"},
        {"pSD_c1",        0.03,  false, "Min. pSD enclosure of P+Activ in PWell"},
        {"pSD_d",         0.18,  false, "Min. pSD space to N+Activ in PWell"},
        {"pSD_d1",        0.03,  false, "Min. pSD space to N+Activ in NWell"},
        {"pSD_i",         0.3,   false, "Min. pSD enclosure of PFET gate not inside ThickGateOx"},
        {"pSD_j",         0.3,   false, "Min. pSD space to NFET gate not inside ThickGateOx"},

        // -------------------------------------------------------------------
        // Cont
        // -------------------------------------------------------------------
        {"Cnt_a",         0.16,  false, "Min. and max. Cont width"},
        {"Cnt_b",         0.18,  false, "Min. Cont space"},
        {"Cnt_c",         0.07,  false, "Min. Activ enclosure of Cont"},
        {"Cnt_d",         0.07,  false, "Min. GatPoly enclosure of Cont"},
        {"Cnt_e",         0.14,  false, "Min. Cont on GatPoly space to Activ"},
        {"Cnt_f",         0.11,  false, "Min. Cont on Activ space to GatPoly"},
        {"Cnt_g1",        0.09,  false, "Min. pSD space to Cont on nSD-Activ"},
        {"Cnt_g2",        0.09,  false, "Min. pSD overlap of Cont on pSD-Activ"},

        // -------------------------------------------------------------------
        // Metal1
        // -------------------------------------------------------------------
        {"M1_a",          0.16,  false, "Min. Metal1 width"},
        {"M1_b",          0.18,  false, "Min. Metal1 space or notch"},
        {"M1_c",          0.0,   false, "Min. Metal1 enclosure of Cont"},
        {"M1_c1",         0.05,  false, "Min. Metal1 endcap enclosure of Cont"},
        {"M1_d",          0.09,  false, "Min. Metal1 area (um2)"},

        // -------------------------------------------------------------------
        // Via1
        // -------------------------------------------------------------------
        {"V1_a",          0.19,  false, "Min. and max. Via1 width"},
        {"V1_b",          0.22,  false, "Min. Via1 space"},
        {"V1_c",          0.01,  false, "Min. Metal1 enclosure of Via1"},
        {"V1_c1",         0.05,  false, "Min. Metal1 endcap enclosure of Via1"},

        // -------------------------------------------------------------------
        // Metal2
        // -------------------------------------------------------------------
        {"Mn_a",          0.2,   false, "Min. Metal2 width"},
        {"Mn_b",          0.21,  false, "Min. Metal2 space or notch"},
        {"Mn_c",          0.005, false, "Min. Metal2 enclosure of Via1"},
        {"Mn_d",          0.144, false, "Min. Metal2 area (um2)"},

        // -------------------------------------------------------------------
        // Via2, and Metal3 on the Mn rules above
        // -------------------------------------------------------------------
        {"Vn_a",          0.19,  false, "Min. and max. Via2 width"},
        {"Vn_b",          0.22,  false, "Min. Via2 space"},
        {"Vn_c",          0.005, false, "Min. Metal2 enclosure of Via2"},
        {"Vn_c1",         0.05,  false, "Min. Metal2 endcap enclosure of Via2"},

        // -------------------------------------------------------------------
        // Latch-up
        // -------------------------------------------------------------------
        {"LU_c",          6.0,   false, "Max. extension of an abutted NWell tie beyond Cont"},
        {"LU_d",          6.0,   false, "Max. extension of NWell tie Activ beyond Cont"},

        // -------------------------------------------------------------------
        // Own rules
        // -------------------------------------------------------------------
        // Dev_w asks for W > 0.30 um, which is 0.305 um on the 5 nm grid.
        {"Dev_w",         0.305, true,  "Min. transistor width, W > 0.30 um"},
        {"Gate_straight", 0.0,   true,  "Every gate a straight GatPoly rectangle across Activ"},
        // The JSON has no entry for the deck's M2.c1 and M3.c1, so their
        // values are taken from the rule text in sg13g2_maximal.drc.
        {"M2_endcap",     0.05,  true,  "Min. Metal2 endcap enclosure of Via1, value of the deck's M2.c1"},
        {"M3_endcap",     0.05,  true,  "Min. Metal3 endcap enclosure of Via2, value of the deck's M3.c1"},
    };
    return list;
}

const Rule& find(const std::string& name) {
    const auto& table = rule_table();
    auto it = table.find(name);
    if (it == table.end()) throw std::out_of_range("unknown rule " + name);
    return it->second;
}

}  // namespace

const std::map<std::string, Rule>& rule_table() {
    static const std::map<std::string, Rule> table = [] {
        std::map<std::string, Rule> out;
        for (const Rule& rule : entries()) {
            if (!out.emplace(rule.name, rule).second) {
                throw std::logic_error("rule listed twice: " + rule.name);
            }
        }
        return out;
    }();
    return table;
}

Coord rule_nm(const std::string& name) {
    return static_cast<Coord>(std::llround(find(name).value_um * 1e3));
}

Coord rule_nm2(const std::string& name) {
    return static_cast<Coord>(std::llround(find(name).value_um * 1e6));
}

}  // namespace jotile
