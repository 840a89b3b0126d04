// ============================================================================
// jt_tap.cpp  substrate and well tap, one site
// ============================================================================
#include "registry.hpp"
#include "template.hpp"

namespace jotile {
namespace {

using namespace jotile::layers;
using namespace jotile::tmpl;

// The tap fills its site with solid ring columns, so it also closes the ring
// at a row end where no neighbour draws the other half of a side.
constexpr Coord kContX     = kSite / 2;
constexpr Coord kContPitch = kCont + kContSpace;

Cell build() {
    Cell cell = frame("jt_tap", 1);

    // p column
    cell.add(Activ, Rect{0, -kStripHalf, kSite, kPMiddleY1});
    cell.add(pSD, Rect{-kPSdOver, -kStripHalf - kPSdOver, kSite + kPSdOver, kPMiddleY1 + kPSdOver});
    contact_column(cell, kContX, kVssY - kCont / 2 + kContPitch, 5);
    cell.add(Metal1, Rect{kContX - kMetalWidth / 2, kVssY - kRailHalf, kContX + kMetalWidth / 2,
                          kVssY - kCont / 2 + 5 * kContPitch + kCont + kMetalEnd});

    // n column
    cell.add(Activ, Rect{0, kNMiddleY0, kSite, kHeight + kStripHalf});
    contact_column(cell, kContX, kVddY - kCont / 2 - 6 * kContPitch, 6);
    cell.add(Metal1, Rect{kContX - kMetalWidth / 2, kVddY - kCont / 2 - 6 * kContPitch - kMetalEnd,
                          kContX + kMetalWidth / 2, kVddY + kRailHalf});
    return cell;
}

const Registration registration("jt_tap", Generator{build, MacroClass::WellTap});

}  // namespace
}  // namespace jotile
