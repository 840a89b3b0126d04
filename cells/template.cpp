// ============================================================================
// template.cpp  rails, rings, wells and implants of a row cell
// ============================================================================
#include "template.hpp"

#include <algorithm>
#include <stdexcept>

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

// ---------------------------------------------------------------------------
// Device columns
// ---------------------------------------------------------------------------
namespace {

// Contacts that fit a column of width w, keeping Cnt_c from the far edge and
// kPadClear from the edge towards the middle.
int contacts_in(Coord w) {
    int count = 0;
    while (kContInActiv + (count + 1) * kCont + count * kContSpace + kPadClear <= w) ++count;
    if (count == 0) throw std::invalid_argument("device too narrow for a contact");
    return count;
}

}  // namespace

PlacedColumns device_columns(Cell& cell, const DeviceColumns& spec) {
    PlacedColumns placed;
    const std::string& p = spec.pattern;
    if (p.empty() || p.front() == 'G' || p.back() == 'G')
        throw std::invalid_argument(cell.name() + ": columns must start and end on a diffusion");

    Coord x = spec.x0;
    placed.x0 = spec.x0;
    size_t wide_index = 0;
    for (size_t i = 0; i < p.size(); ++i) {
        const bool first = i == 0;
        const bool last = i + 1 == p.size();
        switch (p[i]) {
            case 'G':
                placed.gates.push_back(x);
                x += kGateLength;
                break;
            case 'C':
                if (first) {
                    placed.contacts.push_back(x + kContInActiv + kCont / 2);
                    x += kEndDiffusion;
                } else if (last) {
                    placed.contacts.push_back(x + kContToGate + kCont / 2);
                    x += kEndDiffusion;
                } else {
                    placed.contacts.push_back(x + kContToGate + kCont / 2);
                    x += kMidDiffusion;
                }
                break;
            case 'W': {
                if (first || last) throw std::invalid_argument(cell.name() + ": 'W' at a strip end");
                if (wide_index >= spec.wide.size())
                    throw std::invalid_argument(cell.name() + ": no width for 'W'");
                const Coord width = spec.wide[wide_index++];
                if (width < kMidDiffusion || width % 10 != 0)
                    throw std::invalid_argument(cell.name() + ": 'W' narrower than 'C' or off the grid");
                placed.contacts.push_back(x + width / 2);
                x += width;
                break;
            }
            case 'V': {
                if (first || last) throw std::invalid_argument(cell.name() + ": 'V' at a strip end");
                if (wide_index >= spec.wide.size())
                    throw std::invalid_argument(cell.name() + ": no width for 'V'");
                const Coord width = spec.wide[wide_index++];
                if (width < kSeriesSpace || width % 5 != 0)
                    throw std::invalid_argument(cell.name() + ": 'V' narrower than 'S' or off the grid");
                x += width;
                break;
            }
            case 'S':
                if (first || last) throw std::invalid_argument(cell.name() + ": 'S' at a strip end");
                x += kSeriesSpace;
                break;
            case 'B':
                // A leading butted source takes x0 as its gate's left edge.
                if (first) {
                    if (spec.x0 < kButtJunction + kButtToGate)
                        throw std::invalid_argument(cell.name() + ": gate too close to the butted junction");
                    placed.x0 = kSideHalf;
                } else if (last) {
                    if (cell.width() - kButtJunction - x < kButtToGate)
                        throw std::invalid_argument(cell.name() + ": gate too close to the butted junction");
                    x = cell.width() - kSideHalf;
                } else {
                    throw std::invalid_argument(cell.name() + ": 'B' inside a strip");
                }
                break;
            default:
                throw std::invalid_argument(cell.name() + ": unknown column '" + std::string(1, p[i]) + "'");
        }
    }
    placed.x1 = x;
    if (wide_index != spec.wide.size())
        throw std::invalid_argument(cell.name() + ": more widths than 'W' and 'V' columns");

    // Diffusion
    const bool nmos = spec.rows != Rows::Pmos;
    const bool pmos = spec.rows != Rows::Nmos;
    placed.n_top = kNmosY0 + spec.n_width;
    placed.p_bottom = kPmosY0;
    const Coord p_top = kPmosY0 + spec.p_width;
    if ((nmos && (spec.n_width < kMinDeviceWidth || placed.n_top > kNmosY1Max)) ||
        (pmos && (spec.p_width < kMinDeviceWidth || p_top > kPmosY1Max)))
        throw std::invalid_argument(cell.name() + ": device width outside the template");
    if (nmos) cell.add(Activ, Rect{placed.x0, kNmosY0, placed.x1, placed.n_top});
    if (pmos) cell.add(Activ, Rect{placed.x0, kPmosY0, placed.x1, p_top});

    // Gates
    for (Coord g : placed.gates) {
        if (nmos) cell.add(GatPoly, Rect{g, kNmosY0 - kEndcap, g + kGateLength, placed.n_top + kEndcap});
        if (pmos) cell.add(GatPoly, Rect{g, kPmosY0 - kEndcap, g + kGateLength, p_top + kEndcap});
    }

    // Contact columns, NMOS from the bottom and PMOS from the top
    for (Coord c : placed.contacts) {
        if (nmos) {
            const int count = contacts_in(spec.n_width);
            const Coord y0 = kNmosY0 + kContInActiv;
            const Coord y1 = y0 + count * kContPitch - kContSpace;
            contact_column(cell, c, y0, count);
            const Rect strap{c - kMetalWidth / 2, y0 - kMetalEnd, c + kMetalWidth / 2, y1 + kMetalEnd};
            cell.add(Metal1, strap);
            placed.n_straps.push_back(strap);
        }
        if (pmos) {
            const int count = contacts_in(spec.p_width);
            const Coord y1 = p_top - kContInActiv;
            const Coord y0 = y1 - count * kContPitch + kContSpace;
            contact_column(cell, c, y0, count);
            const Rect strap{c - kMetalWidth / 2, y0 - kMetalEnd, c + kMetalWidth / 2, y1 + kMetalEnd};
            cell.add(Metal1, strap);
            placed.p_straps.push_back(strap);
        }
    }
    return placed;
}

