// ============================================================================
// jt_dicedff_1.cpp  2x-redundant DICE register, rising edge
// ============================================================================
#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "registry.hpp"
#include "template.hpp"

namespace jotile {
namespace {

using namespace jotile::layers;
using namespace jotile::tmpl;

// Sixteen nets cross the cell, more than one Metal2 layer holds, so every
// net owns one track on Metal2 or Metal3. Terminals never land on a run.
// Each drops in Metal1 to one of four landing rows, where Via1 (and Via2 for
// a Metal3 net) sits on a short pad, and a jog on the run's own layer climbs
// one step to the run. No run lies on a landing row, so a Metal3 net lands
// wherever its terminal is, whatever Metal2 passes above or below.
//
// The rows split the nets by reach. Clock and node nets of the middle rows
// are reached from every gate pad. The band rows over the NMOS and PMOS
// rows take nets whose gates sit beside uncontacted diffusion or beside an
// empty row, so their drops pass no contact.

constexpr Coord kStep     = 410;     // run pitch, Mn_a + Mn_b
constexpr Coord kLandN    = 615;     // NMOS band
constexpr Coord kLandLow  = 1845;    // middle
constexpr Coord kLandHigh = 3075;    // middle, on the PMOS pads
constexpr Coord kLandP    = 4305;    // PMOS band

struct Track {
    Coord landing;
    Coord run;
    bool metal3;
};

const std::map<std::string, Track>& tracks() {
    static const std::map<std::string, Track> table = {
        {"D0",    {kLandN,    kLandN - kStep,    false}},
        {"DB0",   {kLandN,    kLandN - kStep,    true}},
        {"MA",    {kLandN,    kLandN + kStep,    false}},
        {"SA",    {kLandN,    kLandN + kStep,    true}},
        {"CKB0",  {kLandLow,  kLandLow - kStep,  false}},
        {"MB",    {kLandLow,  kLandLow - kStep,  true}},
        {"CKB1",  {kLandLow,  kLandLow + kStep,  false}},
        {"SB",    {kLandLow,  kLandLow + kStep,  true}},
        {"CKBB0", {kLandHigh, kLandHigh - kStep, true}},
        {"MD",    {kLandHigh, kLandHigh - kStep, false}},
        {"CKBB1", {kLandHigh, kLandHigh + kStep, false}},
        {"SD",    {kLandHigh, kLandHigh + kStep, true}},
        {"MC",    {kLandP,    kLandP - kStep,    false}},
        {"SC",    {kLandP,    kLandP - kStep,    true}},
        {"D1",    {kLandP,    kLandP + kStep,    false}},
        {"DB1",   {kLandP,    kLandP + kStep,    true}},
    };
    return table;
}

// Widths as the schematic
constexpr Coord kRingN   = 420;
constexpr Coord kRingP   = 420;
constexpr Coord kWriteN  = 740;
constexpr Coord kWriteP  = 1000;
constexpr Coord kClockN  = 740;
constexpr Coord kClockP  = 1120;
constexpr Coord kStackN  = 740;
constexpr Coord kStackP  = 1380;
constexpr Coord kInN     = 740;
constexpr Coord kInP     = 1000;
constexpr Coord kOutN    = 740;
constexpr Coord kOutP    = 1120;

// Series diffusions. Each holds the pads beside it with Gat_b between them,
// and keeps landings of two nets on one row 0.5 um apart (two Metal2 pads
// with Mn_b between).
constexpr Coord kWriteSeries  = 550;
constexpr Coord kKeeperSeries = 575;
constexpr Coord kDataSeries   = 545;     // between the two data gates of a stack
constexpr Coord kMasterMiddle = 400;
constexpr Coord kMasterLast   = 530;
constexpr Coord kSlaveMiddle  = 715;
constexpr Coord kSlaveLast    = 900;
constexpr Coord kClockMiddle  = 570;

// Pad contacts from a gate's left edge
constexpr Coord kPadLeft   = -20;                  // pad reaches 170 past the left edge
constexpr Coord kPadRight  = kGateLength + 20;     // pad reaches 170 past the right edge
constexpr Coord kViaShift  = 25;                   // a Via1 pad then keeps M1_b from the strap beside
constexpr Coord kRailSide  = -220;                 // over the rail column left of a gate
constexpr Coord kRailSideR = kGateLength + 220;    // over the rail column right of a gate

// A drop that crosses the other row's landing keeps this from the pad beside
// it, Metal1 drop, M1_b and a Via1 pad.
constexpr Coord kCrossing = 365;

// Landings of one net on a row within this distance share their pad.
constexpr Coord kMergeReach = 1000;

constexpr Coord kBlockGap   = 300;
constexpr int   kLabelTrack = 5;      // node and buffer labels at y = 2.10 um
constexpr int   kQTrack     = 10;     // Q landings at y = 4.20 um
constexpr int   kPinTrack   = 5;      // D landings at y = 2.10 um
// CK landings between the Metal2 runs that pass each pin, so a router's Via1
// pad keeps Mn_b. CK0 sits under the CKBB0 run, which is on Metal3 for this.
constexpr int   kClockTrack[2] = {6, 7};   // y = 2.52 um and 2.94 um
constexpr Coord kMiddleJog  = 2300;   // between the middle strips

// ---------------------------------------------------------------------------
// Wiring
// ---------------------------------------------------------------------------
void drop(Cell& cell, Coord x, Coord y0, Coord y1) {
    if (y0 == y1) return;
    cell.add(Metal1, Rect{x - kMetalWidth / 2, std::min(y0, y1), x + kMetalWidth / 2, std::max(y0, y1)});
}

// Pad pair of one gate joined through the middle
Point bar(Cell& cell, const PlacedColumns& columns, int gate, Coord x) {
    const Point n = gate_pad(cell, columns, gate, Row::Nmos, x);
    const Point p = gate_pad(cell, columns, gate, Row::Pmos, x);
    drop(cell, x, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd);
    return n;
}

// Metal1 length of a landing at its own pad, M1_d at the Via1 pad's width
constexpr Coord kShortLanding = 430;

class Router {
public:
    // Metal1 from `from_y` to the net's landing row at x, with the vias
    void land(Cell& cell, const std::string& net, Coord x, Coord from_y, bool from_pad = false) {
        const Track& track = tracks().at(net);
        const Coord y = track.landing;
        drop(cell, x, from_y, y);
        cell.add(Via1, centred_box(x, y, kVia, kVia));
        cell.add(Metal1, centred_box(x, y, kViaMetal1X, kViaMetal1Y));

        // A landing on its own gate pad is widened to M1_d towards the middle
        if (from_pad && std::abs(from_y - y) < kViaMetal1Y) {
            const Coord reach = kShortLanding - kViaMetal1Y / 2;
            const Coord toward = y > kLandLow ? y - reach : y + reach;
            cell.add(Metal1, Rect{x - kViaMetal1X / 2, std::min(y, toward), x + kViaMetal1X / 2, std::max(y, toward)});
        }
        if (track.metal3) cell.add(Via2, centred_box(x, y, kVia, kVia));
        landings_[net].push_back(x);
    }

