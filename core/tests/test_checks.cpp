// ============================================================================
// test_checks.cpp  layout checks at and past their limits
// ============================================================================
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "jotile/checks.hpp"
#include "jotile/rules.hpp"
#include "harness.hpp"

using namespace jotile;
using Violations = std::vector<Violation>;

using jotile::testing::cases;
using jotile::testing::failed;
using jotile::testing::run;

namespace {

std::string listing(const Violations& found) {
    std::string text;
    for (const Violation& v : found) text += "\n      " + describe(v);
    return text;
}

std::string none(const Violations& found) {
    return found.empty() ? "" : "expected no violation, got" + listing(found);
}

// Exactly `count` violations, each naming rule and layer.
std::string exactly(const Violations& found, size_t count, const std::string& rule, const std::string& layer) {
    if (found.size() != count) {
        return "expected " + std::to_string(count) + " " + rule + " violation(s), got" + listing(found);
    }
    for (const Violation& v : found) {
        if (v.rule != rule || v.layer != layer) return "expected " + rule + " on " + layer + ", got" + listing(found);
    }
    return "";
}

// One violation, placed within `area`.
std::string one_within(const Violations& found, const std::string& rule, const std::string& layer,
                       const Rect& area) {
    std::string problem = exactly(found, 1, rule, layer);
    if (!problem.empty()) return problem;
    const Rect& w = found.front().where;
    if (w.x0 < area.x0 || w.y0 < area.y0 || w.x1 > area.x1 || w.y1 > area.y1) {
        return "violation in the wrong place:" + listing(found);
    }
    return "";
}

Region region(const std::vector<Rect>& rects) { return Region(rects); }

// ---------------------------------------------------------------------------
// Small NMOS cell
// ---------------------------------------------------------------------------
// The Metal1 rail along the bottom edge is half width, legal only when the
// row below shares it.
Cell nmos_cell(Coord poly_top, Coord rail_top) {
    using namespace layers;
    Cell cell("nmos", 1600, 1800);
    cell.add(Activ, Rect{400, 600, 1210, 1200});
    cell.add(GatPoly, Rect{740, 420, 870, poly_top});
    cell.add(Cont, Rect{470, 820, 630, 980});
    cell.add(Cont, Rect{980, 820, 1140, 980});
    cell.add(Metal1, Rect{470, 500, 630, 1100});
    cell.add(Metal1, Rect{980, 500, 1140, 1100});
    cell.add(Metal1, Rect{0, 0, 1600, rail_top});
    cell.label("Y", Metal1Text, Point{1060, 900});
    return cell;
}

// A gate of W `w` on a vertical poly line, or on a horizontal one.
Cell gate_cell(Coord w, bool vertical, Coord offset = 0) {
    Cell cell("gate", 4000, 4000);
    if (vertical) {
        cell.add(layers::Activ, Rect{offset, 1000, offset + 800, 1000 + w});
        cell.add(layers::GatPoly, Rect{offset + 335, 820, offset + 465, 1180 + w});
    } else {
        cell.add(layers::Activ, Rect{1000, offset, 1000 + w, offset + 800});
        cell.add(layers::GatPoly, Rect{820, offset + 335, 1180 + w, offset + 465});
    }
    return cell;
}

// ---------------------------------------------------------------------------
// Small via cells
// ---------------------------------------------------------------------------
// Two vias in one lower and upper metal pad with endcaps along y, an upper
// metal run up from the pad's left end and a lone upper metal piece right of
// the pad. Every default sits exactly at its rule.
struct ViaLevel {
    Layer via, lower, upper;
    const char* via_name;
    const char* lower_name;
    const char* upper_name;
    const char* size_rule;         // cut width
    const char* space_rule;        // cut space
    const char* side_rule;         // lower metal side enclosure
    const char* end_rule;          // lower metal endcap
    const char* upper_end_rule;    // upper metal endcap
    Coord lower_side;
};

const ViaLevel kVia1Level{layers::Via1, layers::Metal1, layers::Metal2, "Via1", "Metal1", "Metal2",
                          "V1_a", "V1_b", "V1_c", "V1_c1", "M2_endcap", 10};
const ViaLevel kVia2Level{layers::Via2, layers::Metal2, layers::Metal3, "Via2", "Metal2", "Metal3",
                          "Vn_a", "Vn_b", "Vn_c", "Vn_c1", "M3_endcap", 5};

struct ViaCell {
    Coord via          = 190;   // V1_a, Vn_a
    Coord via_space    = 220;   // V1_b, Vn_b
    Coord lower_side   = -1;    // V1_c or Vn_c, the level's value when negative
    Coord lower_end    = 50;    // V1_c1, Vn_c1
    Coord upper_side   = 5;     // Mn_c
    Coord upper_end    = 50;    // M2_endcap, M3_endcap
    Coord run_width    = 200;   // Mn_a
    Coord piece_space  = 210;   // Mn_b
    Coord piece_height = 720;   // Mn_d, 200 wide
    bool  upper        = true;
};

constexpr Coord kViaX = 800;
constexpr Coord kViaY = 1000;

Rect first_via(const ViaCell& spec) { return {kViaX, kViaY, kViaX + spec.via, kViaY + spec.via}; }

Rect second_via(const ViaCell& spec) {
    const Coord x0 = kViaX + spec.via + spec.via_space;
    return {x0, kViaY, x0 + spec.via, kViaY + spec.via};
}

Rect upper_pad(const ViaCell& spec) {
    return {kViaX - spec.upper_side, kViaY - spec.upper_end, second_via(spec).x1 + spec.upper_side,
            kViaY + spec.via + spec.upper_end};
}

Rect upper_piece(const ViaCell& spec) {
    const Rect pad = upper_pad(spec);
    return {pad.x1 + spec.piece_space, pad.y0, pad.x1 + spec.piece_space + 200, pad.y0 + spec.piece_height};
}

Cell via_cell(const ViaLevel& level, const ViaCell& spec) {
    Cell cell("via", 2600, 2600);
    const Rect a = first_via(spec), b = second_via(spec);
    const Coord side = spec.lower_side < 0 ? level.lower_side : spec.lower_side;
    cell.add(level.via, a);
    cell.add(level.via, b);
    cell.add(level.lower, Rect{a.x0 - side, a.y0 - spec.lower_end, b.x1 + side, a.y1 + spec.lower_end});
    if (spec.upper) {
        const Rect pad = upper_pad(spec);
        cell.add(level.upper, pad);
        cell.add(level.upper, Rect{pad.x0, pad.y1, pad.x0 + spec.run_width, pad.y1 + 600});
        cell.add(level.upper, upper_piece(spec));
    }
    return cell;
}

ViaCell with(Coord ViaCell::*field, Coord value) {
    ViaCell spec;
    spec.*field = value;
    return spec;
}

void add_cell(Cell& to, const Cell& from) {
    for (const auto& [layer, rects] : from.shapes()) {
        for (const Rect& r : rects) to.add(layer, r);
    }
}

}  // namespace

