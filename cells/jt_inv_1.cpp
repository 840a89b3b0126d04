// ============================================================================
// jt_inv_1.cpp  inverter, X1 drive
// ============================================================================
#include "registry.hpp"
#include "template.hpp"

namespace jotile {
namespace {

using namespace jotile::layers;
using namespace jotile::tmpl;

constexpr int kSites = 3;

// ---------------------------------------------------------------------------
// Columns
// ---------------------------------------------------------------------------
// Placed by hand, not by device_columns(). The helper puts the PMOS contacts
// at the top of the Activ, which lengthens the Y bar by 0.14 um: signoff gave
// 0.930 fF of wiring against 0.916 fF here, and an FO4 ratio of 1.0977
// against 1.0965 at typ_1p20V_25C.
// Both sources butt the left ring side. Drain contacts, gate and poly pads
// are placed from the right ring side inwards.
constexpr Coord kActivX1  = kSites * kSite - kDeviceEdge;                   // 1080
constexpr Coord kDrainX   = kActivX1 - kContInActiv - kCont / 2;            // 930
constexpr Coord kGateX1   = kDrainX - kCont / 2 - kContToGate;              // 740
constexpr Coord kGateX0   = kGateX1 - kGateLength;                          // 610
constexpr int   kInput    = 1;                                              // A on x = 0.48
constexpr int   kOutput   = 2;                                              // Y on x = 0.96
static_assert(kGateX0 - kButtJunction >= kButtToGate, "gate too close to the butted junction");

// Widths as sg13g2_inv_1
constexpr Coord kWn       = 740;
constexpr Coord kWp       = 1120;
constexpr Coord kNmosY1   = kNmosY0 + kWn;                                  // 1220
constexpr Coord kPmosY1   = kPmosY0 + kWp;                                  // 4300
static_assert(kNmosY1 <= kNmosY1Max && kPmosY1 <= kPmosY1Max, "device too wide for the template");

// Drain contact columns
constexpr Coord kContPitch   = kCont + kContSpace;
constexpr Coord kNDrainY0    = kNmosY0 + kContInActiv;                      // 550
constexpr Coord kPDrainY0    = kPmosY0 + kContInActiv;                      // 3250
constexpr int   kNDrainCount = 2;
constexpr int   kPDrainCount = 3;

// Y bar between the drain straps, overlapping each by 0.1 um
constexpr Coord kOutputY0    = 1000;
constexpr Coord kOutputY1    = 3300;
constexpr Coord kStrapJoin   = 100;

Cell build() {
    Cell cell = frame("jt_inv_1", kSites);

    // Diffusion, sources butted to the rings
    cell.add(Activ, Rect{kSideHalf, kNmosY0, kActivX1, kNmosY1});
    cell.add(Activ, Rect{kSideHalf, kPmosY0, kActivX1, kPmosY1});
    cell.add(pSD, Rect{kPsdEdge, kPsdY0, cell.width() - kPsdEdge, kPsdY1});

    // Gates and poly pads
    const Coord inputX = track_x(kInput);
    const Coord nPadY0 = kNmosY1 + kPolyToActiv;                            // 1290
    const Coord nPadY1 = nPadY0 + kContInPoly + kCont + kContInPoly;        // 1590
    const Coord pPadY1 = kPmosY0 - kPolyToActiv;                            // 3110
    const Coord pPadY0 = pPadY1 - kContInPoly - kCont - kContInPoly;        // 2810
    const Coord padX0  = inputX - kCont / 2 - kContInPoly;                  // 330
    cell.add(GatPoly, Rect{kGateX0, kNmosY0 - kEndcap, kGateX1, nPadY1});
    cell.add(GatPoly, Rect{kGateX0, pPadY0, kGateX1, kPmosY1 + kEndcap});
    cell.add(GatPoly, Rect{padX0, nPadY0, kGateX1, nPadY1});
    cell.add(GatPoly, Rect{padX0, pPadY0, kGateX1, pPadY1});
    cell.add(Cont, centred_box(inputX, nPadY0 + kContInPoly + kCont / 2, kCont, kCont));
    cell.add(Cont, centred_box(inputX, pPadY0 + kContInPoly + kCont / 2, kCont, kCont));

    // Drain contacts and straps
    const Coord nStrapY0 = kNDrainY0 - kMetalEnd;                           // 500
    const Coord pStrapY1 = kPDrainY0 + (kPDrainCount - 1) * kContPitch + kCont + kMetalEnd;  // 4140
    contact_column(cell, kDrainX, kNDrainY0, kNDrainCount);
    contact_column(cell, kDrainX, kPDrainY0, kPDrainCount);
    cell.add(Metal1, Rect{kDrainX - kCont / 2, nStrapY0, kDrainX + kCont / 2, kOutputY0 + kStrapJoin});
    cell.add(Metal1, Rect{kDrainX - kCont / 2, kOutputY1 - kStrapJoin, kDrainX + kCont / 2, pStrapY1});

    // Pins. Y leaves the drain column for its own track, which also keeps it
    // farther from A and cuts the Miller capacitance between them.
    pin_bar(cell, "A", kInput, nPadY0 + kContInPoly - kMetalEnd, pPadY1 - kContInPoly + kMetalEnd, 5);
    pin_bar(cell, "Y", kOutput, kOutputY0, kOutputY1, 5);
    return cell;
}

const Registration registration("jt_inv_1", Generator{build, MacroClass::Core});

}  // namespace
}  // namespace jotile
