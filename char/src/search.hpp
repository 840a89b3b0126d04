// ============================================================================
// search.hpp  bracketed pass-fail search
// ============================================================================
#pragma once

#include <functional>
#include <stdexcept>

namespace jotile::characterise {

struct SearchError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct SearchResult {
    double value;      // the passing end of the last interval
    double failing;    // its failing end
    int runs;
};

// Both ends are simulated first and must differ: `pass_end` passes and
// `fail_end` fails. Then `steps` halvings; the last interval must be no
// wider than `tolerance`.
SearchResult bracket_search(const std::function<bool(double)>& passes, double fail_end,
                            double pass_end, int steps, double tolerance);

}  // namespace jotile::characterise