Point gate_pad(Cell& cell, const PlacedColumns& columns, int gate, Row row, Coord contact_x) {
    const Coord g0 = columns.gates.at(gate);
    const Coord g1 = g0 + kGateLength;
    const Coord y0 = row == Row::Nmos ? columns.n_top + kPolyToActiv : columns.p_bottom - kPolyToActiv - kPad;
    const Coord x0 = std::min(g0, contact_x - kPad / 2);
    const Coord x1 = std::max(g1, contact_x + kPad / 2);
    cell.add(GatPoly, Rect{x0, y0, x1, y0 + kPad});
    if (row == Row::Nmos) cell.add(GatPoly, Rect{g0, columns.n_top, g1, y0 + kPad});
    else cell.add(GatPoly, Rect{g0, y0, g1, columns.p_bottom});

    const Point at{contact_x, y0 + kPad / 2};
    cell.add(Cont, centred_box(at.x, at.y, kCont, kCont));
    cell.add(Metal1, centred_box(at.x, at.y, kMetalWidth, kCont + 2 * kMetalEnd));
    return at;
}

void rail_strap(Cell& cell, const PlacedColumns& columns, int contact, Row row) {
    const Coord c = columns.contacts.at(contact);
    if (row == Row::Nmos) {
        const Rect& strap = columns.n_straps.at(contact);
        cell.add(Metal1, Rect{c - kMetalWidth / 2, kVssY, c + kMetalWidth / 2, strap.y1});
    } else {
        const Rect& strap = columns.p_straps.at(contact);
        cell.add(Metal1, Rect{c - kMetalWidth / 2, strap.y0, c + kMetalWidth / 2, kVddY});
    }
}

void via1(Cell& cell, Point at) {
    cell.add(Via1, centred_box(at.x, at.y, kVia, kVia));
    cell.add(Metal1, centred_box(at.x, at.y, kViaMetal1X, kViaMetal1Y));
    cell.add(Metal2, centred_box(at.x, at.y, kMetal2Width, kVia + 2 * kViaMetal2End));
}

Rect hbar(Coord x0, Coord x1, Coord y) {
    return Rect{std::min(x0, x1) - kMetalWidth / 2, y - kMetalWidth / 2, std::max(x0, x1) + kMetalWidth / 2,
                y + kMetalWidth / 2};
}

Rect vbar(Coord x, Coord y0, Coord y1) {
    return Rect{x - kMetalWidth / 2, std::min(y0, y1) - kMetalWidth / 2, x + kMetalWidth / 2,
                std::max(y0, y1) + kMetalWidth / 2};
}

Rect metal2_run(Coord x0, Coord x1, Coord y) {
    return Rect{std::min(x0, x1) - kMetal2Width / 2, y - kMetal2Width / 2, std::max(x0, x1) + kMetal2Width / 2,
                y + kMetal2Width / 2};
}

Rect metal2_drop(Coord x, Coord y0, Coord y1) {
    return Rect{x - kMetal2Width / 2, std::min(y0, y1) - kMetal2Width / 2, x + kMetal2Width / 2,
                std::max(y0, y1) + kMetal2Width / 2};
}

Rect drain_strap(const PlacedColumns& columns, int contact) {
    const Rect& n = columns.n_straps.at(contact);
    const Rect& p = columns.p_straps.at(contact);
    return Rect{n.x0, n.y0, n.x1, p.y1};
}

}  // namespace jotile::tmpl
