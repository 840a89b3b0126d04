// ============================================================================
// jt_mux2_1.cpp  transmission-gate 2:1 multiplexer, X1 drive
// ============================================================================
#include "registry.hpp"
#include "template.hpp"

namespace jotile {
namespace {

using namespace jotile::layers;
using namespace jotile::tmpl;

// One strip holds, left to right, the output inverter, a rail column shared
// with the A1 inverter, TG1, the node N, TG0, the A0 inverter, a rail column
// shared with the select inverter, and the select inverter. The output
// inverter is placed at the left end, two gates from TG1, so N's runs stay
// short. N's wiring weighs heavily on the A-to-X delay in a LUT tree.
//
// Both transmission gates lie between full-height drain straps (A1B and A0B),
// so their four gate pads sit in a widened N diffusion, and N joins its NMOS
// and PMOS contacts through the output gate bar instead of a strap of its
// own. The rail columns are widened as far as two gate pads and their pin
// landings need. Metal2 is used for the nets that must pass a strap or a pin
// bar:
//   - S from its pin bar to TG1's NMOS and TG0's PMOS, at y = 1.90 um;
//   - SB from its strap to TG0's NMOS at the NMOS pad height and to TG1's
//     PMOS at y = 3.45 um;
//   - N from its NMOS contacts at y = 0.80 um and its PMOS contacts at
//     y = 3.95 um to the output gate bar.

constexpr int kSites = 10;

// Widths as sg13g2_inv_1
constexpr Coord kWn = 740;
constexpr Coord kWp = 1120;

// Pin tracks
constexpr int kXTrack     = 1;
constexpr int kA1Track    = 3;
constexpr int kA0Track    = 7;
constexpr int kSTrack     = 8;
constexpr int kLabelTrack = 5;         // landings at y = 2.10 um

// Metal2 heights
constexpr Coord kRunS      = 1900;
constexpr Coord kRunSbHigh = 3450;
constexpr Coord kRunNLow   = 800;
constexpr Coord kRunNHigh  = 3950;

// Centre to centre of a gate pad and a strap at M1_b
constexpr Coord kPadToStrap = kMetalWidth / 2 + kMetalSpace + kMetalWidth / 2;       // 340

// Gate edge to the centre of the contact column beside it
constexpr Coord kGateToContact = kContToGate + kCont / 2;                            // 190

// The N diffusion takes both TG pads, which keep kPadToStrap from A1B and
// A0B and Gat_b from each other.
constexpr Coord kNodeWidth = kPad + kSeriesSpace + 2 * (kPadToStrap - kGateToContact - kGateLength);  // 520

// A Via1 on a TG pad moves towards N until its Metal1 is as far from the
// strap as the pad's, and the pad's Metal1 grows towards the middle to M1_d.
constexpr Coord kViaShift  = kViaMetal1X / 2 - kMetalWidth / 2;                      // 25
constexpr Coord kPadGrowth = 140;

// Left edge of a gate whose drain strap keeps M1_b from a pin landing on track k
constexpr Coord gate_after_landing(int k) {
    return track_x(k) + kLandingWidth / 2 + kMetalSpace + kMetalWidth / 2 - kGateToContact - kGateLength;
}

Coord grid_up(Coord x) {
    return (x + 9) / 10 * 10;
}

// Via1 beside a TG pad contact, shifted by dx, with the pad's Metal1 grown
// towards the middle strips.
Point tg_via(Cell& cell, Point pad, Coord dx, Row row) {
    const Point at{pad.x + dx, pad.y};
    via1(cell, at);
    if (row == Row::Nmos)
        cell.add(Metal1, Rect{at.x - kViaMetal1X / 2, at.y - kViaMetal1Y / 2, at.x + kViaMetal1X / 2,
                              at.y + kViaMetal1Y / 2 + kPadGrowth});
    else
        cell.add(Metal1, Rect{at.x - kViaMetal1X / 2, at.y - kViaMetal1Y / 2 - kPadGrowth,
                              at.x + kViaMetal1X / 2, at.y + kViaMetal1Y / 2});
    return at;
}

Cell build() {
    Cell cell = frame("jt_mux2_1", kSites);

    // =======================================================================
    // Columns
    // =======================================================================
    // Gates 0 to 5: out, A1, TG1, TG0, A0, S.
    // Contacts 0 to 6: X, rail, A1B, N, A0B, rail, SB.
    const Coord out_right = kDeviceEdge + kEndDiffusion + kGateLength;
    const Coord rail_left = grid_up(gate_after_landing(kA1Track) - out_right);
    const Coord a0_right = out_right + rail_left + 4 * kGateLength + 2 * kMidDiffusion + kNodeWidth;
    const Coord rail_right = grid_up(gate_after_landing(kSTrack) - a0_right);
    const PlacedColumns logic =
        device_columns(cell, {"CGWGCGWGCGWGC", kDeviceEdge, kWn, kWp, {rail_left, kNodeWidth, rail_right}});
    cell.add(pSD, Rect{kPsdEdge, kPsdY0, cell.width() - kPsdEdge, kPsdY1});

    const Coord a1b = logic.contacts[2];
    const Coord node = logic.contacts[3];
    const Coord a0b = logic.contacts[4];
    const Coord sb = logic.contacts[6];

    // =======================================================================
    // Straps
    // =======================================================================
    for (int rail : {1, 5}) {
        rail_strap(cell, logic, rail, Row::Nmos);
        rail_strap(cell, logic, rail, Row::Pmos);
    }
    for (int drain : {2, 4, 6}) cell.add(Metal1, drain_strap(logic, drain));
    const Rect x_strap = drain_strap(logic, 0);
    cell.add(Metal1, x_strap);
    cell.label("A1B", Metal1Text, Point{a1b, kRunS});
    cell.label("A0B", Metal1Text, Point{a0b, kRunS});
    cell.label("SB", Metal1Text, Point{sb, kRunS});
    cell.label("N", Metal1Text, Point{node, kRunNLow});

    // =======================================================================
    // Input and select pins
    // =======================================================================
    const auto input = [&](const std::string& name, int gate, int track) {
        const Point n = gate_pad(cell, logic, gate, Row::Nmos, track_x(track));
        const Point p = gate_pad(cell, logic, gate, Row::Pmos, track_x(track));
        pin_bar(cell, name, track, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd, kLabelTrack);
    };
    input("A1", 1, kA1Track);
    input("A0", 4, kA0Track);
    input("S", 5, kSTrack);

    // =======================================================================
    // Transmission gates
    // =======================================================================
    const Coord tg1_pad = a1b + kPadToStrap;
    const Coord tg0_pad = a0b - kPadToStrap;
    const Point tg1_n = tg_via(cell, gate_pad(cell, logic, 2, Row::Nmos, tg1_pad), kViaShift, Row::Nmos);
    const Point tg1_p = tg_via(cell, gate_pad(cell, logic, 2, Row::Pmos, tg1_pad), kViaShift, Row::Pmos);
    const Point tg0_n = tg_via(cell, gate_pad(cell, logic, 3, Row::Nmos, tg0_pad), -kViaShift, Row::Nmos);
    const Point tg0_p = tg_via(cell, gate_pad(cell, logic, 3, Row::Pmos, tg0_pad), -kViaShift, Row::Pmos);

    // S to TG1's NMOS and TG0's PMOS
    {
        const Coord s = track_x(kSTrack);
        via1(cell, Point{s, kRunS});
        cell.add(Metal2, metal2_run(tg1_n.x, s, kRunS));
        cell.add(Metal2, metal2_drop(tg1_n.x, tg1_n.y, kRunS));
        cell.add(Metal2, metal2_drop(tg0_p.x, kRunS, tg0_p.y));
    }

    // SB to TG0's NMOS and TG1's PMOS
    {
        via1(cell, Point{sb, tg0_n.y});
        cell.add(Metal2, metal2_run(tg0_n.x, sb, tg0_n.y));
        via1(cell, Point{sb, kRunSbHigh});
        cell.add(Metal2, metal2_run(tg1_p.x, sb, kRunSbHigh));
        cell.add(Metal2, metal2_drop(tg1_p.x, tg1_p.y, kRunSbHigh));
    }

    // =======================================================================
    // Output inverter
    // =======================================================================
    // The gate bar sits on track 2, farther from the X strap than M1_b asks,
    // to cut the Miller capacitance between N and X. N's NMOS and PMOS
    // contacts meet only through this bar.
    {
        const Coord bar = track_x(kXTrack + 1);
        const Point n = gate_pad(cell, logic, 0, Row::Nmos, bar);
        const Point p = gate_pad(cell, logic, 0, Row::Pmos, bar);
        cell.add(Metal1, vbar(bar, n.y, p.y));
        via1(cell, n);
        via1(cell, p);

        via1(cell, Point{node, kRunNLow});
        cell.add(Metal2, metal2_run(node, bar, kRunNLow));
        cell.add(Metal2, metal2_drop(bar, kRunNLow, n.y));
        via1(cell, Point{node, kRunNHigh});
        cell.add(Metal2, metal2_run(node, bar, kRunNHigh));
        cell.add(Metal2, metal2_drop(bar, p.y, kRunNHigh));

        pin_bar(cell, "X", kXTrack, x_strap.y0, x_strap.y1, kLabelTrack);
    }
    return cell;
}

const Registration registration("jt_mux2_1", Generator{build, MacroClass::Core});

}  // namespace
}  // namespace jotile
