# ============================================================================
# test_spacing.py  node spacing traced by seu/spacing.py
# ============================================================================
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
SCRIPT   = REPO_DIR / "seu" / "spacing.py"
sys.path.insert(0, str(REPO_DIR / "seu"))

import spacing  # noqa: E402

CELL = "jt_cell"

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
VIA1        = (19, 0)
METAL2      = (10, 0)

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Sketch:
    """A flat cell drawn in nm."""

    def __init__(self, name=CELL):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.Box(x1, y1, x2, y2))

    def polygon(self, layer, points):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.Polygon([kdb.Point(*p) for p in points]))

    def label(self, name, x, y):
        self.cell.shapes(self.layout.layer(*METAL1_TEXT)).insert(kdb.Text(name, kdb.Trans(x, y)))

    def contact(self, x, y, metal=METAL1):
        """Cont at (x, y) with its Metal1 landing."""
        self.box(CONT, x - 80, y - 80, x + 80, y + 80)
        self.box(metal, x - 200, y - 200, x + 200, y + 200)

    def node(self, name, x, y, metal=METAL1):
        """A 1000 x 600 diffusion at (x, y), contacted and labelled."""
        self.box(ACTIV, x, y, x + 1000, y + 600)
        self.contact(x + 500, y + 300, metal)
        self.label(name, x + 500, y + 300)

    def write(self, folder, name=None):
        path = Path(folder) / f"{name or self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def run(*arguments):
    """Exit code of one in-process run."""
    try:
        code = spacing.main([str(argument) for argument in arguments])
    except SystemExit as stop:
        code = stop.code
    return code


def measure(capsys, *arguments):
    code = run(*arguments)
    out = capsys.readouterr().out
    figures = dict(match.groups() for match in map(FIGURE.match, out.splitlines()) if match)
    return code, figures, out


def two_nodes(folder, dx, dy=0):
    """Nodes A and B whose diffusions are dx apart in x and dy in y, in nm."""
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.node("B", 1000 + dx, 600 + dy if dy else 0)
    return sketch.write(folder)


# ----------------------------------------------------------------------------
# Limits and rounding
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gap_nm, printed", [(2995, "2.995"), (3005, "3.005")])
def test_gap_either_side_of_limit(tmp_path, capsys, gap_nm, printed):
    gds = two_nodes(tmp_path, gap_nm)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", "--pair", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": printed, "min_buffer_pair_um": printed}


def test_diagonal_just_under_limit_rounds_down(tmp_path, capsys):
    # sqrt(1707^2 + 2467^2) = sqrt(8999938) = 2999.99 nm
    gds = two_nodes(tmp_path, 1707, 2467)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "2.999"}


# ----------------------------------------------------------------------------
# Least of several
# ----------------------------------------------------------------------------
def row_of_nodes(folder, names, gaps, name=CELL, reverse=False):
    """Nodes in a row along x, each pair of neighbours the given gap apart."""
    sketch = Sketch(name)
    places = [0]
    for gap in gaps:
        places.append(places[-1] + 1000 + gap)
    order = list(zip(names, places))
    for node, x in reversed(order) if reverse else order:
        sketch.node(node, x, 0)
    return sketch.write(folder)


@pytest.mark.parametrize("nodes", ["A,B,C,D", "D,C,B,A", "C,A,D,B"])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_node_gap_in_any_order(tmp_path, capsys, nodes, reverse):
    gds = row_of_nodes(tmp_path, "ABCD", [4000, 3200, 5000], reverse=reverse)
    code, figures, out = measure(capsys, "--gds", gds, "--latch", f"{CELL}:{nodes}")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.200"}
    assert len([line for line in out.splitlines() if line.startswith("latch")]) == 6


@pytest.mark.parametrize("first, second", [("P", "Q"), ("Q", "P")])
def test_least_buffer_pair_in_both_orders(tmp_path, capsys, first, second):
    sketch = Sketch()
    sketch.node("P0", 0, 0)
    sketch.node("P1", 1000 + 3600, 0)
    sketch.node("Q0", 0, 5000)
    sketch.node("Q1", 1000 + 3100, 5000)
    gds = sketch.write(tmp_path)
    code, figures, out = measure(capsys, "--gds", gds,
                                 "--pair", f"{CELL}:{first}0,{first}1", "--pair", f"{CELL}:{second}0,{second}1")
    assert code == 0
    assert figures == {"min_buffer_pair_um": "3.100"}
    rows = [line.split() for line in out.splitlines() if line.startswith("pair")]
    assert sorted(rows) == [["pair", CELL, "P0", "P1", "3.600", "um"], ["pair", CELL, "Q0", "Q1", "3.100", "um"]]