    void finish(Cell& cell) {
        // Metal2 pads of the Metal2 nets, by row, before the Metal3 nets' pads
        std::map<Coord, std::vector<std::pair<Coord, Coord>>> taken;
        for (const auto& [net, xs] : landings_) {
            const Track& track = tracks().at(net);
            if (!track.metal3)
                for (Coord x : xs) taken[track.landing].push_back({x - kPadHalf, x + kPadHalf});
        }

        // Run, jogs and pads on the run's layer
        for (auto& [net, xs] : landings_) {
            const Track& track = tracks().at(net);
            std::sort(xs.begin(), xs.end());
            if (xs.size() < 2) throw std::logic_error("net " + net + " has one landing");
            const Layer& layer = track.metal3 ? Metal3 : Metal2;
            const Coord low = std::min(track.landing, track.run), high = std::max(track.landing, track.run);
            cell.add(layer, Rect{xs.front() - kMetal2Width / 2, track.run - kMetal2Width / 2,
                                 xs.back() + kMetal2Width / 2, track.run + kMetal2Width / 2});
            for (Coord x : xs) {
                cell.add(layer, Rect{x - kMetal2Width / 2, low - kMetal2Width / 2, x + kMetal2Width / 2,
                                     high + kMetal2Width / 2});
                cell.add(layer, centred_box(x, track.landing, 2 * kPadHalf, kMetal2Width));
            }
            if (track.metal3) metal3_pads(cell, net, xs, track.landing, taken[track.landing]);
        }
    }

private:
    static constexpr Coord kPadHalf = kVia / 2 + kViaMetal2End;      // 145, endcaps along x
    static constexpr Coord kPadLength = 720;                         // Mn_d at 0.2 um height

