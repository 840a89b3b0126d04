// ============================================================================
// rules.hpp  rule table in the kit deck's names
// ============================================================================
#pragma once

#include <map>
#include <string>

#include "jotile/geometry.hpp"

namespace jotile {

struct Rule {
    std::string name;     // kit deck name, e.g. "M1_b", or an own rule ("Dev_w")
    double value_um;      // value as the kit's JSON gives it (um, or um2 for areas)
    bool own;             // true for the project's own rules
    std::string about;    // one line
};

// Every rule the generators and checks use, kit rules with the kit's values.
const std::map<std::string, Rule>& rule_table();

// Value of a rule in nm (lengths) or nm2 (areas); throws std::out_of_range on an unknown name.
Coord rule_nm(const std::string& name);
Coord rule_nm2(const std::string& name);

}  // namespace jotile