@pytest.mark.parametrize("order", [("jt_one", "jt_two"), ("jt_two", "jt_one")])
def test_least_over_cells_in_both_orders(tmp_path, capsys, order):
    row_of_nodes(tmp_path, "AB", [3400], name="jt_one")
    row_of_nodes(tmp_path, "AB", [3300], name="jt_two")
    latches = [argument for cell in order for argument in ("--latch", f"{cell}:A,B")]
    code, figures, _ = measure(capsys, "--gds", tmp_path / "{cell}.gds", *latches)
    assert code == 0
    assert figures == {"min_same_latch_um": "3.300"}


@pytest.mark.parametrize("order", [("MA,MB", "SA,SB"), ("SA,SB", "MA,MB")])
def test_two_latches_of_one_cell(tmp_path, capsys, order):
    # MB and SA sit 1.0 um apart, which only a pair across the latches would see.
    gds = row_of_nodes(tmp_path, ["MA", "MB", "SA", "SB"], [3700, 1000, 3500])
    latches = [argument for nodes in order for argument in ("--latch", f"{CELL}:{nodes}")]
    code, figures, _ = measure(capsys, "--gds", gds, *latches)
    assert code == 0
    assert figures == {"min_same_latch_um": "3.500"}


@pytest.mark.parametrize("widths", [(1000, 1100), (1100, 1000)])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_over_pieces_of_one_net(tmp_path, capsys, widths, reverse):
    # A has two drains joined by Metal1, and the wider one is nearer to B.
    sketch = Sketch()
    pieces = [(0, widths[0]), (3000, widths[1])]
    for y, width in reversed(pieces) if reverse else pieces:
        sketch.box(ACTIV, 0, y, width, y + 600)
        sketch.contact(500, y + 300)
    sketch.box(METAL1, 300, 100, 700, 3500)
    sketch.label("A", 500, 300)
    sketch.box(ACTIV, 4600, 0, 5600, 3600)
    sketch.contact(5100, 1800)
    sketch.label("B", 5100, 1800)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.500"}


# ----------------------------------------------------------------------------
# Series midpoints
# ----------------------------------------------------------------------------
def series_node(sketch, name, midpoints, far_contact=False):
    """A contacted 1 um drain at x = 0 with `midpoints` series gates to its
    right, each followed by a 0.5 um diffusion. Returns the right Activ edge."""
    sketch.node(name, 0, 0)
    x = 1000
    for index in range(midpoints):
        sketch.box(ACTIV, x, 0, x + 630, 600)
        sketch.box(GATPOLY, x, -180, x + 130, 780)
        x += 630
    if far_contact:
        sketch.contact(x - 250, 300)
    return x


@pytest.mark.parametrize("midpoints", [1, 2])
def test_midpoint_nearer_than_its_node(tmp_path, capsys, midpoints):
    # A's drain is 3.1 um + the stack from B, its last midpoint 3.1 um.
    sketch = Sketch()
    edge = series_node(sketch, "A", midpoints)
    sketch.node("B", edge + 3100, 0)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", "--pair", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.100", "min_buffer_pair_um": "3.100"}


def test_contacted_diffusion_across_gate_stays_out(tmp_path, capsys):
    # The far side of A's gate has a contact (a rail or another net), so A
    # ends at its drain, 1.13 um + 0.5 um + 3.1 um from B.
    sketch = Sketch()
    edge = series_node(sketch, "A", 1, far_contact=True)
    sketch.node("B", edge + 3100, 0)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.730"}


@pytest.mark.parametrize("broken, message", [("label", "no label B"), ("file", "no such file")])
def test_series_node_missing_label_or_file_fails(tmp_path, capsys, broken, message):
    sketch = Sketch()
    edge = series_node(sketch, "A", 2)
    if broken == "label":
        sketch.box(ACTIV, edge + 3100, 0, edge + 4100, 600)
        sketch.contact(edge + 3600, 300)
    else:
        sketch.node("B", edge + 3100, 0)
    gds = sketch.write(tmp_path)
    if broken == "file":
        gds.unlink()
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", message=message)


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
def test_diagonal_gap_by_hand(tmp_path, capsys):
    # A spans (0, 0) to (1000, 600) and B starts at (2200, 3500), so
    # dx = 1.2 um, dy = 2.9 um and sqrt(1.44 + 8.41) = 3.13847 um.
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.node("B", 2200, 3500)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.138"}


