# ============================================================================
# test_pin_access.py  Via1 access points of every signal pin
# ============================================================================
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "tests"))

import pin_access  # noqa: E402
from pin_access import PinAccessError  # noqa: E402

MISSES    = REPO_DIR / "tests" / "cases" / "pin_access" / "misses.toml"
BUILD_GDS = REPO_DIR / "build" / "gds"
LEF_DIR   = REPO_DIR / "lef"
CELLS     = pin_access.library_cells()

CELL      = "jt_cell"
TRACK_X   = 480
BAR       = (400, 1000, 560, 3000)
PAD       = (375, 1855, 585, 2145)
ONLY_Y    = 2000

METAL1      = pin_access.METAL1
METAL1_PIN  = pin_access.METAL1_PIN
METAL1_TEXT = pin_access.METAL1_TEXT
VIA1        = pin_access.VIA1
METAL2      = pin_access.METAL2


def load_misses():
    with open(MISSES, "rb") as file:
        rows = tomllib.load(file).get("miss", [])
    misses = {}
    for row in rows:
        key = (row.get("cell"), row.get("pin"))
        if set(row) != {"cell", "pin", "reason"} or not all(isinstance(value, str) and value for value in row.values()):
            raise ValueError(f"{MISSES.name}: row {row} needs a cell, a pin and a reason")
        if key in misses:
            raise ValueError(f"{MISSES.name}: {key[0]} {key[1]} listed twice")
        misses[key] = row["reason"]
    return misses


LISTED = load_misses()


def cell_case(cell):
    reasons = [f"{pin}: {reason}" for (listed, pin), reason in LISTED.items() if listed == cell]
    if not reasons:
        return cell
    return pytest.param(cell, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                      reason="; ".join(reasons)))


@pytest.fixture(scope="module")
def kit():
    try:
        return pin_access.read_kit()
    except PinAccessError as error:
        pytest.fail(str(error))


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------
def test_listed_misses_name_signal_pins():
    for cell, pin in LISTED:
        assert cell in CELLS, f"{MISSES.name} lists {cell}, which is not a library cell"
        pins = pin_access.signal_pins(LEF_DIR / f"{cell}.lef", cell)
        assert pin in pins, f"{MISSES.name} lists {cell} {pin}, which is not a signal pin"


# Listed misses: a cell with a listed pin fails on that pin and is an xfail.
# Any other pin without access, or a listed pin that gains one, fails outright.
@pytest.mark.parametrize("cell", [cell_case(cell) for cell in CELLS])
def test_every_signal_pin_has_access(kit, cell):
    pins = pin_access.signal_pins(LEF_DIR / f"{cell}.lef", cell)
    if not pins:
        pytest.skip(f"{cell} has no signal pin")
    gds = BUILD_GDS / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(REPO_DIR)} missing, run make gds first")

    found = {access.pin: access.points for access in pin_access.access_points(gds, pins, *kit)}
    missing = [pin for pin in pins if not found[pin]]
    unlisted = [pin for pin in missing if (cell, pin) not in LISTED]
    reached = [pin for pin in pins if (cell, pin) in LISTED and found[pin]]
    if unlisted:
        pytest.fail(f"{cell}: no access point on {', '.join(unlisted)}")
    if reached:
        pytest.fail(f"{cell}: listed {', '.join(reached)} now reached, drop from {MISSES.name}")
    assert not missing, f"{cell}: no access point on {', '.join(missing)}"


# ----------------------------------------------------------------------------
# Small cells
# ----------------------------------------------------------------------------
class Sketch:
    """A flat cell with pin A on the Metal2 track x = 0.48 um, drawn in nm."""

    def __init__(self, pin_shape=True):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        for rect in (BAR, PAD):
            self.box(METAL1, *rect)
            if pin_shape:
                self.box(METAL1_PIN, *rect)
        self.cell.shapes(self.layout.layer(*METAL1_TEXT)).insert(kdb.Text("A", kdb.Trans(TRACK_X, ONLY_Y)))

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.Box(x0, y0, x1, y1))

    def write(self, folder):
        path = Path(folder) / f"{CELL}.gds"
        self.layout.write(str(path))
        return path


def nm(value):
    return round(value * 1000)


def one_position(sketch, kit, inside=0):
    """Foreign Metal2 above and below y = ONLY_Y, leaving room for exactly
    the lowest Via1 Metal2 pad, less inside on its top side."""
    vias, _, rules = kit
    half = nm(min(via.metal2[3] for via in vias))
    space = nm(rules["Mn_b"])
    sketch.box(METAL2, 0, 0, 1000, ONLY_Y - half - space)
    sketch.box(METAL2, 0, ONLY_Y + half + space - inside, 1000, 4000)


def access_ys(path, kit):
    [access] = pin_access.access_points(path, ["A"], *kit)
    return [point.y for point in access.points]


def test_bare_pin_is_reached_along_its_bar(tmp_path, kit):
    ys = access_ys(Sketch().write(tmp_path), kit)
    assert ys == [y / 1000 for y in range(BAR[1], BAR[3] + 1, 5)]


