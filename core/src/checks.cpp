// ============================================================================
// checks.cpp  own layout checks on merged Manhattan regions
// ============================================================================
#include "jotile/checks.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>

#include "jotile/rules.hpp"

namespace jotile {

namespace {

// ---------------------------------------------------------------------------
// Region helpers
// ---------------------------------------------------------------------------
struct Direction {
    Coord west;
    Coord east;
    Coord south;
    Coord north;
};

constexpr Direction kDirections[] = {{1, 0, 0, 0}, {0, 1, 0, 0}, {0, 0, 1, 0}, {0, 0, 0, 1}};

Direction opposite(const Direction& d) { return {d.east, d.west, d.north, d.south}; }

Region from_rect(const Rect& rect) { return Region(std::vector<Rect>{rect}); }

Region grown(const Region& region, Coord west, Coord east, Coord south, Coord north) {
    PolygonSet set(region.set());
    set.bloat(west, east, south, north);
    return Region(set);
}

Region pushed(const Region& region, const Direction& direction, Coord length) {
    return grown(region, direction.west * length, direction.east * length, direction.south * length,
                 direction.north * length);
}

// Doubled coordinates make an odd half-rule exact: an opening or closing by
// (min - 1) there keeps exactly min and removes min - 1 nm.
Region doubled(const Region& region) {
    std::vector<Rect> rects = region.rects();
    for (Rect& r : rects) r = {2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1};
    return Region(rects);
}

Coord floor_half(Coord v) { return v >= 0 ? v / 2 : -((-v + 1) / 2); }
Coord ceil_half(Coord v) { return -floor_half(-v); }

Rect halved(const Rect& r) { return {floor_half(r.x0), floor_half(r.y0), ceil_half(r.x1), ceil_half(r.y1)}; }

bool covered(const Rect& rect, const Region& region) { return (from_rect(rect) - region).empty(); }

bool is_rectangle(const Region& piece) {
    const Rect box = piece.extents();
    return piece.area() == box.width() * box.height();
}

Region interacting(const Region& region, const Region& other) {
    std::vector<Rect> rects;
    for (const Region& piece : region.pieces()) {
        if ((piece & other).empty()) continue;
        const auto piece_rects = piece.rects();
        rects.insert(rects.end(), piece_rects.begin(), piece_rects.end());
    }
    return Region(rects);
}

Region not_interacting(const Region& region, const Region& other) {
    return region - interacting(region, other);
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------
// Opening and closing with a square see only edges whose projections
// overlap. Diagonal necks and gaps are found from pairs of corners instead,
// with the deck's euclidean distance.
struct Corner {
    Point at;
    int facing_x;  // diagonal away from the corner: into the outside for a
    int facing_y;  // convex corner, into the inside for a concave one
    bool convex;
    size_t piece;
};

int sign(Coord v) { return (v > 0) - (v < 0); }

std::vector<Corner> corners_of(const Region& region) {
    std::vector<Corner> out;
    const std::vector<Region> pieces = region.pieces();
    for (size_t index = 0; index < pieces.size(); ++index) {
        for (std::vector<Point> ring : pieces[index].outlines()) {
            const size_t n = ring.size();
            if (n < 4) continue;

            // Keep the inside on the left of the walk
            const int ex = sign(ring[1].x - ring[0].x), ey = sign(ring[1].y - ring[0].y);
            const Coord lx = ring[0].x + ex - ey, ly = ring[0].y + ey + ex;
            const Rect probe{std::min(ring[0].x, lx), std::min(ring[0].y, ly), std::max(ring[0].x, lx),
                             std::max(ring[0].y, ly)};
            if ((from_rect(probe) & pieces[index]).empty()) std::reverse(ring.begin(), ring.end());

            for (size_t i = 0; i < n; ++i) {
                const Point& prev = ring[(i + n - 1) % n];
                const Point& at = ring[i];
                const Point& next = ring[(i + 1) % n];
                const int inx = sign(at.x - prev.x), iny = sign(at.y - prev.y);
                const int outx = sign(next.x - at.x), outy = sign(next.y - at.y);
                const int turn = inx * outy - iny * outx;
                if (turn == 0) continue;
                out.push_back({at, inx - outx, iny - outy, turn > 0, index});
            }
        }
    }
    return out;
}

// Corners facing each other, closer than min. Each place spans both corners.
std::vector<Rect> facing_pairs(const std::vector<Corner>& first, const std::vector<Corner>& second, Coord min,
                               bool same_list, bool same_piece) {
    std::vector<Rect> places;
    const double limit = static_cast<double>(min) * static_cast<double>(min);
    for (size_t i = 0; i < first.size(); ++i) {
        const Corner& c = first[i];
        for (size_t j = same_list ? i + 1 : 0; j < second.size(); ++j) {
            const Corner& d = second[j];
            if (d.facing_x != -c.facing_x || d.facing_y != -c.facing_y) continue;
            if (same_piece && c.piece != d.piece) continue;
            const Coord dx = d.at.x - c.at.x, dy = d.at.y - c.at.y;
            if (dx * c.facing_x < 0 || dy * c.facing_y < 0) continue;
            if (std::abs(dx) >= min || std::abs(dy) >= min) continue;
            if (static_cast<double>(dx) * dx + static_cast<double>(dy) * dy >= limit) continue;
            places.push_back({std::min(c.at.x, d.at.x), std::min(c.at.y, d.at.y), std::max(c.at.x, d.at.x),
                              std::max(c.at.y, d.at.y)});
        }
    }
    return places;
}

std::vector<Corner> only(const std::vector<Corner>& corners, bool convex) {
    std::vector<Corner> out;
    for (const Corner& c : corners) {
        if (c.convex == convex) out.push_back(c);
    }
    return out;
}

// ---------------------------------------------------------------------------
// Reporting
// ---------------------------------------------------------------------------
std::string um(double nm, double scale = 1e3) {
    char buffer[48];
    const auto result = std::to_chars(buffer, buffer + sizeof buffer, nm / scale, std::chars_format::fixed);
    return std::string(buffer, result.ptr);
}

std::string um2(Coord nm2) { return um(static_cast<double>(nm2), 1e6); }

std::vector<Violation> report(const Region& errors, const std::string& rule, const std::string& layer,
                              const std::string& message) {
    std::vector<Violation> out;
    for (const Region& piece : errors.pieces()) out.push_back({rule, layer, piece.extents(), message});
    return out;
}

// Touching places merge into one violation. A place of zero size (touching
// corners) is widened by 1 nm to remain a shape.
std::vector<Violation> report_places(std::vector<Rect> places, const std::string& rule, const std::string& layer,
                                     const std::string& message) {
    for (Rect& r : places) {
        if (r.x1 == r.x0) ++r.x1;
        if (r.y1 == r.y0) ++r.y1;
    }
    return report(Region(places), rule, layer, message);
}

template <typename T>
void append(std::vector<T>& to, std::vector<T> from) {
    to.insert(to.end(), std::make_move_iterator(from.begin()), std::make_move_iterator(from.end()));
}

// ---------------------------------------------------------------------------
// Gates
// ---------------------------------------------------------------------------
enum class Axis { None, Vertical, Horizontal };

struct Gate {
    Rect box;
    bool rectangle;
    Axis poly_axis;  // direction of the GatPoly line through the gate
};

// A gate is straight when it is one rectangle that GatPoly leaves across two opposite sides and bare Activ flanks on the other two.
std::vector<Gate> gates_of(const Cell& cell) {
    const Region activ(cell.on(layers::Activ));
    const Region poly(cell.on(layers::GatPoly));
    const Region poly_out = poly - activ;
    const Region bare = activ - poly;

    std::vector<Gate> gates;
    for (const Region& piece : (poly & activ).pieces()) {
        const Rect b = piece.extents();
        const Rect top{b.x0, b.y1, b.x1, b.y1 + 1};
        const Rect bottom{b.x0, b.y0 - 1, b.x1, b.y0};
        const Rect left{b.x0 - 1, b.y0, b.x0, b.y1};
        const Rect right{b.x1, b.y0, b.x1 + 1, b.y1};

        Axis axis = Axis::None;
        if (covered(top, poly_out) && covered(bottom, poly_out) && covered(left, bare) && covered(right, bare)) {
            axis = Axis::Vertical;
        } else if (covered(left, poly_out) && covered(right, poly_out) && covered(top, bare) &&
                   covered(bottom, bare)) {
            axis = Axis::Horizontal;
        }
        gates.push_back({b, is_rectangle(piece), axis});
    }
    return gates;
}

// ---------------------------------------------------------------------------
// Row context
// ---------------------------------------------------------------------------
Coord mirror(Coord v, int side, Coord size) {
    if (side < 0) return -v;
    if (side > 0) return 2 * size - v;
    return v;
}

Rect mirrored(const Rect& r, int column, int row, Coord width, Coord height) {
    const Coord xa = mirror(r.x0, column, width), xb = mirror(r.x1, column, width);
    const Coord ya = mirror(r.y0, row, height), yb = mirror(r.y1, row, height);
    return {std::min(xa, xb), std::min(ya, yb), std::max(xa, xb), std::max(ya, yb)};
}

// The cell with its neighbours mirrored about every edge and corner.
Cell row_context(const Cell& cell) {
    Cell context(cell.name() + "_row", cell.width(), cell.height());
    for (const auto& [layer, rects] : cell.shapes()) {
        for (const Rect& r : rects) {
            for (int column = -1; column <= 1; ++column) {
                for (int row = -1; row <= 1; ++row) {
                    context.add(layer, mirrored(r, column, row, cell.width(), cell.height()));
                }
            }
        }
    }
    return context;
}

bool touches(const Rect& a, const Rect& b) {
    return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
}

}  // namespace

// ============================================================================
// Report text
// ============================================================================
std::string describe(const Violation& violation) {
    const Rect& w = violation.where;
    char place[128];
    std::snprintf(place, sizeof place, "(%.3f,%.3f;%.3f,%.3f)", w.x0 / 1e3, w.y0 / 1e3, w.x1 / 1e3, w.y1 / 1e3);
    return violation.rule + " " + violation.layer + " at " + place + " um: " + violation.message;
}

// ============================================================================
// Generic checks
// ============================================================================
std::vector<Violation> check_width(const Region& region, Coord min, const std::string& rule,
                                   const std::string& layer) {
    if (min <= 0 || region.empty()) return {};
    const Region big = doubled(region);
    const Coord half = min - 1;
    const Region narrow = big - big.sized(-half).sized(half);

    std::vector<Rect> places;
    for (const Region& piece : narrow.pieces()) places.push_back(halved(piece.extents()));
    const std::vector<Corner> concave = only(corners_of(region), false);
    append(places, facing_pairs(concave, concave, min, true, true));
    return report_places(places, rule, layer, "width below " + um(min) + " um");
}

std::vector<Violation> check_space(const Region& region, Coord min, const std::string& rule,
                                   const std::string& layer) {
    if (min <= 0 || region.empty()) return {};
    const Region big = doubled(region);
    const Coord half = min - 1;
    const Region gaps = big.sized(half).sized(-half) - big;

    std::vector<Rect> places;
    for (const Region& piece : gaps.pieces()) places.push_back(halved(piece.extents()));
    const std::vector<Corner> convex = only(corners_of(region), true);
    append(places, facing_pairs(convex, convex, min, true, false));
    return report_places(places, rule, layer, "space or notch below " + um(min) + " um");
}

// Touching or overlapping shapes count as separation 0.
std::vector<Violation> check_separation(const Region& a, const Region& b, Coord min,
                                        const std::string& rule, const std::string& layer) {
    if (a.empty() || b.empty()) return {};
    const Region across = (grown(a, min, min, 0, 0) & b) | (grown(a, 0, 0, min, min) & b);

    std::vector<Rect> places;
    for (const Region& piece : across.pieces()) {
        places.push_back((piece | (piece.sized(min) & a)).extents());
    }
    append(places, facing_pairs(only(corners_of(a), true), only(corners_of(b), true), min, false, false));
    return report_places(places, rule, layer, "separation below " + um(min) + " um");
}

// The shrink is square, so near a concave corner of outer the inner shape
// must keep min in x and in y at once. That is stricter than the deck.
std::vector<Violation> check_enclosure(const Region& inner, const Region& outer, Coord min,
                                       const std::string& rule, const std::string& layer) {
    const Region bare = inner - outer.sized(-min);
    return report(bare, rule, layer, "enclosure below " + um(min) + " um");
}

// Edges of inner whose inside lies in outer start a strip of length min
// away from inner, which must lie in outer. Edges of inner outside outer are
// not judged, as in the deck, so an Activ that crosses the implant edge (a
// butted junction) is measured only along its edges under the implant.
std::vector<Violation> check_edge_enclosure(const Region& inner, const Region& outer, Coord min,
                                            const std::string& rule, const std::string& layer) {
    if (inner.empty() || min <= 0) return {};
    Region short_of = Region();
    for (const Direction& direction : kDirections) {
        const Region outside = pushed(inner, direction, 1) - inner;
        const Region judged = (pushed(outside, opposite(direction), 1) - outside) & outer;
        const Region seed = pushed(judged, direction, 1) - inner;
        const Region strip = min > 1 ? pushed(seed, direction, min - 1) : seed;
        short_of = short_of | (strip - outer);
    }

    std::vector<Rect> places;
    for (const Region& piece : short_of.pieces()) places.push_back(piece.extents());

    // Corners of inner facing a notch of outer, by the euclidean distance
    std::vector<Corner> inside;
    for (const Corner& c : only(corners_of(inner), true)) {
        const Rect probe{c.at.x - (c.facing_x > 0), c.at.y - (c.facing_y > 0), c.at.x + (c.facing_x < 0),
                         c.at.y + (c.facing_y < 0)};
        if (covered(probe, outer)) inside.push_back(c);
    }
    append(places, facing_pairs(inside, only(corners_of(outer), false), min, false, false));
    return report_places(places, rule, layer, "enclosure below " + um(min) + " um");
}

// Strips of length min leave every edge of a that b does not touch, and must
// miss b. An edge that b touches is a butted junction, which the deck's
// pSD.d and pSD.d1 do not judge. b over a fails.
std::vector<Violation> check_butted_separation(const Region& a, const Region& b, Coord min,
                                               const std::string& rule, const std::string& layer) {
    if (a.empty() || b.empty() || min <= 0) return {};
    Region near = a & b;
    for (const Direction& direction : kDirections) {
        const Region free = (pushed(a, direction, 1) - a) - b;
        const Region strip = min > 1 ? pushed(free, direction, min - 1) : free;
        near = near | (strip & b);
    }

    std::vector<Rect> places;
    for (const Region& piece : near.pieces()) places.push_back(piece.extents());
    append(places, facing_pairs(only(corners_of(a), true), only(corners_of(b), true), min, false, false));
    return report_places(places, rule, layer, "separation below " + um(min) + " um");
}

// Each edge of b inside a starts a strip of length min away from b, which
// must lie in a. An edge where a and b end together counts as no extension.
std::vector<Violation> check_extension(const Region& a, const Region& b, Coord min,
                                       const std::string& rule, const std::string& layer) {
    const Region overlap = a & b;
    Region short_of = Region();

    for (const Direction& direction : kDirections) {
        const Region leaving = (pushed(overlap, direction, 1) - overlap) - b;
        const Region seed = leaving & a;
        const Region stopped = leaving - a;
        const Region strip = min > 1 ? pushed(seed, direction, min - 1) : seed;
        short_of = short_of | (strip - a) | stopped;
    }

    std::vector<Violation> out = report(short_of, rule, layer, "extension below " + um(min) + " um");
    for (const Region& piece : a.pieces()) {
        if (!(piece & b).empty() && (piece - b).empty()) {
            out.push_back({rule, layer, piece.extents(), "does not extend beyond the shape it crosses"});
        }
    }
    return out;
}

std::vector<Violation> check_area(const Region& region, Coord min_area, const std::string& rule,
                                  const std::string& layer) {
    std::vector<Violation> out;
    for (const Region& piece : region.pieces()) {
        if (piece.area() < min_area) {
            out.push_back({rule, layer, piece.extents(),
                           "area " + um2(piece.area()) + " um2 below " + um2(min_area) + " um2"});
        }
    }
    return out;
}

std::vector<Violation> check_hole_area(const Region& region, Coord min_area, const std::string& rule,
                                       const std::string& layer) {
    if (region.empty()) return {};
    const Rect frame = region.extents().grown(10);

    std::vector<Violation> out;
    for (const Region& piece : (from_rect(frame) - region).pieces()) {
        const Rect box = piece.extents();
        const bool outside = box.x0 == frame.x0 || box.y0 == frame.y0 || box.x1 == frame.x1 || box.y1 == frame.y1;
        if (outside || piece.area() >= min_area) continue;
        out.push_back({rule, layer, box,
                       "enclosed area " + um2(piece.area()) + " um2 below " + um2(min_area) + " um2"});
    }
    return out;
}

std::vector<Violation> check_cut_size(const Region& region, Coord size, const std::string& rule,
                                      const std::string& layer) {
    std::vector<Violation> out;
    for (const Region& piece : region.pieces()) {
        const Rect box = piece.extents();
        if (is_rectangle(piece) && box.width() == size && box.height() == size) continue;
        out.push_back({rule, layer, box, "not a " + um(size) + " um square"});
    }
    return out;
}

std::vector<Violation> check_endcap_enclosure(const Region& inner, const Region& outer, Coord min,
                                              const std::string& rule, const std::string& layer) {
    std::vector<Violation> out;
    for (const Region& piece : inner.pieces()) {
        const Rect b = piece.extents();
        if (!is_rectangle(piece)) {
            out.push_back({rule, layer, b, "not a rectangle"});
            continue;
        }
        const bool ends_x = covered(Rect{b.x0 - min, b.y0, b.x1 + min, b.y1}, outer);
        const bool ends_y = covered(Rect{b.x0, b.y0 - min, b.x1, b.y1 + min}, outer);
        if (!ends_x && !ends_y) {
            out.push_back({rule, layer, b, "endcap enclosure below " + um(min) + " um on both axes"});
        }
    }
    return out;
}

// A straight continuation of a out of b, as wide as the crossing, is allowed
// within min of b. Anything else of a there is too close. The square growth
// of b is stricter than the deck's euclidean metric at the corners of b.
std::vector<Violation> check_crossing_separation(const Region& a, const Region& b, Coord min,
                                                 const std::string& rule, const std::string& layer) {
    const Region overlap = a & b;
    Region allowed = Region();
    for (const Direction& direction : kDirections) {
        const Region seed = ((pushed(overlap, direction, 1) - overlap) & a) - b;
        allowed = allowed | (min > 1 ? pushed(seed, direction, min - 1) : seed);
    }

    const Region near = ((b.sized(min) - b) & a) - allowed;
    return report(near, rule, layer, "separation below " + um(min) + " um");
}

// The anchors grow by a staircase of rectangles inscribed in a circle of
// radius max, so the reach is never longer than the deck's euclidean one.
// Note that the deck grows inside Activ only, which matters for bent ties.
std::vector<Violation> check_reach(const Region& region, const Region& anchors, Coord max,
                                   const std::string& rule, const std::string& layer) {
    constexpr int kSteps = 16;
    const double quarter = std::acos(0.0);

    Region reach = Region();
    for (int k = 0; k <= kSteps; ++k) {
        const double angle = quarter * k / kSteps;
        const Coord dx = k == kSteps ? 0 : static_cast<Coord>(std::floor(max * std::cos(angle) + 1e-9));
        const Coord dy = k == 0 ? 0 : static_cast<Coord>(std::floor(max * std::sin(angle) + 1e-9));
        reach = reach | grown(anchors, dx, dx, dy, dy);
    }
    return report(region - reach, rule, layer, "farther than " + um(max) + " um from a contact");
}

std::vector<Violation> check_grid(const Cell& cell, Coord grid) {
    auto off = [grid](Coord v) { return v % grid != 0; };

    std::vector<Violation> out;
    const std::string message = "off the " + um(grid) + " um grid";
    for (const auto& [layer, rects] : cell.shapes()) {
        for (const Rect& r : rects) {
            if (off(r.x0) || off(r.y0) || off(r.x1) || off(r.y1)) {
                out.push_back({"grid", layer_name(layer), r, message});
            }
        }
    }
    for (const Label& label : cell.labels()) {
        if (off(label.at.x) || off(label.at.y)) {
            out.push_back({"grid", layer_name(label.layer), Rect{label.at.x, label.at.y, label.at.x, label.at.y},
                           "label " + label.text + " " + message});
        }
    }
    return out;
}

// ============================================================================
// Own rules
// ============================================================================
std::vector<Violation> check_device_width(const Cell& cell) {
    const Coord min = rule_nm("Dev_w");

    std::vector<Violation> out;
    for (const Gate& gate : gates_of(cell)) {
        Coord w = std::min(gate.box.width(), gate.box.height());
        if (gate.poly_axis == Axis::Vertical) w = gate.box.height();
        if (gate.poly_axis == Axis::Horizontal) w = gate.box.width();
        if (w < min) {
            out.push_back({"Dev_w", "GatPoly", gate.box, "W " + um(w) + " um below " + um(min) + " um"});
        }
    }
    return out;
}

std::vector<Violation> check_gate_shape(const Cell& cell) {
    std::vector<Violation> out;
    for (const Gate& gate : gates_of(cell)) {
        if (gate.rectangle && gate.poly_axis != Axis::None) continue;
        out.push_back({"Gate_straight", "GatPoly", gate.box,
                       "gate is not one straight GatPoly rectangle across Activ"});
    }
    return out;
}

// ============================================================================
// Whole cell
// ============================================================================
std::vector<Violation> check_cell(const Cell& cell) {
    // Edges are only legal once joined to a neighbour, so every rule runs on
    // the mirrored row context and keeps what touches the cell itself.
    const Cell context = row_context(cell);

    // Drawn layers
    const Region activ(context.on(layers::Activ));
    const Region poly(context.on(layers::GatPoly));
    const Region cont(context.on(layers::Cont));
    const Region metal1(context.on(layers::Metal1));
    const Region via1(context.on(layers::Via1));
    const Region metal2(context.on(layers::Metal2));
    const Region via2(context.on(layers::Via2));
    const Region metal3(context.on(layers::Metal3));
    const Region psd(context.on(layers::pSD));
    const Region nwell(context.on(layers::NWell));

    // Derived layers, after the deck
    const Region pactiv = activ & psd;
    const Region nactiv = activ - psd;
    const Region ptap = pactiv - nwell;
    const Region ntap = nactiv & nwell;
    const Region ndiff = nactiv - nwell;

    std::vector<Violation> found;

    // NWell
    append(found, check_width(nwell, rule_nm("NW_a"), "NW_a", "NWell"));
    append(found, check_space(nwell, rule_nm("NW_b"), "NW_b", "NWell"));
    append(found, check_enclosure(interacting(pactiv, nwell), nwell, rule_nm("NW_c"), "NW_c", "NWell"));
    append(found, check_separation(nwell, ndiff, rule_nm("NW_d"), "NW_d", "NWell"));
    append(found, check_enclosure(interacting(nactiv, nwell), nwell, rule_nm("NW_e"), "NW_e", "NWell"));
    append(found, check_separation(nwell, ptap, rule_nm("NW_f"), "NW_f", "NWell"));

    // Activ
    append(found, check_width(activ, rule_nm("Act_a"), "Act_a", "Activ"));
    append(found, check_space(activ, rule_nm("Act_b"), "Act_b", "Activ"));
    append(found, check_extension(activ, poly, rule_nm("Act_c"), "Act_c", "Activ"));
    append(found, check_area(activ, rule_nm2("Act_d"), "Act_d", "Activ"));
    append(found, check_hole_area(activ, rule_nm2("Act_e"), "Act_e", "Activ"));

    // GatPoly
    append(found, check_width(poly, rule_nm("Gat_a"), "Gat_a", "GatPoly"));
    append(found, check_space(poly, rule_nm("Gat_b"), "Gat_b", "GatPoly"));
    append(found, check_extension(poly, activ, rule_nm("Gat_c"), "Gat_c", "GatPoly"));
    append(found, check_crossing_separation(poly, activ, rule_nm("Gat_d"), "Gat_d", "GatPoly"));
    append(found, check_area(poly, rule_nm2("Gat_e"), "Gat_e", "GatPoly"));

    // pSD
    append(found, check_width(psd, rule_nm("pSD_a"), "pSD_a", "pSD"));
    append(found, check_space(psd, rule_nm("pSD_b"), "pSD_b", "pSD"));
    append(found, check_edge_enclosure(activ & nwell, psd, rule_nm("pSD_c"), "pSD_c", "pSD"));
    append(found, check_edge_enclosure(activ - nwell, psd, rule_nm("pSD_c1"), "pSD_c1", "pSD"));
    append(found, check_butted_separation(psd, ndiff, rule_nm("pSD_d"), "pSD_d", "pSD"));
    append(found, check_butted_separation(psd, ntap, rule_nm("pSD_d1"), "pSD_d1", "pSD"));
    append(found, check_enclosure(activ & poly & psd, psd, rule_nm("pSD_i"), "pSD_i", "pSD"));
    append(found, check_separation(psd, (activ & poly) - psd, rule_nm("pSD_j"), "pSD_j", "pSD"));

    // Cont
    append(found, check_cut_size(cont, rule_nm("Cnt_a"), "Cnt_a", "Cont"));
    append(found, check_space(cont, rule_nm("Cnt_b"), "Cnt_b", "Cont"));
    append(found, check_enclosure(interacting(cont, activ), activ, rule_nm("Cnt_c"), "Cnt_c", "Cont"));
    append(found, check_enclosure(interacting(cont, poly), poly, rule_nm("Cnt_d"), "Cnt_d", "Cont"));
    append(found, check_separation(cont & poly, activ, rule_nm("Cnt_e"), "Cnt_e", "Cont"));
    append(found, check_separation(cont & activ, poly, rule_nm("Cnt_f"), "Cnt_f", "Cont"));
    append(found, check_separation(cont & nactiv, psd, rule_nm("Cnt_g1"), "Cnt_g1", "Cont"));
    append(found, check_enclosure(cont & pactiv, psd, rule_nm("Cnt_g2"), "Cnt_g2", "Cont"));

    // Metal1
    append(found, check_width(metal1, rule_nm("M1_a"), "M1_a", "Metal1"));
    append(found, check_space(metal1, rule_nm("M1_b"), "M1_b", "Metal1"));
    append(found, check_enclosure(cont, metal1, rule_nm("M1_c"), "M1_c", "Metal1"));
    append(found, check_endcap_enclosure(cont, metal1, rule_nm("M1_c1"), "M1_c1", "Metal1"));
    append(found, check_area(metal1, rule_nm2("M1_d"), "M1_d", "Metal1"));

    // Via1
    append(found, check_cut_size(via1, rule_nm("V1_a"), "V1_a", "Via1"));
    append(found, check_space(via1, rule_nm("V1_b"), "V1_b", "Via1"));
    append(found, check_enclosure(via1, metal1, rule_nm("V1_c"), "V1_c", "Via1"));
    append(found, check_endcap_enclosure(via1, metal1, rule_nm("V1_c1"), "V1_c1", "Via1"));

    // Metal2
    append(found, check_width(metal2, rule_nm("Mn_a"), "Mn_a", "Metal2"));
    append(found, check_space(metal2, rule_nm("Mn_b"), "Mn_b", "Metal2"));
    append(found, check_enclosure(via1, metal2, rule_nm("Mn_c"), "Mn_c", "Metal2"));
    append(found, check_endcap_enclosure(via1, metal2, rule_nm("M2_endcap"), "M2_endcap", "Metal2"));
    append(found, check_area(metal2, rule_nm2("Mn_d"), "Mn_d", "Metal2"));

    // Via2
    append(found, check_cut_size(via2, rule_nm("Vn_a"), "Vn_a", "Via2"));
    append(found, check_space(via2, rule_nm("Vn_b"), "Vn_b", "Via2"));
    append(found, check_enclosure(via2, metal2, rule_nm("Vn_c"), "Vn_c", "Via2"));
    append(found, check_endcap_enclosure(via2, metal2, rule_nm("Vn_c1"), "Vn_c1", "Via2"));

    // Metal3
    append(found, check_width(metal3, rule_nm("Mn_a"), "Mn_a", "Metal3"));
    append(found, check_space(metal3, rule_nm("Mn_b"), "Mn_b", "Metal3"));
    append(found, check_enclosure(via2, metal3, rule_nm("Mn_c"), "Mn_c", "Metal3"));
    append(found, check_endcap_enclosure(via2, metal3, rule_nm("M3_endcap"), "M3_endcap", "Metal3"));
    append(found, check_area(metal3, rule_nm2("Mn_d"), "Mn_d", "Metal3"));

    // Latch-up, NWell ties alone and butted to a PMOS source
    const Region tie = ntap & not_interacting(activ, poly);
    const Region butted_tie = ntap & interacting(activ, poly);
    append(found, check_reach(tie, cont & tie, rule_nm("LU_d"), "LU_d", "Activ"));
    append(found, check_reach(butted_tie, cont & butted_tie, rule_nm("LU_c"), "LU_c", "Activ"));

    // Own rules
    append(found, check_device_width(context));
    append(found, check_gate_shape(context));

    std::vector<Violation> out;
    for (Violation& violation : found) {
        if (touches(violation.where, cell.box())) out.push_back(std::move(violation));
    }
    append(out, check_grid(cell, rule_nm("grid")));
    return out;
}

}  // namespace jotile
