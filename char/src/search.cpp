// ============================================================================
// search.cpp  bracketed pass-fail search
// ============================================================================
#include "search.hpp"

#include <cmath>
#include <string>

namespace jotile::characterise {

SearchResult bracket_search(const std::function<bool(double)>& passes, double fail_end,
                            double pass_end, int steps, double tolerance) {
    if (!(steps >= 0) || !(tolerance > 0)) throw SearchError("search needs a step count and a tolerance");
    if (!passes(pass_end)) {
        throw SearchError("search end " + std::to_string(pass_end * 1e12) + " ps does not pass");
    }
    if (passes(fail_end)) {
        throw SearchError("search end " + std::to_string(fail_end * 1e12) + " ps does not fail");
    }
    double good = pass_end;
    double bad = fail_end;
    for (int step = 0; step < steps; ++step) {
        const double middle = 0.5 * (good + bad);
        if (passes(middle)) good = middle; else bad = middle;
    }
    if (std::fabs(good - bad) > tolerance) {
        throw SearchError("search ends " + std::to_string(std::fabs(good - bad) * 1e12) +
                          " ps wide, more than its tolerance");
    }
    return {good, bad, steps + 2};
}

}  // namespace jotile::characterise
