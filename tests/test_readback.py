# ============================================================================
# test_readback.py  built GDS and LEF read back against hand values
# ============================================================================
import difflib
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import pytest

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
CASE_DIR   = Path(__file__).resolve().parent / "cases" / "readback"
REPO_DIR   = CASE_DIR.parents[2]
CDL_DIR    = REPO_DIR / "cdl"
LEF_DIR    = REPO_DIR / "lef"
BUILD_GDS  = REPO_DIR / "build" / "gds"
BUILD_LEF  = REPO_DIR / "build" / "lef"
CELLS      = sorted(path.stem for path in CDL_DIR.glob("*.cdl"))

DBU_UM          = 0.001
BOUNDARY_LAYER  = "189/4"
TEXT_LAYER      = "8/25"
PIN_LAYER       = "Metal1"
GDS_HEADER      = b"\x00\x06\x00\x02"
CDL_DIRECTION   = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class ReadbackError(Exception):
    pass


def nm(value_um):
    value = value_um * 1000
    if abs(value - round(value)) > 1e-6:
        raise ReadbackError(f"{value_um} um is off the 1 nm grid")
    return round(value)


def load_case(cell):
    with open(CASE_DIR / f"{cell}.toml", "rb") as file:
        return tomllib.load(file)


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(REPO_DIR)} missing, run make gds first")
    return path


# ----------------------------------------------------------------------------
# GDS reader
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class GdsView:
    top:      str
    dbu:      float
    boundary: tuple
    shapes:   dict
    labels:   tuple


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: no such file")
    with open(path, "rb") as file:
        if file.read(len(GDS_HEADER)) != GDS_HEADER:
            raise ReadbackError(f"{path}: not a GDSII stream")

    # KLayout raises RuntimeError for most damage, but a garbled name only
    # shows up later as a decode error, so every access stays in the try.
    try:
        layout = kdb.Layout()
        layout.read(str(path))
        tops = layout.top_cells()
        if len(tops) != 1 or layout.cells() != 1:
            raise ReadbackError(f"{path}: {layout.cells()} cells, one flat cell expected")
        top = tops[0]

        shapes = {}
        labels = []
        boundary = None
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = f"{info.layer}/{info.datatype}"
            count = top.shapes(index).size()
            if count == 0:
                continue
            shapes[key] = count
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.append((shape.text_string, key, shape.text_pos.x, shape.text_pos.y))
            if key == BOUNDARY_LAYER:
                box = kdb.Region(top.shapes(index)).bbox()
                boundary = (box.left, box.bottom, box.right, box.top)
        return GdsView(top.name, layout.dbu, boundary, shapes, tuple(sorted(labels)))
    except (RuntimeError, UnicodeDecodeError) as error:
        raise ReadbackError(f"{path}: {error}") from error


def check_gds(view, case):
    assert view.top == case["cell"], f"top cell {view.top!r}, expected {case['cell']!r}"
    assert view.dbu == pytest.approx(DBU_UM), f"database unit {view.dbu} um"

    assert view.boundary is not None, f"no prBoundary on {BOUNDARY_LAYER}"
    box = tuple(nm(value) for value in case["box_um"])
    assert view.boundary == box, f"prBoundary {view.boundary} nm, expected {box} nm"

    expected = case["gds"]["shapes"]
    assert set(view.shapes) == set(expected), \
        f"layers {sorted(view.shapes)}, expected {sorted(expected)}"
    for key, count in expected.items():
        assert view.shapes[key] == count, f"{view.shapes[key]} shapes on {key}, expected {count}"

    labels = tuple(sorted((label["text"], label["layer"], nm(label["at_um"][0]), nm(label["at_um"][1]))
                          for label in case["gds"]["labels"]))
    assert view.labels == labels, f"labels {view.labels}, expected {labels}"


# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------
# The product writes one statement a line, so the parser works line by line
# and refuses anything it does not know instead of skipping it.
NUMBER = r"(-?\d+(?:\.\d+)?)"
NAME   = r"([A-Za-z_][\w\[\]$.]*)"

