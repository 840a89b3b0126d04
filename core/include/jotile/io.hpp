// ============================================================================
// io.hpp  GDSII, LEF and CDL port reading
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "jotile/geometry.hpp"

namespace jotile {

// ---------------------------------------------------------------------------
// CDL ports
// ---------------------------------------------------------------------------
struct Port {
    std::string name;
    char direction;  // 'I', 'O' or 'B', from *.PININFO
};

// Ports of one .SUBCKT in the order written, with *.PININFO directions.
// Throws std::runtime_error on a missing subcircuit, a missing or garbled PININFO,
// or a port that PININFO does not name.
std::vector<Port> read_cdl_ports(const std::string& path, const std::string& subckt);
std::vector<Port> parse_cdl_ports(const std::string& text, const std::string& subckt);

// ---------------------------------------------------------------------------
// Writers
// ---------------------------------------------------------------------------
void write_gds(const Cell& cell, const std::string& path);

enum class MacroClass { Core, WellTap, Spacer, Tie };

struct LefOptions {
    std::string site = "JotileSite";
    MacroClass macro_class = MacroClass::Core;
};

// PINs come from the CDL ports. Each port's Metal1 is the connected Metal1 piece
// under its Metal1 text label; every other Metal1 shape goes under OBS.
void write_lef(const Cell& cell, const std::vector<Port>& ports, const LefOptions& options,
               const std::string& path);
std::string lef_text(const Cell& cell, const std::vector<Port>& ports, const LefOptions& options);

}  // namespace jotile
