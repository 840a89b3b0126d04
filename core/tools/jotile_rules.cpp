// ============================================================================
// jotile_rules.cpp  print the rule table
// ============================================================================
#include <charconv>
#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>

#include "jotile/rules.hpp"

namespace {

// Fixed notation with the fewest digits that read back to the same double,
// so the value compares exactly against the kit's JSON.
std::string exact_decimal(double value) {
    char buffer[64];
    const auto result = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::fixed);
    if (result.ec != std::errc()) throw std::runtime_error("cannot format rule value");
    return std::string(buffer, result.ptr);
}

}  // namespace

int main() {
    try {
        // std::map keeps the names sorted
        for (const auto& [name, rule] : jotile::rule_table()) {
            std::printf("%s %s %s\n", name.c_str(), exact_decimal(rule.value_um).c_str(),
                        rule.own ? "own" : "kit");
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jotile-rules: %s\n", error.what());
        return 1;
    }
    return std::fflush(stdout) == 0 ? 0 : 1;
}