LIBRARY_LINES = {
    "version":     re.compile(r"VERSION 5\.8 ;"),
    "busbitchars": re.compile(r'BUSBITCHARS "\[\]" ;'),
    "dividerchar": re.compile(r'DIVIDERCHAR "/" ;'),
    "macro":       re.compile(rf"MACRO {NAME}"),
    "end":         re.compile(r"END LIBRARY"),
}
MACRO_LINES = {
    "class":    re.compile(r"CLASS (CORE(?: (?:FEEDTHRU|TIEHIGH|TIELOW|SPACER|ANTENNACELL|WELLTAP))?) ;"),
    "origin":   re.compile(rf"ORIGIN {NUMBER} {NUMBER} ;"),
    "foreign":  re.compile(rf"FOREIGN {NAME} {NUMBER} {NUMBER} ;"),
    "size":     re.compile(rf"SIZE {NUMBER} BY {NUMBER} ;"),
    "symmetry": re.compile(r"SYMMETRY ((?:X|Y|R90)(?: (?:X|Y|R90))*) ;"),
    "site":     re.compile(rf"SITE {NAME} ;"),
    "pin":      re.compile(rf"PIN {NAME}"),
    "obs":      re.compile(r"OBS"),
    "end":      re.compile(rf"END {NAME}"),
}
PIN_LINES = {
    "direction": re.compile(r"DIRECTION (INPUT|OUTPUT|INOUT) ;"),
    "use":       re.compile(r"USE (SIGNAL|POWER|GROUND|CLOCK) ;"),
    "shape":     re.compile(r"SHAPE (ABUTMENT) ;"),
    "port":      re.compile(r"PORT"),
    "end":       re.compile(rf"END {NAME}"),
}
GEOMETRY_LINES = {
    "layer": re.compile(rf"LAYER {NAME} ;"),
    "rect":  re.compile(rf"RECT {NUMBER} {NUMBER} {NUMBER} {NUMBER} ;"),
    "end":   re.compile(r"END"),
}


@dataclass
class LefPin:
    name:      str
    direction: str = None
    use:       str = None
    shape:     str = None
    rects:     list = field(default_factory=list)


@dataclass
class LefMacro:
    name:        str
    statements:  dict = field(default_factory=dict)
    pins:        list = field(default_factory=list)
    obstruction: list = field(default_factory=list)


def match_line(table, line, number, where):
    for keyword, pattern in table.items():
        found = pattern.fullmatch(line)
        if found:
            return keyword, found.groups()
    raise ReadbackError(f"line {number} in {where}: unknown statement {line!r}")


def parse_lef(text):
    macros = []
    seen = set()
    state = "library"
    macro = pin = layer = rects = None
    ended = False

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if ended:
            raise ReadbackError(f"line {number}: {line!r} after END LIBRARY")

        if state == "library":
            keyword, values = match_line(LIBRARY_LINES, line, number, "library")
            if keyword == "macro":
                macro = LefMacro(values[0])
                state = "macro"
            elif keyword == "end":
                ended = True
            elif keyword in seen:
                raise ReadbackError(f"line {number}: second {keyword.upper()}")
            seen.add(keyword)

        elif state == "macro":
            keyword, values = match_line(MACRO_LINES, line, number, f"MACRO {macro.name}")
            if keyword == "pin":
                if any(other.name == values[0] for other in macro.pins):
                    raise ReadbackError(f"line {number}: PIN {values[0]} twice")
                pin = LefPin(values[0])
                state = "pin"
            elif keyword == "obs":
                if macro.obstruction:
                    raise ReadbackError(f"line {number}: second OBS")
                rects, layer, state = macro.obstruction, None, "obs"
            elif keyword == "end":
                if values[0] != macro.name:
                    raise ReadbackError(f"line {number}: END {values[0]} closes MACRO {macro.name}")
                for required in ("class", "size", "site"):
                    if required not in macro.statements:
                        raise ReadbackError(f"MACRO {macro.name} has no {required.upper()}")
                macros.append(macro)
                state = "library"
            elif keyword in macro.statements:
                raise ReadbackError(f"line {number}: second {keyword.upper()} in MACRO {macro.name}")
            else:
                macro.statements[keyword] = values

        elif state == "pin":
            keyword, values = match_line(PIN_LINES, line, number, f"PIN {pin.name}")
            if keyword == "port":
                rects, layer, state = pin.rects, None, "port"
            elif keyword == "end":
                if values[0] != pin.name:
                    raise ReadbackError(f"line {number}: END {values[0]} closes PIN {pin.name}")
                if pin.direction is None or pin.use is None or not pin.rects:
                    raise ReadbackError(f"PIN {pin.name} lacks DIRECTION, USE or a RECT")
                macro.pins.append(pin)
                state = "macro"
            elif getattr(pin, keyword) is not None:
                raise ReadbackError(f"line {number}: second {keyword.upper()} in PIN {pin.name}")
            else:
                setattr(pin, keyword, values[0])

        else:
            keyword, values = match_line(GEOMETRY_LINES, line, number, state.upper())
            if keyword == "layer":
                layer = values[0]
            elif keyword == "rect":
                x0, y0, x1, y1 = (nm(float(value)) for value in values)
                if layer is None:
                    raise ReadbackError(f"line {number}: RECT before LAYER")
                if x1 <= x0 or y1 <= y0:
                    raise ReadbackError(f"line {number}: empty or inverted RECT")
                rects.append((layer, x0, y0, x1, y1))
            else:
                if not rects:
                    raise ReadbackError(f"line {number}: {state.upper()} without a RECT")
                state = "pin" if state == "port" else "macro"

    if not ended:
        raise ReadbackError(f"no END LIBRARY, text ends in {state}")
    if "version" not in seen:
        raise ReadbackError("no VERSION")
    return macros


