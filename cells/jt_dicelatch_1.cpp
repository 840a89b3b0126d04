// ============================================================================
// jt_dicelatch_1.cpp  2x-redundant DICE latch
// ============================================================================
#include <algorithm>

#include "registry.hpp"
#include "template.hpp"

namespace jotile {
namespace {

using namespace jotile::layers;
using namespace jotile::tmpl;

// The nodes lie along the cell in the order A B D C. Copy 0 writes A at the
// left end and copy 1 writes C at the right end, and each copy's input and
// clock buffers sit in the gap between its written node and the next one.
// B and D each hold their write stacks and an NMOS ring strip with its PMOS
// above. The output inverters share the gap between B and D. Every pair of
// nodes, counted with their series midpoints, keeps kNodeGap.
//
// Ten nets cross the middle of the cell, so the Metal2 runs take ten fixed
// heights (kRun*), one net to a height there. Gates reach them through
// Metal1 drops over uncontacted diffusion (stack interiors, butted sources,
// the series diffusion of the keepers) or through the middle strips. The gate
// beside a stack's rail column takes only a bar through the middle, because
// a drop there would pass the rail strap.

constexpr int   kSites   = 48;
constexpr Coord kNodeGap = 4000;

// Widths as the schematic
constexpr Coord kRingN   = 420;
constexpr Coord kRingP   = 420;
constexpr Coord kWriteN  = 740;
constexpr Coord kWriteP  = 1000;
constexpr Coord kClockN  = 740;
constexpr Coord kClockP  = 1120;
constexpr Coord kStackN  = 740;
constexpr Coord kStackP  = 1380;
constexpr Coord kOutN    = 740;
constexpr Coord kOutP    = 1120;

// Metal2 heights, 0.41 um apart
constexpr Coord kRunGbb0 = 615;      // also GB1 from C's keeper on the right
constexpr Coord kRunGbb1 = 1025;     // also GB0 from A's keeper on the left
constexpr Coord kRunC    = 1435;     // also DB0 and the GB0 link on the left
constexpr Coord kRunD0   = 1845;     // also DB1 and the GB1 link on the right
constexpr Coord kRunB    = 2255;
constexpr Coord kRunA    = 2665;     // also D1 into its input inverter
constexpr Coord kRunD    = 3075;
constexpr Coord kRunGb0  = 3485;     // also GBB1 from C's keeper on the right
constexpr Coord kRunGb1  = 3895;     // also GBB0 from A's keeper on the left
constexpr Coord kRunD1   = 4305;

// Series widths: pads of neighbouring gates keep Gat_b, and a Via1 pad keeps
// M1_b from the strap beside it.
constexpr Coord kWriteSeries  = 380;
constexpr Coord kKeeperSeries = 545;
constexpr Coord kClockMiddle  = 570;
constexpr Coord kStackSeries  = 350;
constexpr Coord kStackLast    = 375;

// Activ of the next column right of B's or D's ring strip, from the node's
// contact, so that its first contact keeps M1_b from the ring gate's pad.
constexpr Coord kPadToStack   = 720;

// Pad contact offsets from a gate edge. A pad whose Via1 keeps M1_b from the
// strap on the far side moves its contact kViaShift further out.
constexpr Coord kPadLeft  = -20;                                  // pad reaches 170 past the left edge
constexpr Coord kPadRight = kGateLength + 20;                     // pad reaches 170 past the right edge
constexpr Coord kViaShift = 25;

// The ring pad joining both C (or A) gates has its contact this far from the
// node contact, so that its Via1 keeps M1_b from the node strap.
constexpr Coord kBridgeContact = kMetalWidth / 2 + kMetalSpace + kViaMetal1X / 2;    // 365

constexpr int kLabelTrack  = 5;      // node and buffer labels at y = 2.10 um
constexpr int kQTrack      = 10;     // Q landings at y = 4.20 um
constexpr int kInputTrack  = 5;      // D0, D1 and G0 landings at y = 2.10 um

// ---------------------------------------------------------------------------
// Wiring helpers
// ---------------------------------------------------------------------------
// Via1 whose Metal2 pad runs along x, so runs 0.41 um apart pass beside it.
void via(Cell& cell, Point at) {
    cell.add(Via1, centred_box(at.x, at.y, kVia, kVia));
    cell.add(Metal1, centred_box(at.x, at.y, kViaMetal1X, kViaMetal1Y));
    cell.add(Metal2, centred_box(at.x, at.y, kVia + 2 * kViaMetal2End, kMetal2Width));
}

// Metal2 run between two Via1 centres at one height
void run(Cell& cell, Coord x0, Coord x1, Coord y) {
    const Coord end = kVia / 2 + kViaMetal2End;
    cell.add(Metal2, Rect{std::min(x0, x1) - end, y - kMetal2Width / 2, std::max(x0, x1) + end,
                          y + kMetal2Width / 2});
}

// Metal1 of a Via1 pad's width along y, filling the notch beside a bar
void fill(Cell& cell, Coord x, Coord y0, Coord y1) {
    cell.add(Metal1, Rect{x - kViaMetal1X / 2, std::min(y0, y1), x + kViaMetal1X / 2, std::max(y0, y1)});
}

// Metal1 of one track width along y, edge to edge
void drop(Cell& cell, Coord x, Coord y0, Coord y1) {
    cell.add(Metal1, Rect{x - kMetalWidth / 2, std::min(y0, y1), x + kMetalWidth / 2, std::max(y0, y1)});
}

// Metal1 of one track width along x, edge to edge
void jog(Cell& cell, Coord x0, Coord x1, Coord y) {
    cell.add(Metal1, Rect{std::min(x0, x1) - kMetalWidth / 2, y - (kCont / 2 + kMetalEnd),
                          std::max(x0, x1) + kMetalWidth / 2, y + kCont / 2 + kMetalEnd});
}

// Gate pad with a Metal1 drop to a Via1 at height y, straight above or below
Point pad_to(Cell& cell, const PlacedColumns& columns, int gate, Row row, Coord x, Coord y) {
    const Point pad = gate_pad(cell, columns, gate, row, x);
    drop(cell, x, pad.y, y);
    via(cell, Point{x, y});
    return pad;
}

// Bar between the NMOS and PMOS pads of one gate, returning the PMOS pad
Point bar(Cell& cell, const PlacedColumns& columns, int gate, Coord x) {
    const Point n = gate_pad(cell, columns, gate, Row::Nmos, x);
    const Point p = gate_pad(cell, columns, gate, Row::Pmos, x);
    drop(cell, x, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd);
    return p;
}

// Pin bar on track k, joined by jogs to the NMOS and PMOS pads of one gate
void pin_gate(Cell& cell, const std::string& name, const PlacedColumns& columns, int gate, Coord x, int k,
              int label_track) {
    const Point n = gate_pad(cell, columns, gate, Row::Nmos, x);
    const Point p = gate_pad(cell, columns, gate, Row::Pmos, x);
    jog(cell, x, track_x(k), n.y);
    jog(cell, x, track_x(k), p.y);
    pin_bar(cell, name, k, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd, label_track);
}

// One NMOS poly pad over two neighbouring gates, with its contact at x
Point bridge_pad(Cell& cell, const PlacedColumns& columns, int first, int last, Coord x) {
    const Coord g0 = columns.gates.at(first);
    const Coord g1 = columns.gates.at(last);
    const Coord y0 = columns.n_top + kPolyToActiv;
    cell.add(GatPoly, Rect{std::min(g0, x - kPad / 2), y0, std::max(g1 + kGateLength, x + kPad / 2), y0 + kPad});
    for (const Coord g : {g0, g1})
        cell.add(GatPoly, Rect{g, columns.n_top, g + kGateLength, y0});
    const Point at{x, y0 + kPad / 2};
    cell.add(Cont, centred_box(at.x, at.y, kCont, kCont));
    cell.add(Metal1, centred_box(at.x, at.y, kMetalWidth, kCont + 2 * kMetalEnd));
    return at;
}

// Metal1 from an NMOS contact column up to a PMOS one of another strip
Rect node_strap(const PlacedColumns& n, int n_contact, const PlacedColumns& p, int p_contact) {
    const Rect& low = n.n_straps.at(n_contact);
    const Rect& high = p.p_straps.at(p_contact);
    return Rect{low.x0, low.y0, low.x1, high.y1};
}

// Row joins between the written node's clocked inverter and its ring strip
void join_rows(Cell& cell, const Rect& write_n, const Rect& ring_n, const Rect& ring_p) {
    const Coord x0 = std::min(write_n.x0, ring_n.x0);
    const Coord x1 = std::max(write_n.x1, ring_n.x1);
    cell.add(Metal1, Rect{x0, ring_n.y0, x1, ring_n.y1});
    cell.add(Metal1, Rect{x0, ring_p.y1 - kMetalWidth, x1, ring_p.y1});
}

Cell build() {
    Cell cell = frame("jt_dicelatch_1", kSites);
    const Coord width = cell.width();

    // =======================================================================
    // Copy 0 and node A
    // =======================================================================
    // w0: butted rail, clock gate (GB0 PMOS, GBB0 NMOS), WP0/WN0, DB0 gate, A
    const PlacedColumns w0 = device_columns(cell, {"BGVGC", kButtJunction + kButtToGate, kWriteN, kWriteP,
                                                   {kWriteSeries}});
    // a0: A, ring gate (D PMOS, B NMOS), HP0/HN0, keeper (GBB0 PMOS, GB0 NMOS), rail
    const PlacedColumns a0 = device_columns(cell, {"CGVGC", w0.x1 + kActivSpace, kRingN, kRingP, {kKeeperSeries}});
    const Coord a_end = a0.gates[1];

    // in0: rail, D0 gate, DB0
    const PlacedColumns in0 = device_columns(cell, {"CGC", a0.x1 + kActivSpace, kWriteN, kWriteP});
    // j0 and k0: GBB0, GB0 gate, rail, G0 gate, GB0
    const PlacedColumns k0 = device_columns(cell, {"CGWGC", in0.x1 + kActivSpace, kClockN, kClockP, {kClockMiddle}});

    // =======================================================================
    // Node B: stacks, ring strip and its PMOS
    // =======================================================================
    // Stack: rail, D0, D1, GB0/GBB0, GB1/GBB1, B. B owns everything right of
    // the D0 gate.
    const Coord b_stack_x0 = a_end + kNodeGap - kGateLength - kEndDiffusion;
    const PlacedColumns bs = device_columns(cell, {"CGVGVGVGC", b_stack_x0, kStackN, kStackP,
                                                   {kStackSeries, kStackSeries, kStackLast}});
    // Ring NMOS: VSS, C gate, B
    const PlacedColumns br = device_columns(cell, {"CGC", bs.x1 + kActivSpace, kRingN, 0, {}, Rows::Nmos});
    const Coord b_x = br.contacts[1];
    // Ring PMOS above: B, A gate, VDD
    const PlacedColumns bp = device_columns(cell, {"CGC", b_x - kContInActiv - kCont / 2, 0, kRingP, {},
                                                   Rows::Pmos});

    // =======================================================================
    // Copy 1 and node C, from the right edge
    // =======================================================================
    const Coord w1_x0 = width - kButtJunction - kButtToGate - 2 * kGateLength - kWriteSeries - kEndDiffusion;
    const PlacedColumns w1 = device_columns(cell, {"CGVGB", w1_x0, kWriteN, kWriteP, {kWriteSeries}});
    const Coord c0_x0 = w1.x0 - kActivSpace - 2 * kEndDiffusion - 2 * kGateLength - kKeeperSeries;
    const PlacedColumns c0 = device_columns(cell, {"CGVGC", c0_x0, kRingN, kRingP, {kKeeperSeries}});
    const Coord c_start = c0.gates[0] + kGateLength;

    const Coord in1_x0 = c0.x0 - kActivSpace - 2 * kEndDiffusion - kGateLength;
    const PlacedColumns in1 = device_columns(cell, {"CGC", in1_x0, kWriteN, kWriteP});
    const Coord k1_x0 = in1.x0 - kActivSpace - 2 * kEndDiffusion - 2 * kGateLength - kClockMiddle;
    const PlacedColumns k1 = device_columns(cell, {"CGWGC", k1_x0, kClockN, kClockP, {kClockMiddle}});

    // =======================================================================
    // Node D, mirrored, and the outputs between B and D
    // =======================================================================
    // Stack: D, GB1/GBB1, GB0/GBB0, D1, D0, rail
    const Coord d_stack_x1 = c_start - kNodeGap + kGateLength + kEndDiffusion;
    const Coord d_stack_x0 = d_stack_x1 - 2 * kEndDiffusion - 4 * kGateLength - kStackLast - 2 * kStackSeries;
    const PlacedColumns ds = device_columns(cell, {"CGVGVGVGC", d_stack_x0, kStackN, kStackP,
                                                   {kStackLast, kStackSeries, kStackSeries}});
    // Ring NMOS: VSS, A gate, D. The pad of the A gate lies right of D, so D
    // keeps kPadToStack from the stack's D column.
    const Coord d_ring_x0 = ds.x0 - kPadToStack - 2 * kEndDiffusion - kGateLength + kContInActiv + kCont / 2;
    const PlacedColumns dr = device_columns(cell, {"CGC", d_ring_x0, kRingN, 0, {}, Rows::Nmos});
    const Coord d_x = dr.contacts[1];
    // Ring PMOS above: VDD, C gate, D
    const PlacedColumns dp = device_columns(cell, {"CGC", d_x + kContInActiv + kCont / 2 - 2 * kEndDiffusion - kGateLength,
                                                   0, kRingP, {}, Rows::Pmos});

    // Outputs with their drain columns on Metal2 tracks: rail, B gate, Q0 and
    // Q1, D gate, rail
    const Coord out_drain = kEndDiffusion + kGateLength + kContToGate + kCont / 2;
    const int q0_track = static_cast<int>((b_x + kPadToStack + out_drain + kSite - 1) / kSite);
    const PlacedColumns o0 = device_columns(cell, {"CGC", track_x(q0_track) - out_drain, kOutN, kOutP});
    const int q1_track = static_cast<int>((o0.x1 + kActivSpace + kContInActiv + kCont / 2 + kSite - 1) / kSite);
    const PlacedColumns o1 = device_columns(cell, {"CGC", track_x(q1_track) - kContInActiv - kCont / 2, kOutN, kOutP});

    cell.add(pSD, Rect{kPsdEdge, kPsdY0, width - kPsdEdge, kPsdY1});

    // =======================================================================
    // Straps
    // =======================================================================
    for (const PlacedColumns* columns : {&in0, &bs, &o0}) {
        rail_strap(cell, *columns, 0, Row::Nmos);
        rail_strap(cell, *columns, 0, Row::Pmos);
    }
    for (const PlacedColumns* columns : {&a0, &in1, &ds, &o1}) {
        const int last = static_cast<int>(columns->contacts.size()) - 1;
        rail_strap(cell, *columns, last, Row::Nmos);
        rail_strap(cell, *columns, last, Row::Pmos);
    }
    for (const PlacedColumns* columns : {&k0, &k1}) {
        rail_strap(cell, *columns, 1, Row::Nmos);
        rail_strap(cell, *columns, 1, Row::Pmos);
    }
    for (const PlacedColumns* columns : {&c0}) {
        rail_strap(cell, *columns, 0, Row::Nmos);
        rail_strap(cell, *columns, 0, Row::Pmos);
    }
    rail_strap(cell, br, 0, Row::Nmos);
    rail_strap(cell, dr, 0, Row::Nmos);
    rail_strap(cell, bp, 1, Row::Pmos);
    rail_strap(cell, dp, 0, Row::Pmos);

    const Rect a_strap = drain_strap(w0, 0);
    const Rect c_strap = drain_strap(w1, 0);
    const Rect db0_strap = drain_strap(in0, 1);
    const Rect db1_strap = drain_strap(in1, 0);
    const Rect gbb0_strap = drain_strap(k0, 0);
    const Rect gb0_strap = drain_strap(k0, 2);
    const Rect gb1_strap = drain_strap(k1, 0);
    const Rect gbb1_strap = drain_strap(k1, 2);
    const Rect b_strap = drain_strap(bs, 1);
    const Rect d_strap = drain_strap(ds, 0);
    for (const Rect& strap : {a_strap, c_strap, db0_strap, db1_strap, gbb0_strap, gb0_strap, gb1_strap, gbb1_strap,
                              b_strap, d_strap})
        cell.add(Metal1, strap);
    cell.add(Metal1, node_strap(br, 1, bp, 0));
    cell.add(Metal1, node_strap(dr, 1, dp, 1));
    join_rows(cell, w0.n_straps[0], a0.n_straps[0], a0.p_straps[0]);
    join_rows(cell, w1.n_straps[0], c0.n_straps[1], c0.p_straps[1]);

    const Coord label_y = track_y(kLabelTrack);
    cell.label("A", Metal1Text, Point{w0.contacts[0], label_y});
    cell.label("B", Metal1Text, Point{bs.contacts[1], label_y});
    cell.label("C", Metal1Text, Point{w1.contacts[0], label_y});
    cell.label("D", Metal1Text, Point{ds.contacts[0], label_y});
    cell.label("DB0", Metal1Text, Point{in0.contacts[1], label_y});
    cell.label("GB0", Metal1Text, Point{k0.contacts[2], label_y});
    cell.label("GBB0", Metal1Text, Point{k0.contacts[0], label_y});
    cell.label("DB1", Metal1Text, Point{in1.contacts[0], label_y});
    cell.label("GB1", Metal1Text, Point{k1.contacts[0], label_y});
    cell.label("GBB1", Metal1Text, Point{k1.contacts[2], label_y});

    // =======================================================================
    // Copy 0 gates
    // =======================================================================
    // Clock gate of the clocked inverter, dropped over the butted source
    {
        const Coord x = w0.gates[0] + kPadLeft;
        pad_to(cell, w0, 0, Row::Nmos, x, kRunGbb0);
        pad_to(cell, w0, 0, Row::Pmos, x, kRunGb0);
    }

    // DB0 on the data gate
    const Coord db0_x = w0.gates[1] + kPadLeft - kViaShift;
    bar(cell, w0, 1, db0_x);
    via(cell, Point{db0_x, kRunC});
    via(cell, Point{in0.contacts[1], kRunC});
    run(cell, db0_x, in0.contacts[1], kRunC);

    // A's ring gate: B on the NMOS, D on the PMOS straight on its pad
    const Coord a_ring_b = a0.gates[0] + kPadLeft;
    const Coord a_ring_d = a0.gates[0] + kPadRight;
    pad_to(cell, a0, 0, Row::Nmos, a_ring_b, kRunB);
    {
        const Point p = gate_pad(cell, a0, 0, Row::Pmos, a_ring_d);
        via(cell, Point{a_ring_d, kRunD});
        fill(cell, a_ring_d, p.y - kCont / 2 - kMetalEnd - 130, kRunD);
    }

    // A's keeper: GB0 on the NMOS at its pad, GBB0 on the PMOS over HP0
    const Coord a_keeper = a0.gates[1] + kPadLeft - kViaShift;
    {
        const Point n = gate_pad(cell, a0, 1, Row::Nmos, a_keeper);
        via(cell, Point{a_keeper, kRunGbb1});
        fill(cell, a_keeper, kRunGbb1 - kViaMetal1Y / 2 - 2 * kViaMetal2End, n.y + kCont / 2 + kMetalEnd);
        pad_to(cell, a0, 1, Row::Pmos, a_keeper, kRunGb1);
        via(cell, Point{gb0_strap.x0 + kMetalWidth / 2, kRunGbb1});
        run(cell, a_keeper, k0.contacts[2], kRunGbb1);
        via(cell, Point{k0.contacts[0], kRunGb1});
        run(cell, a_keeper, k0.contacts[0], kRunGb1);
    }

    // D0 pin on the input inverter, G0 pin on the clock buffer
    const int d0_track = static_cast<int>(in0.gates[0] / kSite);
    pin_gate(cell, "D0", in0, 0, in0.gates[0] + kPadLeft - kViaShift, d0_track, kInputTrack);
    via(cell, Point{track_x(d0_track), kRunD0});
    fill(cell, track_x(d0_track), kNmosY0 + kWriteN + kPolyToActiv + kPad / 2, kRunD0);

    const Coord k0_gate = k0.gates[1] + kPadLeft - kViaShift;
    pin_gate(cell, "G0", k0, 1, k0_gate, static_cast<int>(k0_gate / kSite), kInputTrack);

    // GB0 on the second buffer stage, joined to GB0 across the G0 pin
    {
        const Coord x = k0.gates[0] + kPadRight + kViaShift;
        bar(cell, k0, 0, x);
        via(cell, Point{x, kRunC});
        via(cell, Point{k0.contacts[2], kRunC});
        run(cell, x, k0.contacts[2], kRunC);
    }

    // GBB0 and GB0 from the buffer straps
    via(cell, Point{k0.contacts[0], kRunGbb0});
    via(cell, Point{k0.contacts[2], kRunGb0});
    fill(cell, k0.contacts[2], kRunGbb1, kRunC);

    // =======================================================================
    // Node B
    // =======================================================================
    // Stack gates: D0 bar, D1 bar with its drop to kRunD1, clock gates
    const Coord bs0 = bs.gates[0] + kPadLeft;
    const Coord bs1 = bs.gates[1] + kPadLeft;
    const Coord bs2 = bs.gates[2] + kPadLeft;
    const Coord bs3 = bs.gates[3] + kPadLeft - kViaShift;
    bar(cell, bs, 0, bs0);
    via(cell, Point{bs0, kRunD0});
    {
        const Point p = bar(cell, bs, 1, bs1);
        drop(cell, bs1, p.y, kRunD1);
        via(cell, Point{bs1, kRunD1});
    }
    pad_to(cell, bs, 2, Row::Nmos, bs2, kRunGbb0);
    pad_to(cell, bs, 2, Row::Pmos, bs2, kRunGb0);
    pad_to(cell, bs, 3, Row::Nmos, bs3, kRunGbb1);
    pad_to(cell, bs, 3, Row::Pmos, bs3, kRunGb1);
    via(cell, Point{bs.contacts[1], kRunB});

    // Ring: the C gate's pad across B
    const Coord b_bridge = b_x + kBridgeContact;
    {
        const Point pad = bridge_pad(cell, br, 0, 0, b_bridge);
        drop(cell, b_bridge, pad.y, kRunC);
        via(cell, Point{b_bridge, kRunC});
    }
    via(cell, Point{b_x, kRunB});

    // A on the ring PMOS, its Via1 beside the pad so it keeps M1_b from B
    {
        const Coord x = bp.gates[0] + kPadRight;
        const Point p = gate_pad(cell, bp, 0, Row::Pmos, x);
        cell.add(Metal1, Rect{x - kMetalWidth / 2, kRunA - kViaMetal1Y / 2, b_bridge + kViaMetal1X / 2,
                              p.y + kCont / 2 + kMetalEnd});
        via(cell, Point{b_bridge, kRunA});
    }

    // =======================================================================
    // Outputs
    // =======================================================================
    {
        const Coord x = o0.gates[0] + kPadLeft - kViaShift;
        bar(cell, o0, 0, x);
        via(cell, Point{x, kRunB});
        const Rect strap = drain_strap(o0, 1);
        pin_bar(cell, "Q0", q0_track, strap.y0, strap.y1, kQTrack);
    }
    {
        // D's Via1 at kRunD sits past the rail column, where it keeps M1_b
        // from the PMOS rail strap.
        const Coord x = o1.gates[0] + kPadRight + kViaShift;
        bar(cell, o1, 0, x);
        const Coord via_x = o1.contacts[1] + kMetalWidth / 2 + kMetalSpace + kViaMetal1X / 2;
        const Point p{x, kPmosY0 - kPolyToActiv - kPad / 2};
        jog(cell, x, via_x, p.y);
        via(cell, Point{via_x, kRunD});
        const Rect strap = drain_strap(o1, 0);
        pin_bar(cell, "Q1", q1_track, strap.y0, strap.y1, kQTrack);
    }

    // =======================================================================
    // Node D
    // =======================================================================
    const Coord ds3 = ds.gates[0] + kPadRight + kViaShift;
    const Coord ds2 = ds.gates[1] + kPadRight;
    const Coord ds1 = ds.gates[2] + kPadRight;
    const Coord ds0 = ds.gates[3] + kPadRight;
    pad_to(cell, ds, 0, Row::Nmos, ds3, kRunGbb1);
    pad_to(cell, ds, 0, Row::Pmos, ds3, kRunGb1);
    pad_to(cell, ds, 1, Row::Nmos, ds2, kRunGbb0);
    pad_to(cell, ds, 1, Row::Pmos, ds2, kRunGb0);
    // D1 leaves for its input inverter through the middle, where A has ended
    {
        const Point p = bar(cell, ds, 2, ds1);
        drop(cell, ds1, p.y, kRunD1);
        via(cell, Point{ds1, kRunD1});
        via(cell, Point{ds1, kRunA});
    }
    bar(cell, ds, 3, ds0);
    via(cell, Point{ds0, kRunD0});
    via(cell, Point{ds.contacts[0], kRunD});

    // Ring: the A gate's pad across D
    const Coord d_bridge = d_x + kBridgeContact;
    {
        const Point pad = bridge_pad(cell, dr, 0, 0, d_bridge);
        drop(cell, d_bridge, pad.y, kRunA);
        via(cell, Point{d_bridge, kRunA});
    }
    via(cell, Point{d_x, kRunD});

    // C on the ring PMOS, dropped to its run left of D's strap
    {
        const Coord x = d_x - kBridgeContact;
        const Point p = gate_pad(cell, dp, 0, Row::Pmos, x);
        drop(cell, x, kRunC, p.y + kCont / 2 + kMetalEnd);
        via(cell, Point{x, kRunC});
    }

    // =======================================================================
    // Copy 1 gates
    // =======================================================================
    {
        const Coord x = w1.gates[1] + kPadRight;
        pad_to(cell, w1, 1, Row::Nmos, x, kRunGbb1);
        pad_to(cell, w1, 1, Row::Pmos, x, kRunGb1);
    }

    const Coord db1_x = w1.gates[0] + kPadRight + kViaShift;
    bar(cell, w1, 0, db1_x);
    via(cell, Point{db1_x, kRunD0});
    via(cell, Point{in1.contacts[0], kRunD0});
    run(cell, in1.contacts[0], db1_x, kRunD0);

    // C's ring gate: D on the NMOS left of the gate, B on the PMOS right of it
    const Coord c_ring_d = c0.gates[1] + kPadLeft;
    const Coord c_ring_b = c0.gates[1] + kPadLeft + kBridgeContact;
    {
        const Point n = gate_pad(cell, c0, 1, Row::Nmos, c_ring_d);
        drop(cell, c_ring_d, n.y, kRunD);
        via(cell, Point{c_ring_d, kRunD});
        pad_to(cell, c0, 1, Row::Pmos, c_ring_b, kRunB);
    }

    // C's keeper: GB1 on the NMOS over HN1, GBB1 on the PMOS over HP1
    const Coord c_keeper = c0.gates[0] + kPadRight + kViaShift;
    pad_to(cell, c0, 0, Row::Nmos, c_keeper, kRunGbb0);
    pad_to(cell, c0, 0, Row::Pmos, c_keeper, kRunGb0);
    via(cell, Point{k1.contacts[0], kRunGbb0});
    run(cell, k1.contacts[0], c_keeper, kRunGbb0);
    via(cell, Point{k1.contacts[2], kRunGb0});
    run(cell, k1.contacts[2], c_keeper, kRunGb0);

    // G1 pin on the clock buffer, GB1 from its strap to the second stage
    const Coord k1_gate = k1.gates[0] + kPadRight + kViaShift;
    pin_gate(cell, "G1", k1, 0, k1_gate, static_cast<int>((k1_gate + kSite - 1) / kSite), kInputTrack + 2);
    {
        const Coord x = k1.gates[1] + kPadLeft - kViaShift;
        bar(cell, k1, 1, x);
        via(cell, Point{x, kRunD0});
        via(cell, Point{k1.contacts[0], kRunD0});
        run(cell, k1.contacts[0], x, kRunD0);
    }
    via(cell, Point{k1.contacts[2], kRunGbb1});
    via(cell, Point{k1.contacts[0], kRunGb1});

    // D1 pin on the input inverter
    const Coord d1_gate = in1.gates[0] + kPadRight + kViaShift;
    const int d1_track = static_cast<int>((in1.contacts[1] + kSite - 1) / kSite);
    pin_gate(cell, "D1", in1, 0, d1_gate, d1_track, kInputTrack);
    via(cell, Point{track_x(d1_track), kRunA});
    fill(cell, track_x(d1_track), kRunA, kPmosY0 - kPolyToActiv - kPad / 2);
    run(cell, ds1, track_x(d1_track), kRunA);

    // =======================================================================
    // Long runs
    // =======================================================================
    run(cell, w0.gates[0] + kPadLeft, ds2, kRunGbb0);                        // GBB0
    run(cell, bs3, w1.gates[1] + kPadRight, kRunGbb1);                       // GBB1
    run(cell, b_bridge, w1.contacts[0], kRunC);                              // C
    via(cell, Point{w1.contacts[0], kRunC});
    run(cell, track_x(d0_track), ds0, kRunD0);                               // D0
    run(cell, bs1, ds1, kRunD1);                                             // D1
    run(cell, a_ring_b, c_ring_b, kRunB);                                    // B
    run(cell, w0.contacts[0], d_bridge, kRunA);                              // A
    via(cell, Point{w0.contacts[0], kRunA});
    run(cell, a_ring_d, c_ring_d, kRunD);                                    // D
    run(cell, w0.gates[0] + kPadLeft, ds2, kRunGb0);                         // GB0
    run(cell, bs3, w1.gates[1] + kPadRight, kRunGb1);                        // GB1
    return cell;
}

const Registration registration("jt_dicelatch_1", Generator{build, MacroClass::Core});

}  // namespace
}  // namespace jotile
