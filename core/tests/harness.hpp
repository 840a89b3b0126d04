// ============================================================================
// harness.hpp  named test cases for the C++ unit tests
// ============================================================================
#pragma once

#include <cstdio>
#include <exception>
#include <functional>
#include <string>

namespace jotile::testing {

inline int cases = 0;
inline int failed = 0;

// A case passes when its body returns an empty string; a thrown exception fails it.
inline void run(const std::string& name, const std::function<std::string()>& body) {
    ++cases;
    std::string problem;
    try {
        problem = body();
    } catch (const std::exception& error) {
        problem = std::string("exception: ") + error.what();
    }
    if (problem.empty()) {
        std::printf("pass  %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL  %s: %s\n", name.c_str(), problem.c_str());
    }
}

}  // namespace jotile::testing
