// ============================================================================
// lef.cpp  LEF macro writer, pins from CDL ports
// ============================================================================
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "jotile/io.hpp"
#include "jotile/region.hpp"

namespace jotile {

namespace {

std::string um(Coord v) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", static_cast<double>(v) / 1000.0);
    return buffer;
}

bool contains(const Region& region, Point p) {
    for (const Rect& r : region.rects()) {
        if (p.x >= r.x0 && p.x <= r.x1 && p.y >= r.y0 && p.y <= r.y1) return true;
    }
    return false;
}

const char* class_name(MacroClass c) {
    switch (c) {
        case MacroClass::WellTap: return "CORE WELLTAP";
        case MacroClass::Spacer: return "CORE SPACER";
        case MacroClass::Tie: return "CORE TIEHIGH";
        case MacroClass::Core: break;
    }
    return "CORE";
}

void rects_out(std::ostringstream& out, const std::vector<Rect>& rects, const char* indent) {
    for (const Rect& r : rects)
        out << indent << "RECT " << um(r.x0) << " " << um(r.y0) << " " << um(r.x1) << " " << um(r.y1) << " ;\n";
}

}  // namespace

std::string lef_text(const Cell& cell, const std::vector<Port>& ports, const LefOptions& options) {
    const auto pieces = Region(cell.on(layers::Metal1)).pieces();
    std::vector<bool> used(pieces.size(), false);
    std::ostringstream out;

    out << "MACRO " << cell.name() << "\n"
        << "  CLASS " << class_name(options.macro_class) << " ;\n"
        << "  ORIGIN 0 0 ;\n"
        << "  FOREIGN " << cell.name() << " 0 0 ;\n"
        << "  SIZE " << um(cell.width()) << " BY " << um(cell.height()) << " ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SITE " << options.site << " ;\n";

    // Pins
    for (const Port& port : ports) {
        std::vector<size_t> found;
        for (const Label& label : cell.labels()) {
            if (label.text != port.name || !(label.layer == layers::Metal1Text)) continue;
            bool hit = false;
            for (size_t i = 0; i < pieces.size(); ++i) {
                if (contains(pieces[i], label.at)) {
                    found.push_back(i);
                    hit = true;
                }
            }
            if (!hit) throw std::runtime_error(cell.name() + ": label " + port.name + " is not on Metal1");
        }
        if (found.empty()) throw std::runtime_error(cell.name() + ": port " + port.name + " has no Metal1 label");

        const bool power = port.name == "VDD";
        const bool ground = port.name == "VSS";
        const char* direction = port.direction == 'I' ? "INPUT" : port.direction == 'O' ? "OUTPUT" : "INOUT";
        out << "  PIN " << port.name << "\n"
            << "    DIRECTION " << direction << " ;\n"
            << "    USE " << (power ? "POWER" : ground ? "GROUND" : "SIGNAL") << " ;\n";
        if (power || ground) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n      LAYER Metal1 ;\n";
        for (size_t i : found) {
            if (used[i]) continue;
            used[i] = true;
            rects_out(out, pieces[i].rects(), "        ");
        }
        out << "    END\n  END " << port.name << "\n";
    }

    // Obstructions
    std::vector<Rect> obstruction;
    for (size_t i = 0; i < pieces.size(); ++i) {
        if (used[i]) continue;
        for (const Rect& r : pieces[i].rects()) obstruction.push_back(r);
    }
    const std::vector<Rect> via1 = Region(cell.on(layers::Via1)).rects();
    const std::vector<Rect> metal2 = Region(cell.on(layers::Metal2)).rects();
    const std::vector<Rect> via2 = Region(cell.on(layers::Via2)).rects();
    const std::vector<Rect> metal3 = Region(cell.on(layers::Metal3)).rects();
    if (!obstruction.empty() || !via1.empty() || !metal2.empty() || !via2.empty() || !metal3.empty()) {
        out << "  OBS\n";
        if (!obstruction.empty()) {
            out << "    LAYER Metal1 ;\n";
            rects_out(out, obstruction, "      ");
        }
        if (!via1.empty()) {
            out << "    LAYER Via1 ;\n";
            rects_out(out, via1, "      ");
        }
        if (!metal2.empty()) {
            out << "    LAYER Metal2 ;\n";
            rects_out(out, metal2, "      ");
        }
        if (!via2.empty()) {
            out << "    LAYER Via2 ;\n";
            rects_out(out, via2, "      ");
        }
        if (!metal3.empty()) {
            out << "    LAYER Metal3 ;\n";
            rects_out(out, metal3, "      ");
        }
        out << "  END\n";
    }
    out << "END " << cell.name() << "\n";
    return out.str();
}

void write_lef(const Cell& cell, const std::vector<Port>& ports, const LefOptions& options,
               const std::string& path) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
        << lef_text(cell, ports, options) << "\nEND LIBRARY\n";
    if (!out) throw std::runtime_error("write failed: " + path);
}

}  // namespace jotile
