// ============================================================================
// template.cpp  rails, rings, wells and implants of a row cell
// ============================================================================
#include "template.hpp"

namespace jotile::tmpl {

using namespace jotile::layers;

Cell frame(const std::string& name, int sites) {
    const Coord width = sites * kSite;
    Cell cell(name, width, kHeight);

    cell.add(prBoundary, Rect{0, 0, width, kHeight});

    // Rails
    pin(cell, "VSS", Rect{0, kVssY - kRailHalf, width, kVssY + kRailHalf}, Point{width / 2, kVssY});
    pin(cell, "VDD", Rect{0, kVddY - kRailHalf, width, kVddY + kRailHalf}, Point{width / 2, kVddY});

    // p ring and its pSD
    cell.add(Activ, Rect{0, -kStripHalf, width, kStripHalf});
    cell.add(Activ, Rect{0, kPMiddleY0, width, kPMiddleY1});
    cell.add(Activ, Rect{0, -kStripHalf, kSideHalf, kPMiddleY1});
    cell.add(Activ, Rect{width - kSideHalf, -kStripHalf, width, kPMiddleY1});
    cell.add(pSD, Rect{0, -kStripHalf - kPSdOver, width, kStripHalf + kPSdOver});
    cell.add(pSD, Rect{0, kPMiddleY0 - kPSdOver, width, kPMiddleY1 + kPSdOver});
    cell.add(pSD, Rect{0, -kStripHalf - kPSdOver, kPSideSd, kPMiddleY1 + kPSdOver});
    cell.add(pSD, Rect{width - kPSideSd, -kStripHalf - kPSdOver, width, kPMiddleY1 + kPSdOver});

    // n ring and NWell
    cell.add(NWell, Rect{-kNWellSide, kNWellY0, width + kNWellSide, kNWellY1});
    cell.add(Activ, Rect{0, kNMiddleY0, width, kNMiddleY1});
    cell.add(Activ, Rect{0, kHeight - kStripHalf, width, kHeight + kStripHalf});
    cell.add(Activ, Rect{0, kNMiddleY0, kSideHalf, kHeight + kStripHalf});
    cell.add(Activ, Rect{width - kSideHalf, kNMiddleY0, width, kHeight + kStripHalf});

    // Rail contacts, one a site
    for (int i = 0; i < sites; ++i) {
        const Coord x = i * kSite + kSite / 2;
        cell.add(Cont, centred_box(x, kVssY, kCont, kCont));
        cell.add(Cont, centred_box(x, kVddY, kCont, kCont));
    }
    return cell;
}

void contact_column(Cell& cell, Coord x, Coord y0, int count) {
    for (int i = 0; i < count; ++i) {
        const Coord y = y0 + i * (kCont + kContSpace);
        cell.add(Cont, Rect{x - kCont / 2, y, x + kCont / 2, y + kCont});
    }
}

void pin(Cell& cell, const std::string& name, const Rect& metal, Point label_at) {
    cell.add(Metal1, metal);
    cell.add(Metal1Pin, metal);
    cell.label(name, Metal1Text, label_at);
}

void pin_bar(Cell& cell, const std::string& name, int k, Coord y0, Coord y1, int label_track) {
    const Coord x = track_x(k);
    const Coord y = track_y(label_track);
    const Rect bar{x - kMetalWidth / 2, y0, x + kMetalWidth / 2, y1};
    const Rect landing = centred_box(x, y, kLandingWidth, kLandingHeight);
    cell.add(Metal1, bar);
    cell.add(Metal1Pin, bar);
    cell.add(Metal1, landing);
    cell.add(Metal1Pin, landing);
    cell.label(name, Metal1Text, Point{x, y});
}

}  // namespace jotile::tmpl