def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: no such file")
    try:
        return parse_lef(path.read_text(encoding="ascii"))
    except ReadbackError as error:
        raise ReadbackError(f"{path}: {error}") from error
    except UnicodeDecodeError as error:
        raise ReadbackError(f"{path}: not ASCII text, {error}") from error


def only_macro(macros, cell):
    names = [macro.name for macro in macros]
    if names != [cell]:
        raise ReadbackError(f"macros {names}, expected exactly {cell}")
    return macros[0]


CASE_PIN_KEYS = {"name", "direction", "use", "shape", "layer", "rects_um"}


def case_rects(listed):
    return sorted((listed["layer"], *(nm(value) for value in rect)) for rect in listed["rects_um"])


def check_lef(macro, case):
    lef = case["lef"]
    statements = macro.statements

    assert statements["class"] == (lef["class"],), f"CLASS {statements['class']}"
    assert statements["site"] == (lef["site"],), f"SITE {statements['site']}"
    size = tuple(nm(float(value)) for value in statements["size"])
    assert size == tuple(nm(value) for value in lef["size_um"]), f"SIZE {statements['size']}"
    assert size == tuple(nm(value) for value in case["box_um"][2:]), "SIZE differs from the box"
    assert statements.get("foreign", (None,))[0] == case["cell"], f"FOREIGN {statements.get('foreign')}"
    assert statements.get("symmetry") == (lef["symmetry"],), f"SYMMETRY {statements.get('symmetry')}"

    for listed in lef["pins"]:
        assert set(listed) <= CASE_PIN_KEYS, f"case pin keys {sorted(set(listed) - CASE_PIN_KEYS)}"
    pins = [(pin.name, pin.direction, pin.use, pin.shape) for pin in macro.pins]
    expected = [(pin["name"], pin["direction"], pin["use"], pin.get("shape")) for pin in lef["pins"]]
    assert pins == expected, f"pins {pins}, expected {expected}"

    # Sorted lists leave the order free but still catch a doubled RECT
    for pin, listed in zip(macro.pins, lef["pins"]):
        rects, wanted = sorted(pin.rects), case_rects(listed)
        assert rects == wanted, f"PIN {pin.name} RECTs {rects} nm, expected {wanted} nm"
    assert bool(macro.obstruction) == lef["obs"], f"OBS present: {bool(macro.obstruction)}"


# ----------------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------------
# Metal2 tracks of the tech LEF (VERTICAL, PITCH 0.48, OFFSET 0), and the
# Metal1 pad of its Via1_YY.
METAL2_PITCH = 480
VIA1_PAD     = (210, 290)