    // A Metal3 net's Metal2 is its landing pad alone, so the pad is
    // stretched to Mn_d along the row, towards the side with room.
    // Neighbouring landings of the net share one pad.
    void metal3_pads(Cell& cell, const std::string& net, const std::vector<Coord>& xs, Coord y,
                     std::vector<std::pair<Coord, Coord>>& taken) {
        // Landings of the other Metal3 nets on this row keep their vias' room
        std::vector<std::pair<Coord, Coord>> blocked = taken;
        for (const auto& [other, others] : landings_) {
            if (other == net || !tracks().at(other).metal3 || tracks().at(other).landing != y) continue;
            for (Coord x : others) blocked.push_back({x - kPadHalf, x + kPadHalf});
        }

        size_t i = 0;
        while (i < xs.size()) {
            size_t j = i;
            while (j + 1 < xs.size() && xs[j + 1] - xs[j] <= kMergeReach && open(blocked, xs[j], xs[j + 1])) ++j;
            Coord x0 = xs[i] - kPadHalf;
            Coord x1 = xs[j] + kPadHalf;
            if (x1 - x0 < kPadLength) {
                Coord left = -1000000, right = 1000000;
                for (const auto& [a, b] : blocked) {
                    if (b <= x0) left = std::max(left, b + kMetal2Space);
                    if (a >= x1) right = std::min(right, a - kMetal2Space);
                }
                if (right - left < kPadLength)
                    throw std::runtime_error("no room on its landing row for a Metal2 pad of " + net);
                const Coord centre = (x0 + x1) / 2;
                x0 = std::max(left, std::min(centre - kPadLength / 2, right - kPadLength));
                x0 = std::min(x0, xs[i] - kPadHalf);
                x1 = std::max(x0 + kPadLength, xs[j] + kPadHalf);
            }
            cell.add(Metal2, Rect{x0, y - kMetal2Width / 2, x1, y + kMetal2Width / 2});
            taken.push_back({x0, x1});
            blocked.push_back({x0, x1});
            i = j + 1;
        }
    }

    static bool open(const std::vector<std::pair<Coord, Coord>>& taken, Coord x0, Coord x1) {
        for (const auto& [a, b] : taken)
            if (b + kMetal2Space > x0 && a - kMetal2Space < x1) return false;
        return true;
    }

    std::map<std::string, std::vector<Coord>> landings_;
};

// ---------------------------------------------------------------------------
// Blocks
// ---------------------------------------------------------------------------
enum class Kind { Written, Stack, Input, Clock };

struct Block {
    std::string name;
    Kind kind;
    int copy;
    bool master;
};

// Nets of one node's gates
struct WrittenNets {
    std::string node, clock_n, clock_p, data, ring_n, ring_p, keeper_n, keeper_p;
};

WrittenNets written_nets(const Block& block) {
    const std::string c = std::to_string(block.copy);
    const std::string ckb = "CKB" + c, ckbb = "CKBB" + c;
    if (block.master) {
        if (block.copy == 0) return {"MA", ckb, ckbb, "DB0", "MB", "MD", ckbb, ckb};
        return {"MC", ckb, ckbb, "DB1", "MD", "MB", ckbb, ckb};
    }
    if (block.copy == 0) return {"SA", ckbb, ckb, "MB", "SB", "SD", ckb, ckbb};
    return {"SC", ckbb, ckb, "MD", "SD", "SB", ckb, ckbb};
}

bool middle_low(const std::string& net) { return tracks().at(net).landing == kLandLow; }

struct Builder {
    Cell& cell;
    Router& router;

