#!/usr/bin/env python3
# ============================================================================
# pin_access.py  Via1 access points of every signal pin
# ============================================================================
"""Prints the Via1 access points of each signal pin of the library's cells.

usage: pin_access.py [--gds PATTERN] [--lef PATTERN] [--tech-lef PATH]
                     [--rules PATH] [CELL ...]

PATTERN may hold {cell}. The signal pins are those of the cell's LEF with
USE SIGNAL. The cells default to [library] cells of signoff/jotile.toml.
"""
import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

REPO_DIR = Path(__file__).resolve().parents[1]
CONFIG   = REPO_DIR / "signoff" / "jotile.toml"
TECH_LEF = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
KIT_JSON = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                "sg13g2_tech_default.json")

METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
VIA1        = (19, 0)
METAL2      = (10, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)

VIA_NAMES  = ("Via1_XX", "Via1_XX_s", "Via1_XY", "Via1_XY_s",
              "Via1_YX", "Via1_YX_s", "Via1_YY", "Via1_YY_s")
VIA_LAYERS = ("Metal1", "Via1", "Metal2")
RULES      = ("M1_b", "Mn_b", "V1_b")
STEP_UM    = 0.005
GDS_HEADER = b"\x00\x06\x00\x02"


class PinAccessError(Exception):
    pass


@dataclass(frozen=True)
class Via:
    name:   str
    metal1: tuple
    cut:    tuple
    metal2: tuple


@dataclass(frozen=True)
class Track:
    pitch:  float
    offset: float


@dataclass(frozen=True)
class AccessPoint:
    y:    float
    vias: tuple


@dataclass(frozen=True)
class PinAccess:
    pin:     str
    x:       float
    y_range: tuple
    points:  tuple


# ----------------------------------------------------------------------------
# Kit inputs
# ----------------------------------------------------------------------------
def kit_path(relative):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PinAccessError("PDK_ROOT is not set")
    return Path(pdk_root) / relative


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such file")
    try:
        table = json.loads(path.read_text())["drc_rules"]
        rules = {name: float(table[name]) for name in RULES}
    except (ValueError, KeyError, TypeError) as error:
        raise PinAccessError(f"{path}: no rule {error}") from None
    return rules


def lef_blocks(text, keyword):
    """Name to body of each 'KEYWORD name ... END name' block."""
    blocks = {}
    head = re.compile(rf"^\s*{keyword}\s+(\S+)[^;#\n]*$", re.IGNORECASE | re.MULTILINE)
    for match in head.finditer(text):
        name = match.group(1)
        end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.MULTILINE).search(text, match.end())
        if end is None:
            raise PinAccessError(f"{keyword} {name} has no END")
        blocks[name] = text[match.end():end.start()]
    return blocks


def read_vias(path):
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such file")
    text = path.read_text()
    blocks = lef_blocks(text, "VIA")

    vias = []
    for name in VIA_NAMES:
        if name not in blocks:
            raise PinAccessError(f"{path}: no VIA {name}")
        rects = {}
        layer = None
        for statement in blocks[name].split(";"):
            words = statement.split()
            if words[:1] == ["LAYER"] and len(words) == 2:
                layer = words[1]
            elif words[:1] == ["RECT"] and len(words) == 5 and layer in VIA_LAYERS:
                if layer in rects:
                    raise PinAccessError(f"{path}: VIA {name} has two RECTs on {layer}")
                try:
                    rects[layer] = tuple(float(word) for word in words[1:])
                except ValueError:
                    raise PinAccessError(f"{path}: VIA {name} has a garbled RECT") from None
        missing = [layer for layer in VIA_LAYERS if layer not in rects]
        if missing:
            raise PinAccessError(f"{path}: VIA {name} has no RECT on {', '.join(missing)}")
        vias.append(Via(name, rects["Metal1"], rects["Via1"], rects["Metal2"]))

    layers = lef_blocks(text, "LAYER")
    if "Metal2" not in layers:
        raise PinAccessError(f"{path}: no LAYER Metal2")
    values = dict(re.findall(r"^\s*(PITCH|OFFSET)\s+(\S+)\s*;", layers["Metal2"], re.MULTILINE))
    if "PITCH" not in values:
        raise PinAccessError(f"{path}: LAYER Metal2 has no PITCH")
    return vias, Track(float(values["PITCH"]), float(values.get("OFFSET", 0)))