def test_slanted_edge_by_hand(tmp_path, capsys):
    # The corner (3000, 3000) of B lies 3000 / sqrt(2) = 2121.32 nm from the
    # slanted edge x + y = 3000 of A.
    sketch = Sketch()
    sketch.polygon(ACTIV, [(0, 0), (3000, 0), (0, 3000)])
    sketch.contact(800, 800)
    sketch.label("A", 800, 800)
    sketch.box(ACTIV, 3000, 3000, 4000, 4000)
    sketch.contact(3500, 3500)
    sketch.label("B", 3500, 3500)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "2.121"}


def test_gate_splits_drain_from_source(tmp_path, capsys):
    # A's transistor spans x 0 to 2000 with its gate at 900 to 1030, and A
    # contacts the drain side only. B ends at x = -1000, which is 1.0 um from
    # the source side and 2.03 um from A's drain. The gate is driven by B.
    sketch = Sketch()
    sketch.box(ACTIV, 0, 0, 2000, 600)
    sketch.box(GATPOLY, 900, -180, 1030, 1200)
    sketch.contact(1500, 300)
    sketch.label("A", 1500, 300)
    sketch.contact(400, 300)
    sketch.label("VSS", 400, 300)
    sketch.node("B", -2000, 0)
    sketch.contact(965, 1100)
    sketch.box(METAL1, -1700, 900, 1165, 1300)
    sketch.box(METAL1, -1700, 100, -1300, 1300)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "2.030"}

    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:VSS,B")
    assert figures == {"min_same_latch_um": "1.000"}


def test_metal1_over_diffusion_needs_cont(tmp_path, capsys):
    # B's Metal1 runs across C's diffusion without a Cont, so B and C stay
    # apart and C is 3.4 um from A.
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.node("B", 0, 4000)
    sketch.node("C", 4400, 0)
    sketch.box(METAL1, 300, 4100, 5380, 4500)
    sketch.box(METAL1, 5200, -100, 5380, 4500)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B,C")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.400"}


def remote_node(folder, with_metal2=True):
    # Label A sits on a Metal1 island at x = 0 with no contact. Via1, Metal2
    # and Via1 carry it to a diffusion at x = 20 um, 3.3 um from B.
    sketch = Sketch()
    sketch.box(METAL1, -300, 2700, 300, 3300)
    sketch.label("A", 0, 3000)
    sketch.box(VIA1, -95, 2905, 95, 3095)
    if with_metal2:
        sketch.box(METAL2, -300, 2800, 20800, 3200)
    sketch.box(VIA1, 20405, 2905, 20595, 3095)
    sketch.box(ACTIV, 20000, 0, 21000, 600)
    sketch.contact(20500, 300)
    sketch.box(METAL1, 20300, 100, 20700, 3300)
    sketch.node("B", 20000 + 1000 + 3300, 0)
    return sketch.write(folder)


def test_net_traced_through_metal2(tmp_path, capsys):
    gds = remote_node(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.300"}


def test_label_on_metal1_pin(tmp_path, capsys):
    sketch = Sketch()
    sketch.node("A", 0, 0, metal=METAL1_PIN)
    sketch.node("B", 4250, 0)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.250"}


def test_command_line_from_root(tmp_path):
    two_nodes(tmp_path, 3520)
    done = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(tmp_path / "{cell}.gds"),
                           "--latch", f"{CELL}:A,B", "--pair", f"{CELL}:A,B"],
                          cwd=REPO_DIR, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "min_same_latch_um = 3.520" in done.stdout.splitlines()
    assert "min_buffer_pair_um = 3.520" in done.stdout.splitlines()


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def assert_fails(capsys, *arguments, message=""):
    code = run(*arguments)
    captured = capsys.readouterr()
    assert code not in (0, None)
    assert captured.out == ""
    assert message in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert_fails(capsys, "--gds", tmp_path / "absent.gds", "--latch", f"{CELL}:A,B", message="no such file")


def test_random_bytes_fail(tmp_path, capsys):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fails(capsys, "--gds", path, "--latch", f"{CELL}:A,B", message="not a GDS file")


def test_gds_header_then_noise_fails(tmp_path, capsys):
    path = tmp_path / "noise.gds"
    path.write_bytes(spacing.GDS_HEADER + random.Random(8).randbytes(4096))
    assert_fails(capsys, "--gds", path, "--latch", f"{CELL}:A,B")


@pytest.mark.parametrize("keep", [0.25, 0.5, 0.75, 0.99])
def test_truncated_gds_fails(tmp_path, capsys, keep):
    whole = two_nodes(tmp_path, 3500).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:int(len(whole) * keep)])
    assert_fails(capsys, "--gds", path, "--latch", f"{CELL}:A,B")


def test_missing_cell_fails(tmp_path, capsys):
    gds = two_nodes(tmp_path, 3500)
    assert_fails(capsys, "--gds", gds, "--latch", "jt_other:A,B", message="no cell jt_other")