int main() {
    // -----------------------------------------------------------------------
    // Rule table
    // -----------------------------------------------------------------------
    run("rule_nm of an unknown rule throws", [] {
        try {
            rule_nm("nokit_rule");
        } catch (const std::out_of_range&) {
            return std::string();
        }
        return std::string("no exception");
    });
    run("rule_nm and rule_nm2 round to nm", [] {
        if (rule_nm("Dev_w") != 305) return std::string("Dev_w");
        if (rule_nm("Act_c") != 230) return std::string("Act_c");
        if (rule_nm("grid") != 5) return std::string("grid");
        if (rule_nm2("Act_d") != 122000) return std::string("Act_d");
        if (rule_nm2("Gat_e") != 90000) return std::string("Gat_e");
        if (rule_nm("Mn_c") != 5) return std::string("Mn_c");
        if (rule_nm2("Mn_d") != 144000) return std::string("Mn_d");
        return std::string();
    });
    run("describe names rule, layer and place", [] {
        const std::string text = describe({"Act_a", "Activ", Rect{-5, 0, 145, 1000}, "width below 0.15 um"});
        const std::string want = "Act_a Activ at (-0.005,0.000;0.145,1.000) um: width below 0.15 um";
        return text == want ? std::string() : "got \"" + text + "\"";
    });

    // -----------------------------------------------------------------------
    // Width
    // -----------------------------------------------------------------------
    run("width 150 at Act_a passes", [] {
        return none(check_width(region({{0, 0, 150, 1000}, {0, 0, 1000, 150}}), 150, "Act_a", "Activ"));
    });
    run("width 145 at Act_a fails", [] {
        return one_within(check_width(region({{0, 0, 145, 1000}}), 150, "Act_a", "Activ"), "Act_a", "Activ",
                          {0, 0, 145, 1000});
    });
    run("odd width limit 155 passes 155, fails 150", [] {
        const std::string pass = none(check_width(region({{0, 0, 155, 1000}}), 155, "W", "L"));
        return pass.empty() ? exactly(check_width(region({{0, 0, 150, 1000}}), 155, "W", "L"), 1, "W", "L") : pass;
    });
    run("diagonal neck (90, 120) at limit 150 passes, (90, 115) fails", [] {
        const std::string pass = none(check_width(region({{0, 0, 1000, 1000}, {910, 880, 1910, 1880}}), 150, "W",
                                                  "L"));
        if (!pass.empty()) return pass;
        return exactly(check_width(region({{0, 0, 1000, 1000}, {910, 885, 1910, 1885}}), 150, "W", "L"), 1, "W",
                       "L");
    });
    run("offset neck 150 passes, 145 fails Act_a", [] {
        const auto z = [](Coord neck) { return region({{-1000, 0, 0, 1000}, {0, -1000, 1000, neck}}); };
        const std::string pass = none(check_width(z(150), 150, "Act_a", "Activ"));
        return pass.empty() ? exactly(check_width(z(145), 150, "Act_a", "Activ"), 1, "Act_a", "Activ") : pass;
    });
    run("width picks the narrow shape in either order", [] {
        const Rect wide{0, 0, 150, 1000}, narrow{1000, 0, 1145, 1000};
        const std::string first = one_within(check_width(region({wide, narrow}), 150, "M1_a", "Metal1"), "M1_a",
                                             "Metal1", narrow);
        if (!first.empty()) return first;
        return one_within(check_width(region({narrow, wide}), 150, "M1_a", "Metal1"), "M1_a", "Metal1", narrow);
    });

    // -----------------------------------------------------------------------
    // Space
    // -----------------------------------------------------------------------
    run("space 210 at Act_b passes", [] {
        return none(check_space(region({{0, 0, 500, 500}, {710, 0, 1210, 500}}), 210, "Act_b", "Activ"));
    });
    run("space 205 at Act_b fails", [] {
        return one_within(check_space(region({{0, 0, 500, 500}, {705, 0, 1205, 500}}), 210, "Act_b", "Activ"),
                          "Act_b", "Activ", {500, 0, 705, 500});
    });
    run("notch 210 passes, 205 fails", [] {
        const auto u = [](Coord notch) {
            return region({{0, 0, 1000, 300}, {0, 0, 300, 1000}, {300 + notch, 0, 600 + notch, 1000}});
        };
        const std::string pass = none(check_space(u(210), 210, "Act_b", "Activ"));
        return pass.empty() ? exactly(check_space(u(205), 210, "Act_b", "Activ"), 1, "Act_b", "Activ") : pass;
    });
    run("touching shapes are one shape", [] {
        return none(check_space(region({{0, 0, 500, 500}, {500, 100, 1000, 400}}), 210, "Act_b", "Activ"));
    });
    run("odd space limit 155 passes 155, fails 150", [] {
        const std::string pass = none(check_space(region({{0, 0, 100, 500}, {255, 0, 355, 500}}), 155, "S", "L"));
        if (!pass.empty()) return pass;
        return exactly(check_space(region({{0, 0, 100, 500}, {250, 0, 350, 500}}), 155, "S", "L"), 1, "S", "L");
    });
    run("space picks the narrow gap in either order", [] {
        const Rect a{0, 0, 300, 300}, b{480, 0, 780, 300}, c{955, 0, 1255, 300};
        const Rect gap{780, 0, 955, 300};
        const std::string first = one_within(check_space(region({a, b, c}), 180, "M1_b", "Metal1"), "M1_b",
                                             "Metal1", gap);
        if (!first.empty()) return first;
        return one_within(check_space(region({c, b, a}), 180, "M1_b", "Metal1"), "M1_b", "Metal1", gap);
    });
    run("corner gap (90, 120) at limit 150 passes, (90, 115) fails", [] {
        const std::string pass = none(check_space(region({{0, 0, 500, 500}, {590, 620, 1000, 1000}}), 150, "S", "L"));
        if (!pass.empty()) return pass;
        return exactly(check_space(region({{0, 0, 500, 500}, {590, 615, 1000, 1000}}), 150, "S", "L"), 1, "S", "L");
    });
    run("corner gap 150 x 150 passes Act_b (euclidean 212)", [] {
        return none(check_space(region({{0, 0, 500, 500}, {650, 650, 1000, 1000}}), 210, "Act_b", "Activ"));
    });
    run("corners touching at a point fail space", [] {
        return exactly(check_space(region({{0, 0, 500, 500}, {500, 500, 1000, 1000}}), 210, "Act_b", "Activ"), 1,
                       "Act_b", "Activ");
    });

    // -----------------------------------------------------------------------
    // Separation
    // -----------------------------------------------------------------------
    const Region contact = region({{0, 0, 160, 160}});
    run("separation 110 at Cnt_f passes", [&] {
        return none(check_separation(contact, region({{270, -200, 400, 400}}), 110, "Cnt_f", "Cont"));
    });
    run("separation 105 at Cnt_f fails", [&] {
        return exactly(check_separation(contact, region({{265, -200, 395, 400}}), 110, "Cnt_f", "Cont"), 1,
                       "Cnt_f", "Cont");
    });
    run("touching and overlapping shapes fail separation", [&] {
        const std::string touch = exactly(check_separation(contact, region({{160, -200, 290, 400}}), 110, "Cnt_f",
                                                           "Cont"), 1, "Cnt_f", "Cont");
        if (!touch.empty()) return touch;
        return exactly(check_separation(contact, region({{100, -200, 230, 400}}), 110, "Cnt_f", "Cont"), 1, "Cnt_f",
                       "Cont");
    });
    run("corner separation (90, 120) at limit 150 passes, (90, 115) fails", [&] {
        const std::string pass = none(check_separation(contact, region({{250, 280, 500, 500}}), 150, "S", "L"));
        if (!pass.empty()) return pass;
        return exactly(check_separation(contact, region({{250, 275, 500, 500}}), 150, "S", "L"), 1, "S", "L");
    });
    run("separation with edges in line (staircase) 105 fails Cnt_f", [&] {
        return exactly(check_separation(contact, region({{265, 160, 395, 400}}), 110, "Cnt_f", "Cont"), 1, "Cnt_f",
                       "Cont");
    });
    run("separation picks the near shape in either order", [&] {
        const Rect far{-240, -200, -110, 400}, near{265, -200, 395, 400};
        const std::string first = one_within(check_separation(contact, region({far, near}), 110, "Cnt_f", "Cont"),
                                             "Cnt_f", "Cont", {0, -200, 395, 400});
        if (!first.empty()) return first;
        return one_within(check_separation(contact, region({near, far}), 110, "Cnt_f", "Cont"), "Cnt_f", "Cont",
                          {0, -200, 395, 400});
    });

    // -----------------------------------------------------------------------
    // Enclosure
    // -----------------------------------------------------------------------
    run("enclosure 70 at Cnt_c passes", [&] {
        return none(check_enclosure(contact, region({{-70, -70, 230, 500}}), 70, "Cnt_c", "Cont"));
    });
    run("enclosure 65 at Cnt_c fails", [&] {
        return exactly(check_enclosure(contact, region({{-65, -70, 230, 500}}), 70, "Cnt_c", "Cont"), 1, "Cnt_c",
                       "Cont");
    });
    run("enclosure picks the short side in either order", [] {
        const Region activ = region({{0, 0, 1000, 300}});
        const Rect good{70, 70, 230, 230}, bad{775, 70, 935, 230};
        const std::string first = one_within(check_enclosure(region({good, bad}), activ, 70, "Cnt_c", "Cont"),
                                             "Cnt_c", "Cont", bad);
        if (!first.empty()) return first;
        return one_within(check_enclosure(region({bad, good}), activ, 70, "Cnt_c", "Cont"), "Cnt_c", "Cont", bad);
    });
    run("zero enclosure at M1_c: inside passes, 5 nm out fails", [&] {
        const std::string pass = none(check_enclosure(contact, region({{0, 0, 160, 160}}), 0, "M1_c", "Metal1"));
        if (!pass.empty()) return pass;
        return exactly(check_enclosure(contact, region({{5, 0, 160, 160}}), 0, "M1_c", "Metal1"), 1, "M1_c",
                       "Metal1");
    });

    // -----------------------------------------------------------------------
    // Implant enclosure and separation at butted junctions
    // -----------------------------------------------------------------------
    // A p ring side with an n+ source butted to it; pSD covers the ring and
    // ends `junction` nm right of the cell edge.
    const Region butted = region({{0, -500, 150, 2000}, {150, 480, 1080, 1220}});
    const auto implant = [](Coord junction) { return region({{-180, -530, junction, 2030}}); };

    run("edge enclosure 30 at pSD_c1 passes, 25 fails", [] {
        const Region activ = region({{0, 0, 1000, 400}});
        const std::string pass = none(check_edge_enclosure(activ, region({{-30, -30, 1030, 430}}), 30, "pSD_c1",
                                                           "pSD"));
        if (!pass.empty()) return pass;
        return one_within(check_edge_enclosure(activ, region({{-30, -30, 1025, 430}}), 30, "pSD_c1", "pSD"),
                          "pSD_c1", "pSD", {1000, 0, 1030, 400});
    });
    run("edge flush with the implant fails pSD_c1", [] {
        return exactly(check_edge_enclosure(region({{0, 0, 1000, 400}}), region({{-30, -30, 1000, 430}}), 30,
                                            "pSD_c1", "pSD"), 1, "pSD_c1", "pSD");
    });
    run("butted junction passes pSD_c1, ring 25 inside the implant edge fails", [&] {
        const std::string pass = none(check_edge_enclosure(butted, implant(180), 30, "pSD_c1", "pSD"));
        if (!pass.empty()) return pass;
        return exactly(check_edge_enclosure(butted, implant(175), 30, "pSD_c1", "pSD"), 2, "pSD_c1", "pSD");
    });
    run("edge enclosure picks the short side in either order", [] {
        const Region psd = region({{0, 0, 2000, 600}});
        const Rect good{180, 180, 600, 420}, bad{1000, 180, 1825, 420};
        const std::string first = one_within(check_edge_enclosure(region({good, bad}), psd, 180, "pSD_c", "pSD"),
                                             "pSD_c", "pSD", {1825, 180, 2005, 420});
        if (!first.empty()) return first;
        return one_within(check_edge_enclosure(region({bad, good}), psd, 180, "pSD_c", "pSD"), "pSD_c", "pSD",
                          {1825, 180, 2005, 420});
    });
    run("corner facing a notch (22, 22) passes, (20, 20) fails", [] {
        const Region activ = region({{0, 0, 100, 100}});
        const auto notched = [](Coord d) {
            return region({{-200, -200, 300, 100 + d}, {-200, -200, 100 + d, 300}});
        };
        const std::string pass = none(check_edge_enclosure(activ, notched(22), 30, "pSD_c1", "pSD"));
        if (!pass.empty()) return pass;
        return exactly(check_edge_enclosure(activ, notched(20), 30, "pSD_c1", "pSD"), 1, "pSD_c1", "pSD");
    });

    run("butted separation 180 at pSD_d passes, 175 fails", [] {
        const Region psd = region({{0, 0, 500, 500}});
        const std::string pass = none(check_butted_separation(psd, region({{680, 0, 1000, 500}}), 180, "pSD_d",
                                                              "pSD"));
        if (!pass.empty()) return pass;
        return exactly(check_butted_separation(psd, region({{675, 0, 1000, 500}}), 180, "pSD_d", "pSD"), 1,
                       "pSD_d", "pSD");
    });
    run("source butted to the implant edge passes pSD_d", [&] {
        const Region source = region({{180, 480, 1080, 1220}});
        return none(check_butted_separation(implant(180), source, 180, "pSD_d", "pSD"));
    });
    run("butted source with the implant 100 above it fails pSD_d", [] {
        const Region psd = region({{0, 0, 500, 500}, {0, 500, 700, 800}});
        return one_within(check_butted_separation(psd, region({{500, 100, 900, 400}}), 180, "pSD_d", "pSD"),
                          "pSD_d", "pSD", {500, 320, 700, 400});
    });
    run("implant over n+ Activ fails pSD_d", [] {
        return exactly(check_butted_separation(region({{0, 0, 500, 500}}), region({{400, 0, 900, 500}}), 180,
                                               "pSD_d", "pSD"), 1, "pSD_d", "pSD");
    });
    run("butted separation picks the near shape in either order", [] {
        const Region psd = region({{0, 0, 500, 500}});
        const Rect far{700, 0, 900, 500}, near{500, 700, 900, 900}, close{675, 0, 690, 500};
        const std::string first = exactly(check_butted_separation(psd, region({far, close}), 180, "pSD_d", "pSD"),
                                          1, "pSD_d", "pSD");
        if (!first.empty()) return first;
        const std::string second = exactly(check_butted_separation(psd, region({close, far}), 180, "pSD_d", "pSD"),
                                           1, "pSD_d", "pSD");
        if (!second.empty()) return second;
        return none(check_butted_separation(psd, region({near, far}), 180, "pSD_d", "pSD"));
    });

    // -----------------------------------------------------------------------
    // Extension
    // -----------------------------------------------------------------------
    // Vertical poly across a horizontal Activ, endcaps and diffusion sides given.
    const auto crossing = [](Coord endcap, Coord diffusion) {
        return std::make_pair(region({{1000 - diffusion, 0, 1130 + diffusion, 500}}),
                              region({{1000, -endcap, 1130, 500 + endcap}}));
    };
    run("endcap 180 at Gat_c passes", [&] {
        const auto [activ, poly] = crossing(180, 230);
        return none(check_extension(poly, activ, 180, "Gat_c", "GatPoly"));
    });
    run("endcap 175 at Gat_c fails", [&] {
        const auto [activ, poly] = crossing(175, 230);
        return exactly(check_extension(poly, activ, 180, "Gat_c", "GatPoly"), 2, "Gat_c", "GatPoly");
    });
    run("diffusion 230 at Act_c passes with a 180 endcap", [&] {
        const auto [activ, poly] = crossing(180, 230);
        return none(check_extension(activ, poly, 230, "Act_c", "Activ"));
    });
    run("diffusion 225 at Act_c fails", [&] {
        const auto [activ, poly] = crossing(180, 225);
        return exactly(check_extension(activ, poly, 230, "Act_c", "Activ"), 2, "Act_c", "Activ");
    });
    run("endcap 0 and poly inside Activ fail Gat_c", [] {
        const Region activ = region({{0, 0, 1000, 500}});
        const std::string flush = exactly(check_extension(region({{400, -180, 530, 500}}), activ, 180, "Gat_c",
                                                          "GatPoly"), 1, "Gat_c", "GatPoly");
        if (!flush.empty()) return flush;
        return exactly(check_extension(region({{400, 100, 530, 400}}), activ, 180, "Gat_c", "GatPoly"), 1, "Gat_c",
                       "GatPoly");
    });
    run("extension picks the short endcap in either order", [] {
        const Region activ = region({{0, 0, 2000, 500}});
        const Rect good{400, -180, 530, 680}, bad{1400, -180, 1530, 675};
        const std::string first = one_within(check_extension(region({good, bad}), activ, 180, "Gat_c", "GatPoly"),
                                             "Gat_c", "GatPoly", {1400, 500, 1530, 680});
        if (!first.empty()) return first;
        return one_within(check_extension(region({bad, good}), activ, 180, "Gat_c", "GatPoly"), "Gat_c", "GatPoly",
                          {1400, 500, 1530, 680});
    });

    // -----------------------------------------------------------------------
    // Area and enclosed area
    // -----------------------------------------------------------------------
    run("area 0.122 um2 at Act_d passes", [] {
        return none(check_area(region({{0, 0, 305, 400}}), 122000, "Act_d", "Activ"));
    });
    run("area 0.120 um2 at Act_d fails", [] {
        return exactly(check_area(region({{0, 0, 300, 400}}), 122000, "Act_d", "Activ"), 1, "Act_d", "Activ");
    });
    run("area picks the small shape in either order", [] {
        const Rect big{0, 0, 305, 400}, small{1000, 0, 1300, 400};
        const std::string first = one_within(check_area(region({big, small}), 122000, "Act_d", "Activ"), "Act_d",
                                             "Activ", small);
        if (!first.empty()) return first;
        return one_within(check_area(region({small, big}), 122000, "Act_d", "Activ"), "Act_d", "Activ", small);
    });
    const auto ring = [](Coord hole_height) {
        return region({{0, 0, 700, 200}, {0, 0, 200, 700 + hole_height},
                       {500, 0, 700, 700 + hole_height}, {0, 200 + hole_height, 700, 700 + hole_height}});
    };
    run("enclosed area 0.150 um2 at Act_e passes", [&] {
        return none(check_hole_area(ring(500), 150000, "Act_e", "Activ"));
    });
    run("enclosed area 0.1485 um2 at Act_e fails", [&] {
        return one_within(check_hole_area(ring(495), 150000, "Act_e", "Activ"), "Act_e", "Activ",
                          {200, 200, 500, 695});
    });

    // -----------------------------------------------------------------------
    // Contact size and Metal1 endcaps
    // -----------------------------------------------------------------------
    run("contact 160 at Cnt_a passes", [] {
        return none(check_cut_size(region({{0, 0, 160, 160}, {500, 0, 660, 160}}), 160, "Cnt_a", "Cont"));
    });
    run("contacts 165, 155 and 160 x 320 fail Cnt_a", [] {
        return exactly(check_cut_size(region({{0, 0, 165, 165}, {500, 0, 655, 155}, {1000, 0, 1160, 320}}), 160,
                                      "Cnt_a", "Cont"), 3, "Cnt_a", "Cont");
    });
    run("Metal1 endcaps 50 at M1_c1 pass on either axis", [&] {
        const std::string y = none(check_endcap_enclosure(contact, region({{0, -50, 160, 210}}), 50, "M1_c1",
                                                          "Metal1"));
        return y.empty() ? none(check_endcap_enclosure(contact, region({{-50, 0, 210, 160}}), 50, "M1_c1", "Metal1"))
                         : y;
    });
    run("Metal1 endcap 45 at M1_c1 fails", [&] {
        return exactly(check_endcap_enclosure(contact, region({{0, -50, 160, 205}}), 50, "M1_c1", "Metal1"), 1,
                       "M1_c1", "Metal1");
    });
    run("Metal1 over two adjacent sides fails M1_c1", [&] {
        return exactly(check_endcap_enclosure(contact, region({{-50, 0, 160, 210}}), 50, "M1_c1", "Metal1"), 1,
                       "M1_c1", "Metal1");
    });

    // -----------------------------------------------------------------------
    // GatPoly to Activ away from crossings
    // -----------------------------------------------------------------------
    const Region device = region({{0, 0, 1000, 500}});
    run("straight crossing and pad 70 away pass Gat_d", [&] {
        const Region poly = region({{400, -180, 530, 870}, {100, 570, 530, 870}});
        return none(check_crossing_separation(poly, device, 70, "Gat_d", "GatPoly"));
    });
    run("pad 65 away fails Gat_d", [&] {
        const Region poly = region({{400, -180, 530, 870}, {100, 565, 530, 870}});
        return exactly(check_crossing_separation(poly, device, 70, "Gat_d", "GatPoly"), 1, "Gat_d", "GatPoly");
    });
    run("poly widening 30 from Activ fails Gat_d", [&] {
        const Region poly = region({{400, -180, 530, 870}, {400, 530, 700, 870}});
        return exactly(check_crossing_separation(poly, device, 70, "Gat_d", "GatPoly"), 1, "Gat_d", "GatPoly");
    });
    run("parallel poly at 70 passes, at 65 fails Gat_d", [&] {
        const std::string pass = none(check_crossing_separation(region({{1070, 0, 1200, 500}}), device, 70, "Gat_d",
                                                                "GatPoly"));
        if (!pass.empty()) return pass;
        return exactly(check_crossing_separation(region({{1065, 0, 1195, 500}}), device, 70, "Gat_d", "GatPoly"), 1,
                       "Gat_d", "GatPoly");
    });

    // -----------------------------------------------------------------------
    // Tie reach
    // -----------------------------------------------------------------------
    run("tie 6.000 um past its contact passes LU_d", [&] {
        return none(check_reach(region({{0, 0, 6160, 160}}), contact, 6000, "LU_d", "Activ"));
    });
    run("tie 6.005 um past its contact fails LU_d", [&] {
        return one_within(check_reach(region({{0, 0, 6165, 160}}), contact, 6000, "LU_d", "Activ"), "LU_d", "Activ",
                          {6160, 0, 6165, 160});
    });
    run("tie corner 4.0 um x 4.0 um away passes, 4.3 x 4.3 fails", [&] {
        const std::string pass = none(check_reach(region({{0, 0, 4160, 4160}}), contact, 6000, "LU_d", "Activ"));
        if (!pass.empty()) return pass;
        return exactly(check_reach(region({{0, 0, 4460, 4460}}), contact, 6000, "LU_d", "Activ"), 1, "LU_d",
                       "Activ");
    });
    run("tie without contact fails LU_d", [] {
        return exactly(check_reach(region({{0, 0, 1000, 160}}), Region(), 6000, "LU_d", "Activ"), 1, "LU_d",
                       "Activ");
    });

    // -----------------------------------------------------------------------
    // Grid
    // -----------------------------------------------------------------------
    run("shapes and labels on the 5 nm grid pass", [] {
        Cell cell("grid", 1000, 1000);
        cell.add(layers::Metal1, Rect{-5, 0, 160, 995});
        cell.label("A", layers::Metal1Text, Point{80, 500});
        return none(check_grid(cell, 5));
    });
    run("off-grid shape and label fail", [] {
        Cell cell("grid", 1000, 1000);
        cell.add(layers::Metal1, Rect{0, 0, 162, 1000});
        cell.label("A", layers::Metal1Text, Point{80, 503});
        const Violations found = check_grid(cell, 5);
        if (found.size() != 2) return "expected 2 grid violations, got" + listing(found);
        if (found[0].rule != "grid" || found[0].layer != "Metal1") return "wrong names:" + listing(found);
        if (found[1].rule != "grid" || found[1].layer != "Metal1.text") return "wrong names:" + listing(found);
        return std::string();
    });

    // -----------------------------------------------------------------------
    // Device width
    // -----------------------------------------------------------------------
    run("W 305 passes Dev_w", [] { return none(check_device_width(gate_cell(305, true))); });
    run("W 300 fails Dev_w", [] {
        return exactly(check_device_width(gate_cell(300, true)), 1, "Dev_w", "GatPoly");
    });
    run("W 300 on a horizontal poly line fails Dev_w", [] {
        const std::string pass = none(check_device_width(gate_cell(305, false)));
        return pass.empty() ? exactly(check_device_width(gate_cell(300, false)), 1, "Dev_w", "GatPoly") : pass;
    });
    run("W is measured along the poly, not the least side", [] {
        return none(check_device_width(gate_cell(1000, true)));
    });
    run("Dev_w picks the narrow device in either order", [] {
        Cell a("two", 5000, 5000), b("two", 5000, 5000);
        add_cell(a, gate_cell(305, true, 0));
        add_cell(a, gate_cell(300, true, 2000));
        add_cell(b, gate_cell(300, true, 2000));
        add_cell(b, gate_cell(305, true, 0));
        const Rect narrow{2335, 1000, 2465, 1300};
        const std::string first = one_within(check_device_width(a), "Dev_w", "GatPoly", narrow);
        return first.empty() ? one_within(check_device_width(b), "Dev_w", "GatPoly", narrow) : first;
    });

    // -----------------------------------------------------------------------
    // Gate shape
    // -----------------------------------------------------------------------
    run("straight gate passes Gate_straight", [] { return none(check_gate_shape(gate_cell(500, true))); });
    run("gate bent inside Activ fails Gate_straight", [] {
        Cell cell = gate_cell(800, true);
        cell.add(layers::GatPoly, Rect{465, 1300, 700, 1430});
        return exactly(check_gate_shape(cell), 1, "Gate_straight", "GatPoly");
    });
    run("gate without Activ on one side fails Gate_straight", [] {
        Cell cell("flush", 4000, 4000);
        cell.add(layers::Activ, Rect{0, 1000, 465, 1500});
        cell.add(layers::GatPoly, Rect{335, 820, 465, 1680});
        return exactly(check_gate_shape(cell), 1, "Gate_straight", "GatPoly");
    });

    // -----------------------------------------------------------------------
    // Whole cell in its row
    // -----------------------------------------------------------------------
    run("clean cell passes check_cell", [] { return none(check_cell(nmos_cell(1380, 80))); });
    run("half rail alone fails M1_a, joined in the row it passes", [] {
        const Cell cell = nmos_cell(1380, 80);
        return exactly(check_width(Region(cell.on(layers::Metal1)), 160, "M1_a", "Metal1"), 1, "M1_a", "Metal1");
    });
    run("planted short endcap fails check_cell with Gat_c", [] {
        return one_within(check_cell(nmos_cell(1375, 80)), "Gat_c", "GatPoly", {740, 1200, 870, 1380});
    });
    run("planted narrow shared rail fails check_cell with M1_a", [] {
        return exactly(check_cell(nmos_cell(1380, 75)), 1, "M1_a", "Metal1");
    });

    // -----------------------------------------------------------------------
    // Via1 with Metal2, Via2 with Metal3, in a whole cell
    // -----------------------------------------------------------------------
    for (const ViaLevel* level : {&kVia1Level, &kVia2Level}) {
        const ViaLevel& l = *level;
        const std::string via = l.via_name, lower = l.lower_name, upper = l.upper_name;
        run(via + " cell at every " + via + " and " + upper + " limit passes check_cell", [&l] {
            return none(check_cell(via_cell(l, ViaCell{})));
        });
        run(via + " 195 and 185 fail check_cell with " + l.size_rule, [&l] {
            const std::string over = exactly(check_cell(via_cell(l, with(&ViaCell::via, 195))), 2, l.size_rule, l.via_name);
            if (!over.empty()) return over;
            return exactly(check_cell(via_cell(l, with(&ViaCell::via, 185))), 2, l.size_rule, l.via_name);
        });
        run(via + " space 215 fails check_cell with " + l.space_rule, [&l] {
            const ViaCell spec = with(&ViaCell::via_space, 215);
            const Rect gap{first_via(spec).x1, kViaY, second_via(spec).x0, kViaY + spec.via};
            return one_within(check_cell(via_cell(l, spec)), l.space_rule, l.via_name, gap);
        });
        run(lower + " side enclosure " + std::to_string(l.lower_side - 5) + " fails check_cell with " + l.side_rule, [&l] {
            return exactly(check_cell(via_cell(l, with(&ViaCell::lower_side, l.lower_side - 5))), 2, l.side_rule, l.via_name);
        });
        run(lower + " endcap 45 fails check_cell with " + l.end_rule, [&l] {
            return exactly(check_cell(via_cell(l, with(&ViaCell::lower_end, 45))), 2, l.end_rule, l.via_name);
        });
        run(upper + " run 195 wide fails check_cell with Mn_a", [&l] {
            const ViaCell spec = with(&ViaCell::run_width, 195);
            const Rect pad = upper_pad(spec);
            return one_within(check_cell(via_cell(l, spec)), "Mn_a", l.upper_name, {pad.x0, pad.y1, pad.x0 + 195, pad.y1 + 600});
        });
        run(upper + " space 205 fails check_cell with Mn_b", [&l] {
            const ViaCell spec = with(&ViaCell::piece_space, 205);
            const Rect pad = upper_pad(spec);
            return one_within(check_cell(via_cell(l, spec)), "Mn_b", l.upper_name, {pad.x1, pad.y0, pad.x1 + 205, pad.y1});
        });
        run(upper + " side enclosure 0 fails check_cell with Mn_c", [&l] {
            return exactly(check_cell(via_cell(l, with(&ViaCell::upper_side, 0))), 2, "Mn_c", l.upper_name);
        });
        run(upper + " endcap 45 fails check_cell with " + l.upper_end_rule, [&l] {
            return exactly(check_cell(via_cell(l, with(&ViaCell::upper_end, 45))), 2, l.upper_end_rule, l.upper_name);
        });
        run(upper + " piece of 0.145 um2 passes, 0.143 um2 fails check_cell with Mn_d", [&l] {
            const std::string pass = none(check_cell(via_cell(l, with(&ViaCell::piece_height, 725))));
            if (!pass.empty()) return pass;
            const ViaCell spec = with(&ViaCell::piece_height, 715);
            return one_within(check_cell(via_cell(l, spec)), "Mn_d", l.upper_name, upper_piece(spec));
        });
        run(via + " without " + upper + " fails check_cell with Mn_c and " + l.upper_end_rule, [&l] {
            ViaCell spec;
            spec.upper = false;
            const Violations found = check_cell(via_cell(l, spec));
            Violations enclosure, endcap;
            for (const Violation& v : found) (v.rule == "Mn_c" ? enclosure : endcap).push_back(v);
            const std::string first = exactly(enclosure, 2, "Mn_c", l.upper_name);
            return first.empty() ? exactly(endcap, 2, l.upper_end_rule, l.upper_name) : first;
        });
    }

    std::printf("%d cases, %d failed\n", cases, failed);
    return failed == 0 ? 0 : 1;
}