    Coord pad_y(const PlacedColumns& columns, Row row) const {
        return row == Row::Nmos ? columns.n_top + kPolyToActiv + kPad / 2 : columns.p_bottom - kPolyToActiv - kPad / 2;
    }

    // Gate pad in one row landed on its net
    void pad_land(const PlacedColumns& columns, int gate, Row row, Coord x, const std::string& net) {
        const Point at = gate_pad(cell, columns, gate, row, x);
        router.land(cell, net, x, at.y, true);
    }

    // Bar gate landed from the pad nearer its row
    void bar_land(const PlacedColumns& columns, int gate, Coord x, const std::string& net) {
        const Point n = bar(cell, columns, gate, x);
        const Coord y = tracks().at(net).landing;
        router.land(cell, net, x, y >= kLandHigh ? pad_y(columns, Row::Pmos) : n.y, true);
    }

    void rails(const PlacedColumns& columns, int contact) {
        rail_strap(cell, columns, contact, Row::Nmos);
        rail_strap(cell, columns, contact, Row::Pmos);
    }

    // =======================================================================
    // Written node: clocked inverter, then ring device and keeper
    // =======================================================================
    Coord written(const Block& block, Coord x0) {
        const WrittenNets nets = written_nets(block);
        // w: rail, clock gate, series, data gate, node
        const PlacedColumns w = device_columns(cell, {"CGVGC", x0, kWriteN, kWriteP, {kWriteSeries}});
        // a: node, ring gate, series, keeper gate, rail
        const PlacedColumns a = device_columns(cell, {"CGVGC", w.x1 + kActivSpace, kRingN, kRingP, {kKeeperSeries}});
        rails(w, 0);
        rails(a, 1);

        // Node strap through the middle, ring contacts joined along both rows
        const Rect node = drain_strap(w, 1);
        cell.add(Metal1, node);
        const Rect& ring_n = a.n_straps[0];
        const Rect& ring_p = a.p_straps[0];
        cell.add(Metal1, Rect{node.x0, ring_n.y0, ring_n.x1, ring_n.y1});
        cell.add(Metal1, Rect{node.x0, ring_p.y1 - kMetalWidth, ring_p.x1, ring_p.y1});
        cell.label(nets.node, Metal1Text, Point{w.contacts[1], track_y(kLabelTrack)});
        if (tracks().at(nets.node).landing == kLandN) {
            router.land(cell, nets.node, a.contacts[0], ring_n.y0);
        } else {
            router.land(cell, nets.node, a.contacts[0], ring_p.y1);
        }

        // Clock gate. The net on the data's landing row goes over the rail
        // column, the other over the series diffusion beside the data pad.
        const Coord clock = w.gates[0];
        const Coord data_row = tracks().at(nets.data).landing;
        const bool n_rail = tracks().at(nets.clock_n).landing == data_row ||
                            (tracks().at(nets.clock_p).landing != data_row && middle_low(nets.clock_n));
        pad_land(w, 0, Row::Nmos, clock + (n_rail ? kRailSide : kPadRight), nets.clock_n);
        pad_land(w, 0, Row::Pmos, clock + (n_rail ? kPadRight : kRailSide), nets.clock_p);

        // Data gate
        bar_land(w, 1, w.gates[1] + kPadLeft - kViaShift, nets.data);

        // Ring gate. When the NMOS net lands on the high row its drop would
        // cross the PMOS one, which then moves over the node column.
        const Coord ring = a.gates[0];
        if (middle_low(nets.ring_n)) {
            pad_land(a, 0, Row::Nmos, ring + kPadRight, nets.ring_n);
            pad_land(a, 0, Row::Pmos, ring + kPadRight, nets.ring_p);
        } else {
            pad_land(a, 0, Row::Nmos, ring + kPadRight, nets.ring_n);
            pad_land(a, 0, Row::Pmos, ring + kPadRight - kCrossing, nets.ring_p);
        }

        // Keeper: the high-row net over the series diffusion
        const Coord keeper = a.gates[1];
        const bool keeper_n_high = !middle_low(nets.keeper_n);
        pad_land(a, 1, Row::Nmos, keeper + (keeper_n_high ? kPadLeft : kRailSideR), nets.keeper_n);
        pad_land(a, 1, Row::Pmos, keeper + (keeper_n_high ? kRailSideR : kPadLeft), nets.keeper_p);
        return a.x1;
    }