def via1_landing(pin, width):
    """(x, y) of a Via1 pad wholly on the pin's Metal1, centred on a Metal2
    track inside the cell, or None."""
    metal = kdb.Region()
    for layer, x0, y0, x1, y1 in pin.rects:
        if layer == PIN_LAYER:
            metal.insert(kdb.Box(x0, y0, x1, y1))
    metal.merge()

    # A pad that fits can slide down until it sits on the bottom of a RECT
    bottoms = sorted({rect[2] for rect in pin.rects})
    half = VIA1_PAD[0] // 2
    for x in range(METAL2_PITCH, width, METAL2_PITCH):
        for y in bottoms:
            pad = kdb.Region(kdb.Box(x - half, y, x + half, y + VIA1_PAD[1]))
            if (pad - metal).is_empty():
                return x, y + VIA1_PAD[1] // 2
    return None


def check_pin_access(macro):
    width = nm(float(macro.statements["size"][0]))
    for pin in macro.pins:
        if pin.use == "SIGNAL":
            assert via1_landing(pin, width), f"PIN {pin.name} has no Via1 landing on a Metal2 track"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_pins_reach_metal2_tracks(cell):
    check_pin_access(only_macro(read_lef(LEF_DIR / f"{cell}.lef"), cell))


def signal_pin(*rects):
    return LefPin("A", "INPUT", "SIGNAL", None, [(PIN_LAYER, *rect) for rect in rects])


@pytest.mark.parametrize("rects, found", [
    ([(375, 1000, 585, 1290)], (480, 1145)),
    ([(375, 1000, 585, 1285)], None),
    ([(380, 1000, 585, 1290)], None),
    ([(400, 1000, 560, 3000)], None),
    ([(395, 1000, 605, 1290)], None),
    ([(-105, 1000, 105, 1290)], None),
    ([(1335, 1000, 1545, 1290)], None),
    ([(400, 500, 560, 1100), (375, 1100, 585, 1250), (375, 1250, 585, 1390)], (480, 1245)),
], ids=["pad", "pad 5 short", "pad 5 narrow", "bar without pad", "pad off track",
        "pad on the left edge", "pad on the right edge", "pad of two RECTs"])
def test_via1_landing(rects, found):
    assert via1_landing(signal_pin(*rects), 1440) == found


def test_via1_landing_ignores_other_layers():
    pin = LefPin("A", "INPUT", "SIGNAL", None, [("Metal2", 375, 1000, 585, 1290)])
    assert via1_landing(pin, 1440) is None


def test_pin_access_rejects_a_bare_signal_pin():
    macro = only_macro(parse_lef(GOOD_LEF), "jt_inv_1")
    macro.pins[0].rects = [(PIN_LAYER, 400, 1310, 560, 3090)]
    with pytest.raises(AssertionError):
        check_pin_access(macro)


# ----------------------------------------------------------------------------
# CDL ports
# ----------------------------------------------------------------------------
def parse_cdl_ports(text, cell):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    heads = [index for index, line in enumerate(lines)
             if [word.upper() for word in line.split()[:1]] == [".SUBCKT"] and line.split()[1:2] == [cell]]
    if len(heads) != 1:
        raise ReadbackError(f"{len(heads)} .SUBCKT {cell} lines, one expected")
    start = heads[0]
    ports = lines[start].split()[2:]
    if not ports:
        raise ReadbackError(f".SUBCKT {cell} has no ports")

    directions = {}
    closed = False
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".ENDS":
            closed = True
            break
        if words[0].upper() != "*.PININFO":
            continue
        for entry in words[1:]:
            name, colon, code = entry.rpartition(":")
            if not colon or not name or code.upper() not in CDL_DIRECTION:
                raise ReadbackError(f"garbled PININFO entry {entry!r}")
            directions[name] = CDL_DIRECTION[code.upper()]
    if not closed:
        raise ReadbackError(f".SUBCKT {cell} has no .ENDS")
    if not directions:
        raise ReadbackError(f".SUBCKT {cell} has no *.PININFO")
    if sorted(directions) != sorted(ports) or len(set(ports)) != len(ports):
        raise ReadbackError(f"PININFO names {sorted(directions)}, ports are {ports}")
    return [(name, directions[name]) for name in ports]


