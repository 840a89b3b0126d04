// ============================================================================
// search.cpp  bracketed pass-fail search
// ============================================================================
#include "search.hpp"

#include <algorithm>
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

int halvings(double width, double tolerance) {
    if (!(width > 0) || !(tolerance > 0)) throw SearchError("search range and tolerance must be positive");
    return std::max(0, static_cast<int>(std::ceil(std::log2(width / tolerance))));
}

SearchResult guided_search(const std::function<bool(double)>& passes, double fail_end, double pass_end,
                           double guess, double window, double tolerance) {
    if (!(window > 0)) throw SearchError("search window must be positive");
    const double direction = pass_end > fail_end ? 1.0 : -1.0;
    auto clamp = [&](double value) {
        return direction > 0 ? std::clamp(value, fail_end, pass_end) : std::clamp(value, pass_end, fail_end);
    };

    // Steps of window, 2 window, 4 window from the guess until the outcome turns
    double probe = clamp(guess);
    int runs = 1;
    const bool first = passes(probe);
    double good = first ? probe : pass_end;
    double bad = first ? fail_end : probe;
    double step = window;
    for (;;) {
        const double next = clamp(probe + (first ? -direction : direction) * step);
        if (next == probe) {
            throw SearchError("search end " + std::to_string(next * 1e12) + (first ? " ps does not fail" : " ps does not pass"));
        }
        ++runs;
        const bool outcome = passes(next);
        if (outcome == first) {
            const bool at_end = next == (first ? fail_end : pass_end);
            if (at_end) throw SearchError("search end " + std::to_string(next * 1e12) + (first ? " ps does not fail" : " ps does not pass"));
            probe = next;
            step *= 2;
            continue;
        }
        if (outcome) good = next; else bad = next;
        if (first) good = probe; else bad = probe;
        break;
    }

    const int steps = halvings(std::fabs(good - bad), tolerance);
    for (int k = 0; k < steps; ++k) {
        const double middle = 0.5 * (good + bad);
        if (passes(middle)) good = middle; else bad = middle;
    }
    return {good, bad, runs + steps};
}

}  // namespace jotile::characterise
