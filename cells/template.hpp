// ============================================================================
// template.hpp  Jotile row template, numbers and kit rules
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "jotile/geometry.hpp"

namespace jotile::tmpl {

// All values in nm. A rule name in a comment is the kit deck's rule that
// sets the number, or the project's own (Dev_w).

// ---------------------------------------------------------------------------
// Frame
// ---------------------------------------------------------------------------
constexpr Coord kTrack       = 420;    // Metal1 pitch, 12 tracks a cell
constexpr Coord kHeight      = 5040;   // 12 x kTrack
constexpr Coord kSite        = 480;    // JotileSite width, Metal1 x pitch of the platform
constexpr int   kTracks      = 12;

// Pin labels sit on the Metal1 tracks y = 0.42 k, k = 1 .. 11. Pin bars are
// vertical and centred on the Metal2 tracks of the tech LEF, x = 0.48 k.
constexpr Coord track_y(int k) { return k * kTrack; }
constexpr Coord track_x(int k) { return k * kSite; }

// Each pin bar widens once to the Metal1 pad of the tech LEF's Via1_YY
// (0.21 x 0.29 um) on its track, so a Via1 lands without a patch.
constexpr Coord kLandingWidth  = 210;
constexpr Coord kLandingHeight = 290;

// ---------------------------------------------------------------------------
// Rails
// ---------------------------------------------------------------------------
// Metal1 rails 0.44 um wide as the kit's, centred on the cell edges, so the
// row above or below (flipped) shares each rail.
constexpr Coord kRailHalf    = 220;
constexpr Coord kVssY        = 0;
constexpr Coord kVddY        = kHeight;

// ---------------------------------------------------------------------------
// Tap strips and ring
// ---------------------------------------------------------------------------
// A strip of 0.30 um Activ under each rail, half of it in each row (Act_a 0.15).
constexpr Coord kStripHalf   = 150;

// Ring sides are drawn half in each cell, 0.15 um from each edge, so two
// abutted cells make one 0.30 um side.
constexpr Coord kSideHalf    = 150;                     // Act_a 0.15 once joined

// Device Activ keeps Act_b (0.21) from the ring side.
constexpr Coord kDeviceEdge  = kSideHalf + 210;         // 360, Act_b

// Width that one ring side costs, against a ringless cell that keeps half of
// Act_b (0.105 um) from its edge.
constexpr Coord kSideCost    = kDeviceEdge - 105;       // 255 per side, 510 per cell

// p ring (VSS): bottom strip, two sides and a middle strip below the NWell.
constexpr Coord kPMiddleY0   = 1860;
constexpr Coord kPMiddleY1   = 2110;                    // 0.25 um wide, Act_a
constexpr Coord kPSdOver     = 30;                      // pSD_c1, pSD around ptap Activ
constexpr Coord kPSideSd     = kSideHalf + kPSdOver;    // 180, pSD over the ring side

// NWell, from the p ring's top with NW_f (0.24) to the enclosed n ring.
constexpr Coord kNWellY0     = kPMiddleY1 + 240;        // 2350, NW_f
constexpr Coord kNWellOver   = 240;                     // NW_e, around ntap Activ
constexpr Coord kNWellY1     = kHeight + kStripHalf + kNWellOver;   // 5430
constexpr Coord kNWellSide   = 240;                     // past each cell edge, NW_e

// n ring (VDD): a middle strip just inside the NWell, two sides and the top strip.
constexpr Coord kNMiddleY0   = kNWellY0 + kNWellOver;   // 2590, NW_e
constexpr Coord kNMiddleY1   = kNMiddleY0 + 150;        // 2740, Act_a

// ---------------------------------------------------------------------------
// Strip contacts
// ---------------------------------------------------------------------------
// One contact a site on each rail strip, at the site centre.
constexpr Coord kCont        = 160;                     // Cnt_a
constexpr Coord kContSpace   = 180;                     // Cnt_b
constexpr Coord kContInActiv = 70;                      // Cnt_c
constexpr Coord kContInPoly  = 70;                      // Cnt_d
constexpr Coord kPolyContToActiv = 140;                 // Cnt_e
constexpr Coord kContToGate  = 110;                     // Cnt_f
constexpr Coord kMetalEnd    = 50;                      // M1_c1, Metal1 past a contact end
constexpr Coord kMetalWidth  = 160;                     // M1_a
constexpr Coord kMetalSpace  = 180;                     // M1_b

// ---------------------------------------------------------------------------
// NMOS and PMOS areas
// ---------------------------------------------------------------------------
// NMOS Activ from Act_b above the bottom strip plus room for the VSS rail
// metal to clear drain contacts, up to a poly pad below the middle p strip.
constexpr Coord kNmosY0      = 480;
constexpr Coord kNmosY1Max   = 1420;                    // W_n up to 0.94 um

// PMOS pSD, kept pSD_d1 (0.03) from the n ring Activ on every side.
constexpr Coord kPsdY0       = kNMiddleY1 + 60;         // 2800
constexpr Coord kPsdY1       = kHeight - kStripHalf - 30;   // 4860, pSD_d1
constexpr Coord kPsdEdge     = kSideHalf + 30;          // 180, pSD_d1

// PMOS Activ above its poly pad, and below the top strip with room for the
// gate endcap (Gat_c 0.18) and GatPoly to Activ (Gat_d 0.07).
constexpr Coord kPmosY0      = 3180;
constexpr Coord kPmosY1Max   = 4560;                    // W_p up to 1.38 um

// Gate
constexpr Coord kGateLength  = 130;                     // Gat_a, L = 0.13 um
constexpr Coord kEndcap      = 180;                     // Gat_c
constexpr Coord kPolyToActiv = 70;                      // Gat_d
constexpr Coord kDiffusionExtension = 230;              // Act_c

// ---------------------------------------------------------------------------
// Butted sources
// ---------------------------------------------------------------------------
// A rail-tied source may butt the ring Activ of its own rail, NMOS to the p
// ring and PMOS to the n ring, and is then reached through the ring's
// contacts. The implant edge lies on the ring's pSD line (x = 0.18 um from
// the cell edge), and the gate keeps pSD_j and pSD_i from it. Magic joins
// ndiff to ptap and pdiff to ntap where they butt, so signoff's lvs sees the
// source on its rail.
//
// Decided on jt_inv_1, with both sources butted in three sites: the kit's
// deck (main and maximal, pSD.c1 to pSD.g and LU.c included) is clean on the
// cell between taps and in every flip of signoff's abutment check, and on
// the CoreSite junction (tests/test_row_junction.py). Signoff's lvs and pex
// pass, and the FO4 ratio to sg13g2_inv_1 went from 1.108 to 1.097 (typ) and
// from 1.111 to 1.099 (slow). Outer sources of later cells may butt the ring.
constexpr Coord kButtJunction = kPSideSd;               // 180, on the ring's pSD line
constexpr Coord kButtToGate   = 300;                    // pSD_j, pSD_i

// Least device width, own rule Dev_w (W > 0.30 um on the 5 nm grid).
constexpr Coord kMinDeviceWidth = 305;

// ---------------------------------------------------------------------------
// Device columns
// ---------------------------------------------------------------------------
// Diffusion widths along x, between gates or at a strip end.
constexpr Coord kContPitch    = kCont + kContSpace;                       // 340
constexpr Coord kEndDiffusion = kContInActiv + kCont + kContToGate;       // 340, Cnt_c Cnt_f
constexpr Coord kMidDiffusion = kContToGate + kCont + kContToGate;        // 380, Cnt_f
constexpr Coord kSeriesSpace  = 180;                                      // Gat_b
constexpr Coord kActivSpace   = 210;                                      // Act_b

// Gate pads sit next to the Activ edge that faces the middle strips. The
// contacts of a column keep 0.14 um from that edge, so the pad's Metal1 keeps
// M1_b from the column's Metal1.
constexpr Coord kPad          = kContInPoly + kCont + kContInPoly;        // 300
constexpr Coord kPadClear     = 140;

// Via1 and its Metal1 and Metal2 pads, endcaps along y (V1_c1, M2.c1).
constexpr Coord kVia          = 190;                                      // V1_a
constexpr Coord kViaSpace     = 220;                                      // V1_b
constexpr Coord kViaMetal1X   = kVia + 2 * 10;                            // V1_c
constexpr Coord kViaMetal1Y   = kVia + 2 * 50;                            // V1_c1
constexpr Coord kMetal2Width  = 200;                                      // Mn_a
constexpr Coord kMetal2Space  = 210;                                      // Mn_b
constexpr Coord kViaMetal2End = 50;                                       // M2.c1

enum class Row { Nmos, Pmos };
enum class Rows { Both, Nmos, Pmos };

// An NMOS strip and a PMOS strip with aligned gates, read left to right:
// 'C' a diffusion with a contact column, 'S' a diffusion shared by two gates
// in series, 'B' a source butted to the ring side (first or last only) and
// 'G' a gate. 'W' is a 'C' between two gates made wider, to the next entry of
// `wide`, with its contact column in the middle. It leaves room for a gate
// pad beside a strap. 'V' is an 'S' made wider in the same way, so that the
// pads of two series gates fit side by side. x0 is the left Activ edge, or
// the first gate's left edge after a leading 'B'. `rows` may leave out one
// strip, and the width of the missing one is then not read.
struct DeviceColumns {
    std::string pattern;
    Coord x0;
    Coord n_width;
    Coord p_width;
    std::vector<Coord> wide = {};
    Rows rows = Rows::Both;
};

struct PlacedColumns {
    std::vector<Coord> gates;       // left edge of each gate
    std::vector<Coord> contacts;    // centre of each contact column
    Coord x0 = 0;                   // Activ extent
    Coord x1 = 0;
    Coord n_top = 0;                // NMOS Activ edge facing the middle
    Coord p_bottom = 0;             // PMOS Activ edge facing the middle
    std::vector<Rect> n_straps;     // Metal1 over each contact column
    std::vector<Rect> p_straps;
};

// Draws Activ, straight gates and contact columns with their Metal1.
PlacedColumns device_columns(Cell& cell, const DeviceColumns& spec);

// Poly pad with one contact at x = contact_x, beside the Activ edge that faces
// the middle. Returns the contact centre; the pad's Metal1 is drawn.
Point gate_pad(Cell& cell, const PlacedColumns& columns, int gate, Row row, Coord contact_x);

// Metal1 from a source column to its rail.
void rail_strap(Cell& cell, const PlacedColumns& columns, int contact, Row row);

// Via1 with its Metal1 and Metal2 pads.
void via1(Cell& cell, Point at);

// Wires of one track width between two centre points
Rect hbar(Coord x0, Coord x1, Coord y);
Rect vbar(Coord x, Coord y0, Coord y1);
Rect metal2_run(Coord x0, Coord x1, Coord y);
Rect metal2_drop(Coord x, Coord y0, Coord y1);

// Drain strap of one contact column, NMOS contacts to PMOS contacts.
Rect drain_strap(const PlacedColumns& columns, int contact);

// ---------------------------------------------------------------------------
// Cell frame
// ---------------------------------------------------------------------------
// Draws rails, tap strips, ring sides, NWell, pSD, rail contacts, the
// boundary and the rail labels of a cell `sites` sites wide.
Cell frame(const std::string& name, int sites);

// Contacts of one column on Activ, centred at x, from y0 up at the contact pitch.
void contact_column(Cell& cell, Coord x, Coord y0, int count);

// Metal1 pin: drawn shape, pin shape and text.
void pin(Cell& cell, const std::string& name, const Rect& metal, Point label_at);

// Vertical pin bar on Metal2 track k from y0 to y1, with its Via1 landing
// and label on Metal1 track label_track.
void pin_bar(Cell& cell, const std::string& name, int k, Coord y0, Coord y1, int label_track);

}  // namespace jotile::tmpl