def check_pins_match_ports(macro, ports):
    pins = [(pin.name, pin.direction) for pin in macro.pins]
    assert pins == ports, f"LEF pins {pins}, CDL ports {ports}"


# ----------------------------------------------------------------------------
# Read-back of the built views
# ----------------------------------------------------------------------------
def test_every_cdl_cell_has_a_case():
    cases = sorted(path.stem for path in CASE_DIR.glob("*.toml"))
    assert CELLS, f"no CDL in {CDL_DIR}"
    assert cases == CELLS, f"cases {cases}, CDL cells {CELLS}"


@pytest.mark.parametrize("cell", CELLS)
def test_gds_readback(cell):
    check_gds(read_gds(built(BUILD_GDS / f"{cell}.gds")), load_case(cell))


@pytest.mark.parametrize("cell", CELLS)
def test_lef_readback(cell):
    macro = only_macro(read_lef(built(BUILD_LEF / f"{cell}.lef")), cell)
    check_lef(macro, load_case(cell))


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_readback(cell):
    macro = only_macro(read_lef(LEF_DIR / f"{cell}.lef"), cell)
    check_lef(macro, load_case(cell))


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_follow_cdl_ports(cell):
    macro = only_macro(read_lef(built(BUILD_LEF / f"{cell}.lef")), cell)
    ports = parse_cdl_ports((CDL_DIR / f"{cell}.cdl").read_text(), cell)
    check_pins_match_ports(macro, ports)


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_cover_their_labels(cell):
    macro = only_macro(read_lef(built(BUILD_LEF / f"{cell}.lef")), cell)
    view = read_gds(built(BUILD_GDS / f"{cell}.gds"))

    for pin in macro.pins:
        layers = {rect[0] for rect in pin.rects}
        assert layers == {PIN_LAYER}, f"PIN {pin.name} on {sorted(layers)}"
        spots = [(x, y) for text, layer, x, y in view.labels if text == pin.name and layer == TEXT_LAYER]
        assert spots, f"no {TEXT_LAYER} label {pin.name} in the GDS"
        for x, y in spots:
            assert any(x0 <= x <= x1 and y0 <= y <= y1 for _, x0, y0, x1, y1 in pin.rects), \
                f"label {pin.name} at ({x}, {y}) nm lies on no RECT of its pin"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_matches_build(cell):
    committed = LEF_DIR / f"{cell}.lef"
    assert committed.is_file(), f"{committed.relative_to(REPO_DIR)} missing"
    fresh = built(BUILD_LEF / f"{cell}.lef")

    old, new = committed.read_bytes(), fresh.read_bytes()
    if old != new:
        diff = difflib.unified_diff(old.decode(errors="replace").splitlines(),
                                    new.decode(errors="replace").splitlines(),
                                    str(committed.relative_to(REPO_DIR)),
                                    str(fresh.relative_to(REPO_DIR)), lineterm="")
        pytest.fail("committed LEF differs from the build\n" + "\n".join(diff))


# ----------------------------------------------------------------------------
# Helpers on damaged input
# ----------------------------------------------------------------------------
# The committed inverter LEF and CDL serve as good text, so these cases do
# not depend on the build.
GOOD_LEF = (LEF_DIR / "jt_inv_1.lef").read_text()
GOOD_CDL = (CDL_DIR / "jt_inv_1.cdl").read_text()


def test_helpers_accept_good_text():
    macro = only_macro(parse_lef(GOOD_LEF), "jt_inv_1")
    check_lef(macro, load_case("jt_inv_1"))
    check_pins_match_ports(macro, parse_cdl_ports(GOOD_CDL, "jt_inv_1"))