def test_missing_label_fails(tmp_path, capsys):
    gds = two_nodes(tmp_path, 3500)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B,C", message="no label C")


def test_label_on_no_metal_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.node("B", 4000, 0)
    sketch.label("C", 4501, -200)
    gds = sketch.write(tmp_path)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B,C", message="lies on no Metal1")


def test_label_one_unit_off_metal_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.box(ACTIV, 4000, 0, 5000, 600)
    sketch.contact(4500, 300)
    sketch.label("B", 4701, 300)
    gds = sketch.write(tmp_path)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", message="lies on no Metal1")


def test_label_on_metal_edge_is_read(tmp_path, capsys):
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.box(ACTIV, 4000, 0, 5000, 600)
    sketch.contact(4500, 300)
    sketch.label("B", 4700, 500)
    gds = sketch.write(tmp_path)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B")
    assert code == 0
    assert figures == {"min_same_latch_um": "3.000"}


def test_net_without_diffusion_fails(tmp_path, capsys):
    gds = remote_node(tmp_path, with_metal2=False)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", message="reaches no diffusion")


def test_gate_only_net_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.box(GATPOLY, 4000, 0, 4400, 600)
    sketch.contact(4200, 300)
    sketch.label("B", 4200, 300)
    gds = sketch.write(tmp_path)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", message="reaches no diffusion")


def test_two_labels_on_one_net_fail(tmp_path, capsys):
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.node("B", 4000, 0)
    sketch.node("C", 8000, 0)
    sketch.box(METAL1, 500, 250, 4500, 350)
    gds = sketch.write(tmp_path)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:C,A,B", message="labels A and B are one net")
    assert_fails(capsys, "--gds", gds, "--pair", f"{CELL}:A,B", message="labels A and B are one net")


def test_one_label_on_two_nets_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.node("B", 4000, 0)
    sketch.node("C", 8000, 0)
    sketch.label("A", 8500, 300)
    gds = sketch.write(tmp_path)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", message="2 separate nets")


@pytest.mark.parametrize("arguments", [
    ["--latch", f"{CELL}:A"],
    ["--latch", f"{CELL}:A,A"],
    ["--latch", f"{CELL}:A,,B"],
    ["--latch", "A,B"],
    ["--latch", ":A,B"],
    ["--pair", f"{CELL}:A"],
    ["--pair", f"{CELL}:A,B,C"],
    [],
])
def test_bad_command_line_fails(tmp_path, capsys, arguments):
    gds = row_of_nodes(tmp_path, "ABC", [3500, 3500])
    assert_fails(capsys, "--gds", gds, *arguments)


def test_failing_command_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(tmp_path / "{cell}.gds"),
                           "--latch", f"{CELL}:A,B"],
                          cwd=REPO_DIR, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "no such file" in done.stderr


# ----------------------------------------------------------------------------
# Names against the extracted netlist
# ----------------------------------------------------------------------------
NETLIST = REPO_DIR / "tests" / "cases" / "spacing" / "jt_cell.spice"


def test_names_found_in_netlist(tmp_path, capsys):
    gds = two_nodes(tmp_path, 3500)
    code, figures, _ = measure(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", "--netlist", NETLIST)
    assert code == 0
    assert figures["min_same_latch_um"] == "3.500"


def test_name_missing_from_netlist_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.node("A", 0, 0)
    sketch.node("Z", 4500, 0)
    gds = sketch.write(tmp_path)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,Z", "--netlist", NETLIST,
                 message="has no net Z")


def test_cell_missing_from_netlist_fails(tmp_path, capsys):
    gds = two_nodes(tmp_path, 3500)
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.read_text().replace("jt_cell", "jt_other"))
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", "--netlist", netlist,
                 message="no subcircuit jt_cell")


def test_missing_netlist_fails(tmp_path, capsys):
    gds = two_nodes(tmp_path, 3500)
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", "--netlist", tmp_path / "none.spice")


@pytest.mark.parametrize("line", ["+ w=1u", "Q0 a b c npn", ".subckt"])
def test_garbled_netlist_fails(tmp_path, capsys, line):
    gds = two_nodes(tmp_path, 3500)
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(NETLIST.read_text().replace("Cw0 b VSS 1.2e-16", line))
    assert_fails(capsys, "--gds", gds, "--latch", f"{CELL}:A,B", "--netlist", netlist)


def test_net_only_on_a_capacitor_is_read():
    nets = spacing.netlist_nets("\n.subckt c P\nCw0 q P 1e-16\n.ends\n", "c")
    assert nets == {"p", "q"}
