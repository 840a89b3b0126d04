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

// The same search over [fail_end, pass_end], begun at `guess`. Steps of
// `window`, then twice and four times as much, go out from the guess until
// the outcome turns; then the bracket is halved. An end reached without the
// outcome turning fails.
SearchResult guided_search(const std::function<bool(double)>& passes, double fail_end, double pass_end,
                           double guess, double window, double tolerance);

// Halvings that bring `width` within `tolerance`
int halvings(double width, double tolerance);

}  // namespace jotile::characterise