@pytest.mark.parametrize("old, new", [
    ("DIRECTION INPUT ;", "DIRECTON INPUT ;"),
    ("END LIBRARY\n", ""),
    ("END LIBRARY\n", "END LIBRARY\nMACRO extra\n"),
    ("  END A\n", "  END Y\n"),
    ("END jt_inv_1\n", ""),
    ("      LAYER Metal1 ;\n        RECT 0.400 1.310", "        RECT 0.400 1.310"),
    ("RECT 0.400 1.310 0.560 1.955 ;", "RECT 0.400 1.310 0.560 ;"),
    ("RECT 0.400 1.310 0.560 1.955 ;", "RECT 0.560 1.310 0.400 1.955 ;"),
    ("CLASS CORE ;", "CLASS CORE BOGUS ;"),
    ("  SITE JotileSite ;\n", ""),
    ("    USE SIGNAL ;\n", ""),
    ("SIZE 1.440 BY 5.040 ;", "SIZE 1.440 BY 5.040 ;\n  SIZE 1.440 BY 5.040 ;"),
    ("VERSION 5.8 ;", "VERSION 5.8"),
    ("  PIN Y\n", "  PIN A\n"),
    ("SYMMETRY X Y ;", "SYMMETRY X Z ;"),
    ("SYMMETRY X Y ;", "SYMMETRY ;"),
    ("SYMMETRY X Y ;", "SYMMETRY X Y"),
    ("SYMMETRY X Y ;", "SYMMETRY X Y ;\n  SYMMETRY X Y ;"),
    ("SHAPE ABUTMENT ;", "SHAPE ABUTTING ;"),
    ("SHAPE ABUTMENT ;", "SHAPE ABUTMENT"),
    ("SHAPE ABUTMENT ;", "SHAPE ABUTMENT ;\n    SHAPE ABUTMENT ;"),
    ("    USE SIGNAL ;\n    PORT\n", "    USE SIGNAL ;\n    PORT\n      SHAPE ABUTMENT ;\n"),
    ("RECT 0.400 1.310 0.560 1.955 ;", "RECT 0.400 1.310 0.560 1.9S5 ;"),
    ("RECT 0.400 1.310 0.560 1.955 ;", "RECT 0.400 1.310 0.560 1.955 3.100 ;"),
    ("RECT 0.400 1.310 0.560 1.955 ;", "RECT 0.400 1.310 0.560 1.955"),
    ("RECT 0.400 1.310 0.560 1.955 ;", "RECT 0.400 1.310 0.5605 1.955 ;"),
    ("        RECT 0.400 1.310 0.560 1.955 ;\n        RECT 0.375 1.955 0.585 2.245 ;\n"
     "        RECT 0.400 2.245 0.560 3.090 ;\n", ""),
], ids=["keyword", "no end", "after end", "pin end", "macro end", "rect first", "short rect",
        "inverted rect", "class", "no site", "no use", "size twice", "no semicolon",
        "pin twice", "symmetry word", "symmetry empty", "symmetry semicolon", "symmetry twice",
        "shape word", "shape semicolon", "shape twice", "shape in port", "rect letter",
        "long rect", "rect semicolon", "rect off grid", "empty port"])
def test_lef_parser_rejects_garbled_text(old, new):
    assert old in GOOD_LEF
    with pytest.raises(ReadbackError):
        parse_lef(GOOD_LEF.replace(old, new, 1))


EXTRA_PIN = """  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.500 1.310 1.660 3.090 ;
    END
  END B
END jt_inv_1
"""


@pytest.mark.parametrize("old, new", [
    ("SYMMETRY X Y ;", "SYMMETRY Y ;"),
    ("SYMMETRY X Y ;", "SYMMETRY X Y R90 ;"),
    ("  SYMMETRY X Y ;\n", ""),
    ("    USE POWER ;\n    SHAPE ABUTMENT ;\n", "    USE POWER ;\n"),
    ("    USE GROUND ;\n    SHAPE ABUTMENT ;\n", "    USE GROUND ;\n"),
    ("    USE SIGNAL ;\n", "    USE SIGNAL ;\n    SHAPE ABUTMENT ;\n"),
    ("END jt_inv_1\n", EXTRA_PIN),
], ids=["symmetry y", "symmetry r90", "no symmetry", "vdd shape", "vss shape", "signal shape",
        "extra pin"])