    // =======================================================================
    // Stacked node: write stacks, ring devices in single rows, output
    // =======================================================================
    Coord stack(const Block& block, Coord x0) {
        const bool master = block.master;
        const std::string node = master ? (block.copy == 0 ? "MB" : "MD") : (block.copy == 0 ? "SB" : "SD");
        const std::string first = master ? "D0" : "MA";
        const std::string second = master ? "D1" : "MC";
        const std::string ckb0 = master ? "CKB0" : "CKBB0", ckbb0 = master ? "CKBB0" : "CKB0";
        const std::string ckb1 = master ? "CKB1" : "CKBB1", ckbb1 = master ? "CKBB1" : "CKB1";
        // Ring gates: NMOS C for B, A for D; PMOS A for B, C for D
        const bool straight = block.copy == 0;
        const std::string ring_n = master ? (straight ? "MC" : "MA") : (straight ? "SC" : "SA");
        const std::string ring_p = master ? (straight ? "MA" : "MC") : (straight ? "SA" : "SC");

        // Stack: rail, two data gates, two clock gates, node
        const Coord middle = master ? kMasterMiddle : kSlaveMiddle;
        const Coord last = master ? kMasterLast : kSlaveLast;
        const PlacedColumns s = device_columns(cell, {"CGVGVGVGC", x0, kStackN, kStackP, {kDataSeries, middle, last}});
        rails(s, 0);
        const Rect strap = drain_strap(s, 1);
        cell.add(Metal1, strap);
        cell.label(node, Metal1Text, Point{s.contacts[1], track_y(kLabelTrack)});
        router.land(cell, node, s.contacts[1], track_y(kLabelTrack));

        bar_land(s, 0, s.gates[0] + kPadRight + kViaShift, first);
        bar_land(s, 1, s.gates[1] + kPadLeft, second);

        // Clock gates. In the master the NMOS nets land low and the PMOS nets
        // on their pads, so both pads share one place. In the slave they
        // cross and the high-row pad moves left.
        const Coord g2 = s.gates[2], g3 = s.gates[3];
        const Coord clear = kPadLeft - 160;      // a landing beside the node strap keeps 0.5 um
        if (master) {
            pad_land(s, 2, Row::Nmos, g2 + kPadLeft, ckb0);
            pad_land(s, 2, Row::Pmos, g2 + kPadLeft, ckbb0);
            pad_land(s, 3, Row::Nmos, g3 + clear, ckb1);
            pad_land(s, 3, Row::Pmos, g3 + clear, ckbb1);
        } else {
            pad_land(s, 2, Row::Pmos, g2 + kPadLeft, ckbb0);
            pad_land(s, 2, Row::Nmos, g2 + kPadLeft - kCrossing, ckb0);
            const bool node_low = middle_low(node);
            const Coord low = g3 + (node_low ? clear : clear - kCrossing);
            const Coord high = g3 + (node_low ? clear - kCrossing : clear);
            pad_land(s, 3, Row::Pmos, low, ckbb1);
            pad_land(s, 3, Row::Nmos, high, ckb1);
        }

        // Ring NMOS (rail, gate, node) and PMOS (node, gate, rail) above
        // and to the right, so each gate has an empty row beside it
        const PlacedColumns rn = device_columns(cell, {"CGC", s.x1 + kActivSpace, kRingN, 0, {}, Rows::Nmos});
        const Coord node_x = rn.contacts[1];
        const PlacedColumns rp = device_columns(cell, {"CGC", node_x - kContInActiv - kCont / 2, 0, kRingP, {},
                                                       Rows::Pmos});
        rail_strap(cell, rn, 0, Row::Nmos);
        rail_strap(cell, rp, 1, Row::Pmos);
        const Rect ring_node{rn.n_straps[1].x0, rn.n_straps[1].y0, rn.n_straps[1].x1, rp.p_straps[0].y1};
        cell.add(Metal1, ring_node);
        router.land(cell, node, node_x, track_y(kLabelTrack));

        const Coord gn = rn.gates[0], gp = rp.gates[0];
        const Coord above_n = gn + kPadLeft - kViaShift;        // PMOS row empty above
        const Coord below_p = gp + kPadRight + kViaShift;       // NMOS row empty below
        if (straight) {
            pad_land(rn, 0, Row::Nmos, above_n, ring_n);
            pad_land(rp, 0, Row::Pmos, below_p, ring_p);
        } else {
            // Each pad runs across the node column to the other gate's empty row
            const Point n = gate_pad(cell, rn, 0, Row::Nmos, below_p);
            router.land(cell, ring_n, below_p, n.y, true);
            const Point p = gate_pad(cell, rp, 0, Row::Pmos, above_n);
            router.land(cell, ring_p, above_n, p.y, true);
        }
        Coord x1 = rp.x1;

        // Output inverter, drain on a Metal2 track
        if (!master) {
            const std::string pin = block.copy == 0 ? "Q0" : "Q1";
            const Coord drain = kEndDiffusion + kGateLength + kContToGate + kCont / 2;
            const int q_track = static_cast<int>((x1 + kBlockGap + drain + kSite - 1) / kSite);
            const PlacedColumns o = device_columns(cell, {"CGC", track_x(q_track) - drain, kOutN, kOutP});
            rails(o, 0);
            const Rect q = drain_strap(o, 1);
            pin_bar(cell, pin, q_track, q.y0, q.y1, kQTrack);
            const Coord x = o.gates[0] + kPadLeft - kViaShift;
            bar(cell, o, 0, x);
            if (middle_low(node)) {
                router.land(cell, node, x, kLandLow);
            } else {
                // The high row would meet the PMOS contacts here, so the
                // gate joins the ring node strap through the middle
                cell.add(Metal1, Rect{node_x, kMiddleJog - kMetalWidth / 2, x, kMiddleJog + kMetalWidth / 2});
            }
            x1 = o.x1;
        }
        return x1;
    }

