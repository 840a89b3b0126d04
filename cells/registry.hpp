// ============================================================================
// registry.hpp  cell generators known to jotile-gen
// ============================================================================
#pragma once

#include <functional>
#include <map>
#include <string>

#include "jotile/geometry.hpp"
#include "jotile/io.hpp"

namespace jotile {

struct Generator {
    std::function<Cell()> build;
    MacroClass macro_class = MacroClass::Core;
};

std::map<std::string, Generator>& generators();

struct Registration {
    Registration(const std::string& name, Generator generator) {
        generators()[name] = std::move(generator);
    }
};

}  // namespace jotile