def test_lef_check_rejects_doctored_text(old, new):
    assert old in GOOD_LEF
    macro = only_macro(parse_lef(GOOD_LEF.replace(old, new, 1)), "jt_inv_1")
    with pytest.raises(AssertionError):
        check_lef(macro, load_case("jt_inv_1"))


# Pins in CDL order (A, Y, VDD, VSS), rects as (layer, x0, y0, x1, y1) in nm
def lef_rect_moved(pins):
    layer, x0, y0, x1, y1 = pins[0].rects[0]
    pins[0].rects[0] = (layer, x0, y0 + 5, x1, y1 + 5)


def lef_rect_wider(pins):
    layer, x0, y0, x1, y1 = pins[2].rects[-1]
    pins[2].rects[-1] = (layer, x0, y0, x1 + 5, y1)


def lef_rect_dropped(pins):
    del pins[2].rects[0]


def lef_rect_added(pins):
    pins[1].rects.append((PIN_LAYER, 0, 2000, 160, 2160))


def lef_rect_doubled(pins):
    pins[1].rects.append(pins[1].rects[0])


def lef_other_layer(pins):
    pins[1].rects = [("Metal2", *rect[1:]) for rect in pins[1].rects]


def lef_other_pin_rects(pins):
    pins[0].rects = list(pins[1].rects)


def lef_missing_pin(pins):
    del pins[1]


@pytest.mark.parametrize("change", [lef_rect_moved, lef_rect_wider, lef_rect_dropped, lef_rect_added,
                                    lef_rect_doubled, lef_other_layer, lef_other_pin_rects,
                                    lef_missing_pin])
def test_lef_check_rejects_doctored_pins(change):
    macro = only_macro(parse_lef(GOOD_LEF), "jt_inv_1")
    change(macro.pins)
    with pytest.raises(AssertionError):
        check_lef(macro, load_case("jt_inv_1"))


def case_symmetry_x(lef):
    lef["symmetry"] = "X"


def case_extra_pin(lef):
    lef["pins"].append({"name": "B", "direction": "INPUT", "use": "SIGNAL", "layer": "Metal1",
                        "rects_um": [[1.5, 1.31, 1.66, 3.09]]})


def case_missing_pin(lef):
    del lef["pins"][1]


def case_signal_shape(lef):
    lef["pins"][0]["shape"] = "ABUTMENT"


def case_extra_rect(lef):
    lef["pins"][0]["rects_um"].append([0.4, 3.09, 0.56, 3.2])


def case_missing_rect(lef):
    del lef["pins"][1]["rects_um"][1]


def case_rect_moved(lef):
    lef["pins"][2]["rects_um"][0][1] += 0.005


def case_other_layer(lef):
    lef["pins"][1]["layer"] = "Metal2"


def case_misspelt_key(lef):
    lef["pins"][0]["shapes"] = "ABUTMENT"


@pytest.mark.parametrize("change", [case_symmetry_x, case_extra_pin, case_missing_pin,
                                    case_signal_shape, case_extra_rect, case_missing_rect,
                                    case_rect_moved, case_other_layer, case_misspelt_key])
def test_lef_check_rejects_other_case(change):
    case = load_case("jt_inv_1")
    change(case["lef"])
    with pytest.raises(AssertionError):
        check_lef(only_macro(parse_lef(GOOD_LEF), "jt_inv_1"), case)