    // =======================================================================
    // Input inverter at a cell end, source butted to the ring side
    // =======================================================================
    Coord input(const Block& block, Coord x0, bool right) {
        const std::string d = "D" + std::to_string(block.copy);
        const std::string db = "DB" + std::to_string(block.copy);
        const Coord reach = 700;      // gate from the cell edge, room for the pin and its landing
        PlacedColumns in;
        int pin_track;
        if (!right) {
            in = device_columns(cell, {"BGC", reach, kInN, kInP});
            pin_track = 1;
        } else {
            const Coord width = cell.width();
            in = device_columns(cell, {"CGB", width - reach - kGateLength - kEndDiffusion, kInN, kInP});
            pin_track = static_cast<int>(width / kSite) - 1;
        }
        (void)x0;
        const Rect strap = drain_strap(in, 0);
        cell.add(Metal1, strap);
        cell.label(db, Metal1Text, Point{in.contacts[0], track_y(kLabelTrack)});
        router.land(cell, db, in.contacts[0], track_y(kLabelTrack));

        const Coord x = track_x(pin_track);
        const Point n = gate_pad(cell, in, 0, Row::Nmos, x);
        const Point p = gate_pad(cell, in, 0, Row::Pmos, x);
        pin_bar(cell, d, pin_track, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd, kPinTrack);
        router.land(cell, d, x, right ? p.y : n.y);
        return right ? in.x0 : in.x1;
    }