@pytest.mark.parametrize("inside, expected", [(1, []), (0, [ONLY_Y / 1000])], ids=["inside Mn_b", "at Mn_b"])
def test_foreign_metal2_at_the_only_position(tmp_path, kit, inside, expected):
    sketch = Sketch()
    one_position(sketch, kit, inside)
    assert access_ys(sketch.write(tmp_path), kit) == expected


@pytest.mark.parametrize("inside, expected", [(1, []), (0, [ONLY_Y / 1000])], ids=["inside M1_b", "at M1_b"])
def test_foreign_metal1_at_the_only_position(tmp_path, kit, inside, expected):
    vias, _, rules = kit
    sketch = Sketch()
    one_position(sketch, kit)
    edge = TRACK_X + nm(min(via.metal1[2] for via in vias)) + nm(rules["M1_b"]) - inside
    sketch.box(METAL1, edge, 1000, edge + 160, 3000)
    assert access_ys(sketch.write(tmp_path), kit) == expected


@pytest.mark.parametrize("inside, expected", [(1, []), (0, [ONLY_Y / 1000])], ids=["inside V1_b", "at V1_b"])
def test_foreign_via1_at_the_only_position(tmp_path, kit, inside, expected):
    vias, _, rules = kit
    sketch = Sketch()
    one_position(sketch, kit)
    edge = TRACK_X + nm(max(via.cut[2] for via in vias)) + nm(rules["V1_b"]) - inside
    sketch.box(VIA1, edge, ONLY_Y - 95, edge + 190, ONLY_Y + 95)
    assert access_ys(sketch.write(tmp_path), kit) == expected


@pytest.mark.parametrize("joined", [True, False], ids=["own", "foreign"])
def test_metal2_over_the_pad_blocks_only_another_net(tmp_path, kit, joined):
    sketch = Sketch()
    sketch.box(METAL2, TRACK_X - 100, 1000, TRACK_X + 100, 3000)
    if joined:
        sketch.box(VIA1, TRACK_X - 95, ONLY_Y - 95, TRACK_X + 95, ONLY_Y + 95)
    ys = access_ys(sketch.write(tmp_path), kit)
    assert len(ys) == (len(range(BAR[1], BAR[3] + 1, 5)) if joined else 0)


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path, kit):
    with pytest.raises(PinAccessError, match="no such file"):
        pin_access.access_points(tmp_path / "none.gds", ["A"], *kit)


@pytest.mark.parametrize("damage", ["truncated", "overwritten"])
def test_garbled_gds_fails(tmp_path, kit, damage):
    path = Sketch().write(tmp_path)
    data = path.read_bytes()
    if damage == "truncated":
        data = data[:len(data) // 2]
    else:
        data = data[:40] + b"\xff" * 20 + data[60:]
    path.write_bytes(data)
    with pytest.raises(PinAccessError, match=CELL + ".gds"):
        pin_access.access_points(path, ["A"], *kit)


def test_label_without_pin_shape_fails(tmp_path, kit):
    with pytest.raises(PinAccessError, match="no pin shape"):
        pin_access.access_points(Sketch(pin_shape=False).write(tmp_path), ["A"], *kit)


def test_pin_without_label_fails(tmp_path, kit):
    with pytest.raises(PinAccessError, match="0 labels B"):
        pin_access.access_points(Sketch().write(tmp_path), ["B"], *kit)


def test_tech_lef_without_via1_fails(tmp_path):
    text = pin_access.kit_path(pin_access.TECH_LEF).read_text()
    stripped = re.sub(r"^\s*VIA\s+(Via1_\w+).*?^\s*END\s+\1\s*$", "", text,
                      flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert "Via1_XX" in text and "Via1_XX" not in stripped
    lef = tmp_path / "tech.lef"
    lef.write_text(stripped)
    with pytest.raises(PinAccessError, match="no VIA Via1_XX"):
        pin_access.read_kit(tech_lef=lef)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
CELL_LEF = f"""MACRO {CELL}
  PIN A
    USE SIGNAL ;
  END A
  PIN VDD
    USE POWER ;
  END VDD
END {CELL}
"""


def run(capsys, *arguments):
    code = pin_access.main([str(argument) for argument in arguments])
    return code, capsys.readouterr()


def test_command_prints_one_row_a_pin(tmp_path, capsys):
    Sketch().write(tmp_path)
    (tmp_path / f"{CELL}.lef").write_text(CELL_LEF)
    code, output = run(capsys, "--gds", tmp_path / "{cell}.gds", "--lef", tmp_path / "{cell}.lef", CELL)
    assert code == 0, output.err
    assert output.out.splitlines()[1].split() == [CELL, "A", "0.480", "401", "1.000", "3.000"]


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    (tmp_path / f"{CELL}.lef").write_text(CELL_LEF)
    code, output = run(capsys, "--gds", tmp_path / "{cell}.gds", "--lef", tmp_path / "{cell}.lef", CELL)
    assert code == 1
    assert "no such file" in output.err
