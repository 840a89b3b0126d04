// ============================================================================
// jt_dicelatch_1.cpp  2x-redundant DICE latch
// ============================================================================
#include "registry.hpp"
#include "template.hpp"

namespace jotile {
namespace {

using namespace jotile::layers;
using namespace jotile::tmpl;

// The nodes lie along the cell in the order A B D C, with copy 0 at the left
// end writing A and copy 1 at the right end writing C. Q0 and Q1 sit between
// B and D. Each node's drain diffusion keeps kNodeGap from every other node.
//
// Metal2 is used where a net must pass a drain strap, which every Metal1
// route through the middle would cross:
//   - the four ring links that skip a column (A to D's NMOS, D to A's PMOS,
//     C to B's NMOS, B to C's PMOS), as horizontal runs at y = 0.62, 1.68,
//     2.50 and 3.42 um;
//   - DB0 and DB1 from each input inverter to its clocked inverter, at y = 2.02 um;
//   - GB and GBB of each copy to the keeper of its written node, past the
//     node's strap, at the NMOS pad height and at y = 2.50 um (GBB0) or
//     along the top of the GBB1 strap.
// The pin landings of Q0 and Q1 sit at y = 4.20 um, above those runs.
// GB0 and GB1 reach the clocked inverter's PMOS through a GatPoly strip below
// the PMOS Activ, which passes under the GBB strap.

constexpr int   kSites     = 47;
constexpr Coord kNodeGap   = 4000;

// Widths as the schematic
constexpr Coord kRingN     = 420;
constexpr Coord kRingP     = 420;
constexpr Coord kWriteN    = 740;
constexpr Coord kWriteP    = 1000;
constexpr Coord kClockN    = 420;
constexpr Coord kClockP    = 640;
constexpr Coord kOutN      = 740;
constexpr Coord kOutP      = 1120;

// Routing heights
constexpr Coord kLinkLow   = 2060;     // Metal1 links through the lower middle
constexpr Coord kLinkHigh  = 2400;     // Metal1 links through the upper middle
constexpr Coord kRunAD     = 620;      // Metal2 runs of the ring links that skip a column
constexpr Coord kRunCB     = 1680;
constexpr Coord kRunBC     = 2500;
constexpr Coord kRunDA     = 3420;
constexpr Coord kRunData   = 2020;     // DB0 and DB1 Metal2
constexpr Coord kRunGbb0   = 2500;     // GBB0 Metal2 to A's PMOS keeper
constexpr Coord kStrapOffset = 100;    // A strap past the clocked inverter, C strap past ring C
constexpr int   kInputTrack  = 3;      // D and G landings, y = 1.26 um
constexpr int   kOutputTrack = 10;     // Q landings, y = 4.20 um
constexpr int   kG1Track     = 7;      // G1 landing above the GB1 Via1, y = 2.94 um

// Pads of a ring gate move this far from the gate towards its source, so that
// their Metal1 and a Via1 pad keep M1_b from the drain strap.
constexpr Coord kPadShift  = kViaMetal1X / 2 + kMetalSpace + kMetalWidth / 2 - (kGateLength / 2 + kContToGate + kCont / 2);

// A Via1 alone on a gate pad widens its Metal1 to M1_d: upwards on an NMOS
// pad, and on both axes on a PMOS pad, where links run below.
constexpr Coord kPadGrowth   = 140;
constexpr Coord kPadMetalX   = 260;
constexpr Coord kPadMetalY   = 350;

// The D0 gate moves right of the butted junction's least distance, so the D0
// landing on track 1 keeps M1_b from the DB0 strap.
constexpr Coord kInputSlack = 50;

// A gate bar beside a drain strap keeps M1_b from it.
constexpr Coord kBarToStrap = kMetalWidth + kMetalSpace;                 // 340, centre to centre

Coord gate_centre(const PlacedColumns& columns, int gate) {
    return columns.gates.at(gate) + kGateLength / 2;
}

Coord track_at_or_after(Coord x) {
    return (x + kSite - 1) / kSite * kSite;
}

void label(Cell& cell, const std::string& name, Point at) {
    cell.label(name, Metal1Text, at);
}

void pad_via(Cell& cell, Point pad, Row row) {
    via1(cell, pad);
    if (row == Row::Nmos)
        cell.add(Metal1, Rect{pad.x - kViaMetal1X / 2, pad.y - kViaMetal1Y / 2, pad.x + kViaMetal1X / 2,
                              pad.y + kViaMetal1Y / 2 + kPadGrowth});
    else
        cell.add(Metal1, centred_box(pad.x, pad.y, kPadMetalX, kPadMetalY));
}

Cell build() {
    Cell cell = frame("jt_dicelatch_1", kSites);
    const Coord width = cell.width();

    // =======================================================================
    // Copy 0: D0 inverter, G0 buffer, clocked inverter writing A
    // =======================================================================
    const PlacedColumns in0 = device_columns(cell, {"BGC", kButtJunction + kButtToGate + kInputSlack, kWriteN, kWriteP});
    const PlacedColumns k0 = device_columns(cell, {"CGC", in0.x1 + kActivSpace, kClockN, kClockP});
    const PlacedColumns j0 = device_columns(cell, {"CGC", k0.x1 + kActivSpace, kClockN, kClockP});
    const PlacedColumns w0 = device_columns(cell, {"CGSGC", j0.x1 + kActivSpace, kWriteN, kWriteP});
    const PlacedColumns a0 = device_columns(cell, {"CGSGC", w0.x1 + kActivSpace, kRingN, kRingP});

    // =======================================================================
    // Ring B, outputs, ring D
    // =======================================================================
    // Node diffusions: A ends at a0's gate, B starts after b0's gate, and so on.
    const Coord b0_x0 = gate_centre(a0, 0) - kGateLength / 2 + kNodeGap - kGateLength - kEndDiffusion;
    const PlacedColumns b0 = device_columns(cell, {"CGC", b0_x0, kRingN, kRingP});

    // Q0 and Q1 drain columns on Metal2 tracks, so each strap is its pin bar
    const Coord out_to_drain = kEndDiffusion + kGateLength + kContToGate + kCont / 2;
    const Coord q0_x = track_at_or_after(b0.x1 + kActivSpace + out_to_drain);
    const PlacedColumns o0 = device_columns(cell, {"CGC", q0_x - out_to_drain, kOutN, kOutP});

    const Coord d0_x0 = b0.x1 + kNodeGap;
    const Coord o1_last = d0_x0 - kActivSpace - 2 * kEndDiffusion - kGateLength;
    const Coord q1_x = (o1_last + kContInActiv + kCont / 2) / kSite * kSite;
    const PlacedColumns o1 = device_columns(cell, {"CGC", q1_x - kContInActiv - kCont / 2, kOutN, kOutP});
    const PlacedColumns d0 = device_columns(cell, {"CGC", d0_x0, kRingN, kRingP});

    // =======================================================================
    // Ring C and copy 1, mirrored
    // =======================================================================
    const Coord c0_x0 = d0.gates[0] + kNodeGap - kEndDiffusion - 2 * kGateLength - kSeriesSpace;
    const PlacedColumns c0 = device_columns(cell, {"CGSGC", c0_x0, kRingN, kRingP});
    const PlacedColumns w1 = device_columns(cell, {"CGSGC", c0.x1 + kActivSpace, kWriteN, kWriteP});
    const PlacedColumns j1 = device_columns(cell, {"CGC", w1.x1 + kActivSpace, kClockN, kClockP});
    const PlacedColumns k1 = device_columns(cell, {"CGC", j1.x1 + kActivSpace, kClockN, kClockP});
    const PlacedColumns in1 = device_columns(cell, {"CGB", k1.x1 + kActivSpace, kWriteN, kWriteP});

    // PMOS implant over the whole row
    cell.add(pSD, Rect{kPsdEdge, kPsdY0, width - kPsdEdge, kPsdY1});

    // =======================================================================
    // Rail straps of every source
    // =======================================================================
    for (const PlacedColumns* columns : {&k0, &j0, &w0, &b0, &o0, &c0}) {
        rail_strap(cell, *columns, 0, Row::Nmos);
        rail_strap(cell, *columns, 0, Row::Pmos);
    }
    for (const PlacedColumns* columns : {&a0, &o1, &d0, &w1, &j1, &k1}) {
        const int last = static_cast<int>(columns->contacts.size()) - 1;
        rail_strap(cell, *columns, last, Row::Nmos);
        rail_strap(cell, *columns, last, Row::Pmos);
    }

    // =======================================================================
    // Copy 0 wiring
    // =======================================================================
    // D0 pin on the gate of the input inverter, DB0 strap
    {
        const Coord x = track_x(1);
        const Point n = gate_pad(cell, in0, 0, Row::Nmos, x);
        const Point p = gate_pad(cell, in0, 0, Row::Pmos, x);
        pin_bar(cell, "D0", 1, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd, kInputTrack);
        cell.add(Metal1, drain_strap(in0, 0));
        label(cell, "DB0", Point{in0.contacts[0], kLinkHigh});
        via1(cell, Point{in0.contacts[0], kRunData});
    }

    // G0 pin left of the G0 gate, GB0 strap
    Coord gb0_bar = 0;
    {
        const int k = static_cast<int>((gate_centre(k0, 0) - kPadShift) / kSite);
        const Point n = gate_pad(cell, k0, 0, Row::Nmos, track_x(k));
        const Point p = gate_pad(cell, k0, 0, Row::Pmos, track_x(k));
        pin_bar(cell, "G0", k, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd, kInputTrack);
        cell.add(Metal1, drain_strap(k0, 1));
        label(cell, "GB0", Point{k0.contacts[1], kLinkHigh});

        // GB0 bar on the J0 gate, left of it, clear of the GBB0 strap
        gb0_bar = j0.contacts[1] - kBarToStrap;
        const Point jn = gate_pad(cell, j0, 0, Row::Nmos, gb0_bar);
        const Point jp = gate_pad(cell, j0, 0, Row::Pmos, gb0_bar);
        cell.add(Metal1, vbar(gb0_bar, jn.y, jp.y));
        cell.add(Metal1, hbar(k0.contacts[1], gb0_bar, kLinkLow));
        cell.add(Metal1, drain_strap(j0, 1));
        label(cell, "GBB0", Point{j0.contacts[1], kLinkHigh});

        // GB0 under the GBB0 strap to the clocked PMOS
        cell.add(GatPoly, Rect{jp.x + kPad / 2, jp.y - kPad / 2, w0.gates[0] + kGateLength,
                               jp.y - kPad / 2 + kMetalWidth});
        cell.add(GatPoly, Rect{w0.gates[0], jp.y - kPad / 2, w0.gates[0] + kGateLength, w0.p_bottom});
    }

    // Clocked inverter: GBB0 on the NMOS, DB0 on both gates of the data pair
    {
        const Point clock = gate_pad(cell, w0, 0, Row::Nmos, w0.gates[0] + kGateLength - kPad / 2);
        cell.add(Metal1, hbar(j0.contacts[1], clock.x, clock.y));

        const Coord data_x = w0.gates[1] + kPad / 2;
        const Point n = gate_pad(cell, w0, 1, Row::Nmos, data_x);
        const Point p = gate_pad(cell, w0, 1, Row::Pmos, data_x);
        cell.add(Metal1, vbar(data_x, n.y, p.y));
        via1(cell, Point{data_x, kRunData});
        cell.add(Metal2, metal2_run(in0.contacts[0], data_x, kRunData));
    }

    // Node A: the clocked inverter's output and a0 join below and above a
    // strap of their own in the gap between them, clear of both gate pads.
    const Coord a_x = w0.x1 + kStrapOffset;
    {
        const Rect& wn = w0.n_straps.back();
        const Rect& wp = w0.p_straps.back();
        const Rect& an = a0.n_straps[0];
        const Rect& ap = a0.p_straps[0];
        cell.add(Metal1, Rect{wn.x0, wn.y0, a_x + kMetalWidth / 2, wn.y1});
        cell.add(Metal1, Rect{wn.x0, an.y0, an.x1, an.y1});
        cell.add(Metal1, Rect{wp.x0, wp.y0, a_x + kMetalWidth / 2, wp.y1});
        cell.add(Metal1, Rect{wp.x0, ap.y0, ap.x1, wp.y0 + kMetalWidth});
        cell.add(Metal1, Rect{a_x - kMetalWidth / 2, wn.y0, a_x + kMetalWidth / 2, wp.y1});
        label(cell, "A", Point{a_x, kRunCB});
    }

    // A's keeper lets go while copy 0 writes: GB0 on its NMOS, GBB0 on its PMOS
    {
        const Coord x = a0.gates[1] + kPad / 2;
        const Point n = gate_pad(cell, a0, 1, Row::Nmos, x);
        const Point p = gate_pad(cell, a0, 1, Row::Pmos, x);
        via1(cell, Point{k0.contacts[1], n.y});
        pad_via(cell, n, Row::Nmos);
        cell.add(Metal2, metal2_run(k0.contacts[1], x, n.y));

        // GBB0 leaves its strap above the GB0 bar, then runs below D to A
        const Coord gbb0 = j0.contacts[1];
        const Coord top = j0.p_straps[1].y1 - kViaMetal1Y / 2;
        via1(cell, Point{gbb0, top});
        pad_via(cell, p, Row::Pmos);
        cell.add(Metal2, metal2_drop(gbb0, top, kRunGbb0));
        cell.add(Metal2, metal2_run(gbb0, x, kRunGbb0));
        cell.add(Metal2, metal2_drop(x, kRunGbb0, p.y));
    }

    // =======================================================================
    // Ring wiring
    // =======================================================================
    const Coord b_x = b0.contacts[1];
    const Coord d_x = d0.contacts[0];
    const Coord c_x = c0.x1 + kActivSpace - kStrapOffset;
    cell.add(Metal1, drain_strap(b0, 1));
    cell.add(Metal1, drain_strap(d0, 0));
    label(cell, "B", Point{b_x, kRunCB});
    label(cell, "D", Point{d_x, kRunCB});
    label(cell, "C", Point{c_x, kLinkLow});

    const Coord a_pad = a0.gates[0] + kGateLength - kPad / 2;   // series gate on the right
    const Coord b_pad = gate_centre(b0, 0) - kPadShift;     // b0 source on the left
    const Coord d_pad = gate_centre(d0, 0) + kPadShift;
    const Coord c_pad = c0.gates[1] + kPad / 2;                 // series gate on the left

    // A NMOS from B, B PMOS from A, in Metal1 through the gap
    {
        const Point an = gate_pad(cell, a0, 0, Row::Nmos, a_pad);
        cell.add(Metal1, vbar(a_pad, an.y, kLinkLow));
        cell.add(Metal1, hbar(a_pad, b_x, kLinkLow));
        const Point bp = gate_pad(cell, b0, 0, Row::Pmos, b_pad);
        cell.add(Metal1, vbar(b_pad, bp.y, kLinkHigh));
        cell.add(Metal1, hbar(a_x, b_pad, kLinkHigh));
    }

    // C NMOS from D, D PMOS from C
    {
        const Point cn = gate_pad(cell, c0, 1, Row::Nmos, c_pad);
        cell.add(Metal1, vbar(c_pad, cn.y, kLinkLow));
        cell.add(Metal1, hbar(d_x, c_pad, kLinkLow));
        const Point dp = gate_pad(cell, d0, 0, Row::Pmos, d_pad);
        cell.add(Metal1, vbar(d_pad, dp.y, kLinkHigh));
        cell.add(Metal1, hbar(d_pad, c_x, kLinkHigh));
    }

    // A to D's NMOS
    {
        const Point dn = gate_pad(cell, d0, 0, Row::Nmos, d_pad);
        via1(cell, Point{a_x, kRunAD});
        pad_via(cell, dn, Row::Nmos);
        cell.add(Metal2, metal2_run(a_x, d_pad, kRunAD));
        cell.add(Metal2, metal2_drop(d_pad, kRunAD, dn.y));
    }

    // D to A's PMOS
    {
        const Point ap = gate_pad(cell, a0, 0, Row::Pmos, a_pad);
        via1(cell, Point{d_x, kRunDA});
        pad_via(cell, ap, Row::Pmos);
        cell.add(Metal2, metal2_run(a_pad, d_x, kRunDA));
        cell.add(Metal2, metal2_drop(a_pad, ap.y, kRunDA));
    }

    // C to B's NMOS
    {
        const Point bn = gate_pad(cell, b0, 0, Row::Nmos, b_pad);
        pad_via(cell, bn, Row::Nmos);
        via1(cell, Point{c_x, kRunCB});
        cell.add(Metal2, metal2_drop(b_pad, bn.y, kRunCB));
        cell.add(Metal2, metal2_run(b_pad, c_x, kRunCB));
    }

    // B to C's PMOS
    {
        const Point cp = gate_pad(cell, c0, 1, Row::Pmos, c_pad);
        via1(cell, Point{b_x, kRunBC});
        pad_via(cell, cp, Row::Pmos);
        cell.add(Metal2, metal2_run(b_x, c_pad, kRunBC));
        cell.add(Metal2, metal2_drop(c_pad, kRunBC, cp.y));
    }

    // =======================================================================
    // Outputs: Q0 from B, Q1 from D
    // =======================================================================
    {
        const Coord bar = gate_centre(o0, 0) - kPadShift;
        const Point n = gate_pad(cell, o0, 0, Row::Nmos, bar);
        const Point p = gate_pad(cell, o0, 0, Row::Pmos, bar);
        cell.add(Metal1, vbar(bar, n.y, p.y));
        cell.add(Metal1, hbar(b_x, bar, kLinkLow));
        const Rect strap = drain_strap(o0, 1);
        pin_bar(cell, "Q0", static_cast<int>(q0_x / kSite), strap.y0, strap.y1, kOutputTrack);
    }
    {
        const Coord bar = gate_centre(o1, 0) + kPadShift;
        const Point n = gate_pad(cell, o1, 0, Row::Nmos, bar);
        const Point p = gate_pad(cell, o1, 0, Row::Pmos, bar);
        cell.add(Metal1, vbar(bar, n.y, p.y));
        cell.add(Metal1, hbar(bar, d_x, kLinkLow));
        const Rect strap = drain_strap(o1, 0);
        pin_bar(cell, "Q1", static_cast<int>(q1_x / kSite), strap.y0, strap.y1, kOutputTrack);
    }

    // =======================================================================
    // Copy 1 wiring
    // =======================================================================
    // Node C: ring C and the clocked inverter join below and above the C strap
    {
        const Rect& wn = w1.n_straps.front();
        const Rect& wp = w1.p_straps.front();
        const Rect& cn = c0.n_straps.back();
        const Rect& cp = c0.p_straps.back();
        cell.add(Metal1, Rect{c_x - kMetalWidth / 2, wn.y0, wn.x1, wn.y1});
        cell.add(Metal1, Rect{cn.x0, cn.y0, wn.x1, cn.y1});
        cell.add(Metal1, Rect{c_x - kMetalWidth / 2, wp.y0, wp.x1, wp.y1});
        cell.add(Metal1, Rect{cp.x0, cp.y0, wp.x1, wp.y0 + kMetalWidth});
        cell.add(Metal1, Rect{c_x - kMetalWidth / 2, wn.y0, c_x + kMetalWidth / 2, wp.y1});
    }

    // Clocked inverter: DB1 on the data pair, GBB1 on the NMOS
    const Coord data1_x = w1.gates[0] + kGateLength - kPad / 2;
    {
        const Point n = gate_pad(cell, w1, 0, Row::Nmos, data1_x);
        const Point p = gate_pad(cell, w1, 0, Row::Pmos, data1_x);
        cell.add(Metal1, vbar(data1_x, n.y, p.y));
        via1(cell, Point{data1_x, kRunData});

        const Point clock = gate_pad(cell, w1, 1, Row::Nmos, w1.gates[1] + kPad / 2);
        cell.add(Metal1, hbar(clock.x, j1.contacts[0], clock.y));
        cell.add(Metal1, drain_strap(j1, 0));
        label(cell, "GBB1", Point{j1.contacts[0], kLinkHigh});
    }

    // GB1 bar on the J1 gate, right of it, and under the GBB1 strap to the
    // clocked PMOS
    {
        const Coord gb1_bar = j1.contacts[0] + kBarToStrap;
        const Point jn = gate_pad(cell, j1, 0, Row::Nmos, gb1_bar);
        const Point jp = gate_pad(cell, j1, 0, Row::Pmos, gb1_bar);
        cell.add(Metal1, vbar(gb1_bar, jn.y, jp.y));
        cell.add(Metal1, hbar(gb1_bar, k1.contacts[0], kLinkLow));
        cell.add(Metal1, drain_strap(k1, 0));
        label(cell, "GB1", Point{k1.contacts[0], kLinkHigh});
        cell.add(GatPoly, Rect{w1.gates[1], jp.y - kPad / 2, jp.x - kPad / 2, jp.y - kPad / 2 + kMetalWidth});
        cell.add(GatPoly, Rect{w1.gates[1], jp.y - kPad / 2, w1.gates[1] + kGateLength, w1.p_bottom});

        // C's keeper: GB1 on its NMOS, GBB1 on its PMOS
        const Coord x = c0.gates[0] + kGateLength - kPad / 2;
        const Point n = gate_pad(cell, c0, 0, Row::Nmos, x);
        const Point p = gate_pad(cell, c0, 0, Row::Pmos, x);
        via1(cell, Point{k1.contacts[0], n.y});
        pad_via(cell, n, Row::Nmos);
        cell.add(Metal2, metal2_run(x, k1.contacts[0], n.y));

        const Rect& gbb1 = j1.p_straps.front();
        const Coord y = gbb1.y1 - kViaMetal1Y / 2;
        via1(cell, Point{j1.contacts[0], y});
        pad_via(cell, p, Row::Pmos);
        cell.add(Metal2, metal2_run(x, j1.contacts[0], y));
        cell.add(Metal2, metal2_drop(x, p.y, y));
    }

    // G1 pin right of the G1 gate
    {
        const int k = static_cast<int>(track_at_or_after(gate_centre(k1, 0) + kPadShift) / kSite);
        const Point n = gate_pad(cell, k1, 0, Row::Nmos, track_x(k));
        const Point p = gate_pad(cell, k1, 0, Row::Pmos, track_x(k));
        pin_bar(cell, "G1", k, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd, kG1Track);
    }

    // D1 pin right of the input inverter's gate, DB1 strap and its Metal2
    {
        const Coord least = std::max(gate_centre(in1, 0) + kPadShift,
                                     in1.contacts[0] + kMetalWidth / 2 + kMetalSpace + kLandingWidth / 2);
        const int k = static_cast<int>(track_at_or_after(least) / kSite);
        const Point n = gate_pad(cell, in1, 0, Row::Nmos, track_x(k));
        const Point p = gate_pad(cell, in1, 0, Row::Pmos, track_x(k));
        pin_bar(cell, "D1", k, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd, kInputTrack);
        cell.add(Metal1, drain_strap(in1, 0));
        label(cell, "DB1", Point{in1.contacts[0], kLinkHigh});
        via1(cell, Point{in1.contacts[0], kRunData});
        cell.add(Metal2, metal2_run(data1_x, in1.contacts[0], kRunData));
    }
    return cell;
}

const Registration registration("jt_dicelatch_1", Generator{build, MacroClass::Core});

}  // namespace
}  // namespace jotile
