// ============================================================================
// logic.hpp  Liberty function strings
// ============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace jotile::characterise {

struct LogicError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Evaluates a Liberty function (! ' * & + | ^, parentheses, 0 and 1) with
// every name bound in `levels`; an unknown name or a syntax error throws.
bool evaluate(const std::string& function, const std::map<std::string, bool>& levels);

// Names in the order they first appear.
std::vector<std::string> names_in(const std::string& function);

}  // namespace jotile::characterise
