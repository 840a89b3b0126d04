// ============================================================================
// liberty.hpp  Liberty writer
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "cells.hpp"
#include "figures.hpp"

namespace jotile::characterise {

std::string liberty_text(const std::string& library, const Corner& corner, const std::vector<CellFigures>& cells);

// Area in um2 from the MACRO's SIZE in a LEF file
double lef_area(const std::string& path, const std::string& cell);

}  // namespace jotile::characterise
