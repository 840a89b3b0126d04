// ============================================================================
// checks.hpp  own layout checks, naming rule, layer and place
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "jotile/geometry.hpp"
#include "jotile/region.hpp"

namespace jotile {

struct Violation {
    std::string rule;
    std::string layer;
    Rect where;
    std::string message;
};

std::string describe(const Violation& violation);

// Width of every piece of a region below min.
std::vector<Violation> check_width(const Region& region, Coord min, const std::string& rule,
                                   const std::string& layer);
// Space or notch within one layer below min.
std::vector<Violation> check_space(const Region& region, Coord min, const std::string& rule,
                                   const std::string& layer);
// Separation between two layers below min (touching or overlapping shapes count too).
std::vector<Violation> check_separation(const Region& a, const Region& b, Coord min,
                                        const std::string& rule, const std::string& layer);
// outer must enclose inner by min on every side.
std::vector<Violation> check_enclosure(const Region& inner, const Region& outer, Coord min,
                                       const std::string& rule, const std::string& layer);
// outer must enclose by min each edge of inner that runs inside it; edges
// outside outer (a butted junction) are not judged.
std::vector<Violation> check_edge_enclosure(const Region& inner, const Region& outer, Coord min,
                                            const std::string& rule, const std::string& layer);
// Separation between two layers below min, except along edges where b
// touches a (a butted junction). Overlap fails.
std::vector<Violation> check_butted_separation(const Region& a, const Region& b, Coord min,
                                               const std::string& rule, const std::string& layer);
// a must extend beyond b by min where a crosses b (endcaps, source/drain).
std::vector<Violation> check_extension(const Region& a, const Region& b, Coord min,
                                       const std::string& rule, const std::string& layer);
// Every piece at least min_area nm2.
std::vector<Violation> check_area(const Region& region, Coord min_area, const std::string& rule,
                                  const std::string& layer);
// Every hole (area enclosed by the region) at least min_area nm2.
std::vector<Violation> check_hole_area(const Region& region, Coord min_area, const std::string& rule,
                                       const std::string& layer);
// Every piece exactly a size x size square (contacts).
std::vector<Violation> check_cut_size(const Region& region, Coord size, const std::string& rule,
                                      const std::string& layer);
// Every inner piece a rectangle that outer passes by min on two opposite sides.
std::vector<Violation> check_endcap_enclosure(const Region& inner, const Region& outer, Coord min,
                                              const std::string& rule, const std::string& layer);
// Separation of a from b below min, except where a crosses b and leaves it straight.
std::vector<Violation> check_crossing_separation(const Region& a, const Region& b, Coord min,
                                                 const std::string& rule, const std::string& layer);
// Every part of region within max of an anchor (latch-up tie reach).
std::vector<Violation> check_reach(const Region& region, const Region& anchors, Coord max,
                                   const std::string& rule, const std::string& layer);
// Every coordinate of the cell on the grid.
std::vector<Violation> check_grid(const Cell& cell, Coord grid);
// Dev_w: every gate (GatPoly and Activ) wider than 300 nm, i.e. 305 nm or more.
std::vector<Violation> check_device_width(const Cell& cell);
// Straight gates: every gate one rectangle crossing its Activ from side to side.
std::vector<Violation> check_gate_shape(const Cell& cell);

// Every own rule on a whole cell.
std::vector<Violation> check_cell(const Cell& cell);

}  // namespace jotile
