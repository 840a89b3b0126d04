// ============================================================================
// jt_inv_1.cpp  inverter, X1 drive
// ============================================================================
#include "registry.hpp"
#include "template.hpp"

namespace jotile {
namespace {

using namespace jotile::layers;
using namespace jotile::tmpl;

// ---------------------------------------------------------------------------
// Columns
// ---------------------------------------------------------------------------
// Source contacts, gate and drain contacts, from the left ring side.
constexpr Coord kActivX0  = 600;
constexpr Coord kSourceX  = kActivX0 + kContInActiv + kCont / 2;            // 750
constexpr Coord kGateX0   = kSourceX + kCont / 2 + kContToGate;             // 940
constexpr Coord kGateX1   = kGateX0 + kGateLength;                          // 1070
constexpr Coord kDrainX   = kGateX1 + kContToGate + kCont / 2;              // 1260
constexpr Coord kActivX1  = kDrainX + kCont / 2 + kContInActiv;             // 1410

// Widths as sg13g2_inv_1
constexpr Coord kWn       = 740;
constexpr Coord kWp       = 1120;
constexpr Coord kNmosY1   = kNmosY0 + kWn;                                  // 1220
constexpr Coord kPmosY1   = kPmosY0 + kWp;                                  // 4300
static_assert(kNmosY1 <= kNmosY1Max && kPmosY1 <= kPmosY1Max, "device too wide for the template");
static_assert(kActivX0 >= kDeviceEdge, "device Activ too close to the ring");

Cell build() {
    Cell cell = frame("jt_inv_1", 4);
    static_assert(4 * kSite - kActivX1 >= kDeviceEdge, "device Activ too close to the ring");

    // Diffusion
    cell.add(Activ, Rect{kActivX0, kNmosY0, kActivX1, kNmosY1});
    cell.add(Activ, Rect{kActivX0, kPmosY0, kActivX1, kPmosY1});
    cell.add(pSD, Rect{kPsdEdge, kPsdY0, cell.width() - kPsdEdge, kPsdY1});

    // Gates and poly pads
    const Coord nPadY0 = kNmosY1 + kPolyToActiv;                            // 1290
    const Coord nPadY1 = nPadY0 + kContInPoly + kCont + kContInPoly;        // 1590
    const Coord pPadY1 = kPmosY0 - kPolyToActiv;                            // 3110
    const Coord pPadY0 = pPadY1 - kContInPoly - kCont - kContInPoly;        // 2810
    cell.add(GatPoly, Rect{kGateX0, kNmosY0 - kEndcap, kGateX1, nPadY1});
    cell.add(GatPoly, Rect{kGateX0, pPadY0, kGateX1, kPmosY1 + kEndcap});
    cell.add(GatPoly, Rect{kActivX0, nPadY0, kGateX1, nPadY1});
    cell.add(GatPoly, Rect{kActivX0, pPadY0, kGateX1, pPadY1});
    cell.add(Cont, centred_box(kSourceX, nPadY0 + kContInPoly + kCont / 2, kCont, kCont));
    cell.add(Cont, centred_box(kSourceX, pPadY0 + kContInPoly + kCont / 2, kCont, kCont));

    // Source and drain contacts
    contact_column(cell, kSourceX, 550, 2);
    contact_column(cell, kDrainX, 550, 2);
    contact_column(cell, kSourceX, 3320, 3);
    contact_column(cell, kDrainX, 3250, 3);

    // Rail straps
    cell.add(Metal1, Rect{kSourceX - kMetalWidth / 2, kVssY - kRailHalf, kSourceX + kMetalWidth / 2, 1100});
    cell.add(Metal1, Rect{kSourceX - kMetalWidth / 2, 3270, kSourceX + kMetalWidth / 2, kVddY + kRailHalf});

    // Pins
    pin(cell, "A", Rect{kSourceX - kMetalWidth / 2, nPadY0 + kContInPoly - kMetalEnd,
                        kSourceX + kMetalWidth / 2, pPadY1 - kContInPoly + kMetalEnd},
        Point{kSourceX, track_y(5)});
    pin(cell, "Y", Rect{kDrainX - kMetalWidth / 2, 550 - kMetalEnd,
                        kDrainX + kMetalWidth / 2, 3250 + 2 * (kCont + kContSpace) + kCont + kMetalEnd},
        Point{kDrainX, track_y(5)});
    return cell;
}

const Registration registration("jt_inv_1", Generator{build, MacroClass::Core});

}  // namespace
}  // namespace jotile