@pytest.mark.parametrize("text", ["", "\n", "garbage ;\n", GOOD_LEF[:len(GOOD_LEF) // 2]],
                         ids=["empty", "blank", "garbage", "cut"])
def test_lef_parser_rejects_short_text(text):
    with pytest.raises(ReadbackError):
        parse_lef(text)


def test_readers_reject_missing_files(tmp_path):
    with pytest.raises(ReadbackError):
        read_lef(tmp_path / "jt_inv_1.lef")
    with pytest.raises(ReadbackError):
        read_gds(tmp_path / "jt_inv_1.gds")


def test_lef_reader_rejects_binary(tmp_path):
    path = tmp_path / "jt_inv_1.lef"
    path.write_bytes(GOOD_LEF.encode().replace(b"PIN A", b"PIN \xff"))
    with pytest.raises(ReadbackError):
        read_lef(path)


@pytest.mark.parametrize("cut", [
    lambda data: b"",
    lambda data: data[:4],
    lambda data: data[:len(data) // 2],
    lambda data: data[:-4],
], ids=["empty", "header", "half", "no end"])
def test_gds_reader_rejects_cut_stream(tmp_path, cut):
    path = tmp_path / "cut.gds"
    path.write_bytes(cut(built(BUILD_GDS / "jt_inv_1.gds").read_bytes()))
    with pytest.raises(ReadbackError):
        read_gds(path)


def test_gds_reader_rejects_text(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text(GOOD_LEF)
    with pytest.raises(ReadbackError):
        read_gds(path)


def doctored_gds(tmp_path, change):
    layout = kdb.Layout()
    layout.read(str(built(BUILD_GDS / "jt_inv_1.gds")))
    change(layout, layout.top_cell())
    path = tmp_path / "doctored.gds"
    layout.write(str(path))
    return read_gds(path)


def add_metal(layout, top):
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 2000, 160, 2160))


def move_label(layout, top):
    shapes = top.shapes(layout.layer(8, 25))
    for shape in shapes.each():
        if shape.text_string == "A":
            shape.text = kdb.Text("A", kdb.Trans(kdb.Vector(750, 2300)))


def drop_boundary(layout, top):
    top.shapes(layout.layer(189, 4)).clear()


def grow_boundary(layout, top):
    top.shapes(layout.layer(189, 4)).insert(kdb.Box(0, 0, 2400, 5040))


def rename_top(layout, top):
    top.name = "jt_inv_2"


def text_on_drawing(layout, top):
    top.shapes(layout.layer(8, 0)).insert(kdb.Text("A", kdb.Trans(kdb.Vector(750, 2200))))


@pytest.mark.parametrize("change", [add_metal, move_label, drop_boundary, grow_boundary,
                                    rename_top, text_on_drawing])
def test_gds_check_rejects_doctored_layout(tmp_path, change):
    view = doctored_gds(tmp_path, change)
    with pytest.raises(AssertionError):
        check_gds(view, load_case("jt_inv_1"))


@pytest.mark.parametrize("old, new", [
    (".SUBCKT jt_inv_1 A Y VDD VSS", ".SUBCKT jt_inv_1 Y A VDD VSS"),
    ("A:I", "A:B"),
    (".SUBCKT jt_inv_1 A Y VDD VSS\n*.PININFO A:I",
     ".SUBCKT jt_inv_1 A B Y VDD VSS\n*.PININFO B:I A:I"),
    (".SUBCKT jt_inv_1 A Y VDD VSS\n*.PININFO A:I Y:O",
     ".SUBCKT jt_inv_1 A Y VDD\n+ VSS\n*.PININFO A:I Y:B"),
    (".SUBCKT jt_inv_1 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B",
     ".SUBCKT jt_inv_1 A Z VDD VSS\n*.PININFO A:I Z:O VDD:B VSS:B"),
], ids=["order", "direction", "extra port", "continued", "renamed"])
def test_pin_check_rejects_other_ports(old, new):
    assert old in GOOD_CDL
    macro = only_macro(parse_lef(GOOD_LEF), "jt_inv_1")
    ports = parse_cdl_ports(GOOD_CDL.replace(old, new), "jt_inv_1")
    with pytest.raises(AssertionError):
        check_pins_match_ports(macro, ports)


@pytest.mark.parametrize("old, new", [
    ("*.PININFO A:I Y:O VDD:B VSS:B\n", ""),
    ("A:I", "A:X"),
    ("A:I", "A"),
    ("VSS:B", ""),
    ("VSS:B", "VSS:B Q:I"),
    (".SUBCKT jt_inv_1", ".SUBCKT jt_inv_2"),
    (".ENDS", ""),
], ids=["no pininfo", "direction", "no colon", "port unnamed", "stray name", "no subckt",
        "no ends"])
def test_cdl_parser_rejects_garbled_text(old, new):
    assert old in GOOD_CDL
    with pytest.raises(ReadbackError):
        parse_cdl_ports(GOOD_CDL.replace(old, new), "jt_inv_1")