    // =======================================================================
    // Clock buffer pair: second stage, rail, first stage
    // =======================================================================
    Coord clock(const Block& block, Coord x0) {
        const std::string c = std::to_string(block.copy);
        const std::string ckb = "CKB" + c, ckbb = "CKBB" + c;
        // The CK pin sits on a Metal2 track between the stages' straps
        const Coord to_pin = kEndDiffusion + kGateLength + kClockMiddle + kPadLeft - kViaShift;
        const Coord start = ((x0 + to_pin + kSite - 1) / kSite) * kSite - to_pin;
        const PlacedColumns k = device_columns(cell, {"CGWGC", start, kClockN, kClockP, {kClockMiddle}});
        rails(k, 1);
        cell.add(Metal1, drain_strap(k, 0));
        cell.add(Metal1, drain_strap(k, 2));
        cell.label(ckbb, Metal1Text, Point{k.contacts[0], track_y(kLabelTrack)});
        cell.label(ckb, Metal1Text, Point{k.contacts[2], track_y(kLabelTrack)});
        router.land(cell, ckbb, k.contacts[0], track_y(kLabelTrack));
        router.land(cell, ckb, k.contacts[2], track_y(kLabelTrack));

        bar_land(k, 0, k.gates[0] + kPadRight + kViaShift, ckb);

        const int pin_track = static_cast<int>((start + to_pin) / kSite);
        const Coord x = track_x(pin_track);
        const Point n = gate_pad(cell, k, 1, Row::Nmos, x);
        const Point p = gate_pad(cell, k, 1, Row::Pmos, x);
        pin_bar(cell, "CK" + c, pin_track, n.y - kCont / 2 - kMetalEnd, p.y + kCont / 2 + kMetalEnd, kClockTrack[block.copy]);
        return k.x1;
    }
};

// ---------------------------------------------------------------------------
// Placement
// ---------------------------------------------------------------------------
// Blocks from left to right. The input inverters stay at the cell ends,
// where their sources butt the ring sides.
const std::vector<Block>& order() {
    static const std::vector<Block> list = {
        {"I0", Kind::Input,   0, true},
        {"K0", Kind::Clock,   0, true},
        {"MA", Kind::Written, 0, true},
        {"SC", Kind::Written, 1, false},
        {"MB", Kind::Stack,   0, true},
        {"SD", Kind::Stack,   1, false},
        {"MC", Kind::Written, 1, true},
        {"SA", Kind::Written, 0, false},
        {"MD", Kind::Stack,   1, true},
        {"SB", Kind::Stack,   0, false},
        {"K1", Kind::Clock,   1, true},
        {"I1", Kind::Input,   1, true},
    };
    return list;
}

Coord place(Cell& cell, Router& router, Coord x0, bool commit) {
    Builder builder{cell, router};
    Coord x = x0;
    const auto& blocks = order();
    for (size_t i = 0; i < blocks.size(); ++i) {
        const Block& block = blocks[i];
        const bool last = i + 1 == blocks.size();
        switch (block.kind) {
            case Kind::Input:
                if (last) {
                    if (commit) builder.input(block, x, true);
                } else {
                    x = builder.input(block, x, false) + kBlockGap;
                }
                break;
            case Kind::Clock:   x = builder.clock(block, x) + kBlockGap; break;
            case Kind::Written: x = builder.written(block, x) + kBlockGap; break;
            case Kind::Stack:   x = builder.stack(block, x) + kBlockGap; break;
        }
    }
    return x;
}

Cell build() {
    const auto& blocks = order();
    if (blocks.front().kind != Kind::Input || blocks.back().kind != Kind::Input)
        throw std::logic_error("jt_dicedff_1: input inverters must end the block list");

    // Width from a trial placement, then the cell drawn at that width
    Cell trial("jt_dicedff_1", 1000 * kSite, kHeight);
    Router trial_router;
    const Coord end = place(trial, trial_router, 0, false);
    const Coord input_width = 700 + kGateLength + kEndDiffusion;
    const int sites = static_cast<int>((end + input_width + kSite - 1) / kSite);

    Cell cell = frame("jt_dicedff_1", sites);
    cell.add(pSD, Rect{kPsdEdge, kPsdY0, cell.width() - kPsdEdge, kPsdY1});
    Router router;
    place(cell, router, 0, true);
    router.finish(cell);
    return cell;
}

const Registration registration("jt_dicedff_1", Generator{build, MacroClass::Core});

}  // namespace
}  // namespace jotile