def read_kit(tech_lef=None, rule_json=None):
    """Via1 definitions, Metal2 tracks and spacing rules of the kit."""
    vias, track = read_vias(tech_lef or kit_path(TECH_LEF))
    return vias, track, read_rules(rule_json or kit_path(KIT_JSON))


def signal_pins(path, cell):
    """Names of the cell LEF's pins with USE SIGNAL, in file order."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such file")
    macros = lef_blocks(path.read_text(), "MACRO")
    if cell not in macros:
        raise PinAccessError(f"{path}: no MACRO {cell}")
    pins = []
    for name, body in lef_blocks(macros[cell], "PIN").items():
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.MULTILINE)
        if use is None or use.group(1).upper() == "SIGNAL":
            pins.append(name)
    return pins


# ----------------------------------------------------------------------------
# Geometry in database units
# ----------------------------------------------------------------------------
def to_dbu(value, dbu, what):
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise PinAccessError(f"{what} {value} um is off the {dbu} um database grid")
    return round(units)


def um(units, dbu):
    return round(units * dbu, 6)


def boxes(region, what):
    """A region as boxes. Only Manhattan shapes are read."""
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise PinAccessError(f"{what} is not Manhattan near {piece.bbox()}")
            found.append(piece.bbox())
    return found


def blocked_spans(rect, x, obstacles, space):
    """Closed spans of centre y at which rect, centred at (x, y), comes
    closer than space to one of the obstacle boxes."""
    left, bottom, right, top = rect
    spans = []
    for box in obstacles:
        dx = max(0, box.left - (x + right), (x + left) - box.right)
        if dx >= space:
            continue
        reach = math.isqrt(space * space - dx * dx - 1)
        spans.append((box.bottom - reach - top, box.top + reach - bottom))
    return spans


def overlap_spans(rect, x, boxes_of_net):
    """Open spans of centre y at which rect overlaps the net with some area."""
    left, bottom, right, top = rect
    spans = []
    for box in boxes_of_net:
        if min(x + right, box.right) > max(x + left, box.left):
            spans.append((box.bottom - top, box.top - bottom))
    return spans


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise PinAccessError(f"{path}: not a GDS file")

    # A damaged name only shows as a decode error once it is read.
    layout = kdb.Layout()
    try:
        layout.read(str(path))
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PinAccessError(f"{path}: {len(tops)} top cells, one expected")
        tops[0].name.encode()
    except (RuntimeError, UnicodeDecodeError) as error:
        raise PinAccessError(f"{path}: {str(error).splitlines()[0]}") from None
    return layout, tops[0]


def labels(layout, cell):
    found = {}
    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            point = iterator.trans() * shape.text.trans.disp.to_p()
            found.setdefault(shape.text_string, []).append(point)
        iterator.next()
    return found


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


def access_points(gds_path, pins, vias, track, rules):
    """PinAccess of each named pin of the GDS file's top cell."""
    layout, cell = read_layout(gds_path)
    dbu = layout.dbu
    pitch = to_dbu(track.pitch, dbu, "Metal2 pitch")
    offset = to_dbu(track.offset, dbu, "Metal2 offset")
    step = to_dbu(STEP_UM, dbu, "scan step")
    metal1_space = to_dbu(rules["M1_b"], dbu, "M1_b")
    metal2_space = to_dbu(rules["Mn_b"], dbu, "Mn_b")
    via1_space = to_dbu(rules["V1_b"], dbu, "V1_b")
    shapes = [(via.name, *(tuple(to_dbu(value, dbu, f"{via.name} RECT") for value in rect)
                           for rect in (via.metal1, via.cut, via.metal2)))
              for via in vias]

    # Nets from Metal1 up to Metal3
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    stack = [l2n.make_polygon_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}")
             for layer in (METAL1, VIA1, METAL2, VIA2, METAL3)]
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    metal1, via1, metal2 = stack[0], stack[1], stack[2]

    everything = {name: flat_region(layout, cell, layer)
                  for name, layer in (("metal1", METAL1), ("via1", VIA1), ("metal2", METAL2))}
    pin_shapes = flat_region(layout, cell, METAL1_PIN).merged()
    found_labels = labels(layout, cell)

    results = []
    for pin in pins:
        spots = found_labels.get(pin, [])
        if len(spots) != 1:
            raise PinAccessError(f"{cell.name}: {len(spots)} labels {pin}, one expected")
        spot = spots[0]
        where = f"{cell.name} {pin} at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})"

        # Pin bar under the label
        bars = [polygon for polygon in pin_shapes.each() if polygon.inside(spot)]
        if not bars:
            raise PinAccessError(f"{where}: no pin shape under the label")
        bar = bars[0].bbox()
        x = spot.x
        if (x - offset) % pitch:
            raise PinAccessError(f"{where}: label off the Metal2 tracks")
        if (bar.left + bar.right) != 2 * x:
            raise PinAccessError(f"{where}: pin shape not centred on its track")

        # probe_net also answers one database unit off the metal, so the
        # label is first looked up on the drawn Metal1 itself.
        if not any(polygon.inside(spot) for polygon in everything["metal1"].merged().each()):
            raise PinAccessError(f"{where}: no Metal1 under the label")
        net = l2n.probe_net(metal1, spot)
        own = {name: l2n.shapes_of_net(net, layer, True)
               for name, layer in (("metal1", metal1), ("via1", via1), ("metal2", metal2))}
        others = {name: boxes(everything[name] - own[name], f"{cell.name} {name}") for name in own}
        own_boxes = boxes(own["metal1"], f"{cell.name} metal1")

        # Scan the bar
        first = -(-bar.bottom // step) * step
        ys = range(first, bar.top + 1, step)
        open_at = {y: [] for y in ys}
        for name, metal1_rect, cut_rect, metal2_rect in shapes:
            landed = overlap_spans(metal1_rect, x, own_boxes)
            blocked = (blocked_spans(metal1_rect, x, others["metal1"], metal1_space)
                       + blocked_spans(cut_rect, x, others["via1"], via1_space)
                       + blocked_spans(metal2_rect, x, others["metal2"], metal2_space))
            for y in ys:
                if any(low < y < high for low, high in landed) and \
                        not any(low <= y <= high for low, high in blocked):
                    open_at[y].append(name)

        points = tuple(AccessPoint(um(y, dbu), tuple(names)) for y, names in open_at.items() if names)
        results.append(PinAccess(pin, um(x, dbu), (um(bar.bottom, dbu), um(bar.top, dbu)), points))
    return results


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def library_cells(path=CONFIG):
    with open(path, "rb") as file:
        cells = tomllib.load(file).get("library", {}).get("cells")
    if not cells:
        raise PinAccessError(f"{path}: no [library] cells")
    return list(cells)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="pin_access.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("--gds", default=str(REPO_DIR / "build" / "gds" / "{cell}.gds"), help="GDS path")
    parser.add_argument("--lef", default=str(REPO_DIR / "lef" / "{cell}.lef"), help="cell LEF path")
    parser.add_argument("--tech-lef", help="tech LEF, from PDK_ROOT by default")
    parser.add_argument("--rules", help="kit rule JSON, from PDK_ROOT by default")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    return parser.parse_args(argv)


def row(*fields):
    return f"{fields[0]:<16} {fields[1]:<6} {fields[2]:>8} {fields[3]:>6} {fields[4]:>8} {fields[5]:>8}"


def main(argv):
    arguments = parse_arguments(argv)
    try:
        cells = arguments.cells or library_cells()
        vias, track, rules = read_kit(arguments.tech_lef, arguments.rules)
        lines = [row("cell", "pin", "x (um)", "points", "y0 (um)", "y1 (um)")]
        for cell in cells:
            pins = signal_pins(arguments.lef.format(cell=cell), cell)
            for access in access_points(arguments.gds.format(cell=cell), pins, vias, track, rules):
                ys = [point.y for point in access.points]
                low, high = (f"{min(ys):.3f}", f"{max(ys):.3f}") if ys else ("-", "-")
                lines.append(row(cell, access.pin, f"{access.x:.3f}", len(ys), low, high))
    except (PinAccessError, OSError, ValueError) as error:
        print(f"pin_access.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
