# ============================================================================
# test_qcrit_hand.py  kit latch critical charge against C x swing
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "seu"))

import qcrit_hand  # noqa: E402
from hits import BenchError  # noqa: E402

EXTRACTED = REPO_DIR / "build" / "extracted" / "sg13g2_dlhq_1.spice"
MODELS    = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

NETLIST = """* stand-in
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
X0 qint gb n9 VSS sg13_lv_nmos ad=0.1p pd=1.2u as=50f ps=0.6u w=0.42u l=0.13u
X1 qb qint VDD VDD sg13_lv_pmos ad=0.3p pd=2.9u as=0.3p ps=2.9u w=1.12u l=0.13u
Cw0 qint VSS 1e-15
Cw1 qb qint 0.5f
Cw2 qb VSS 2e-15
.ends sg13g2_dlhq_1
"""


# ----------------------------------------------------------------------------
# Capacitance by hand
# ----------------------------------------------------------------------------
def test_capacitance_parts_follow_the_cards():
    nmos, pmos = qcrit_hand.CARDS["sg13_lv_nmos"], qcrit_hand.CARDS["sg13_lv_pmos"]
    parts = qcrit_hand.node_capacitance(NETLIST)
    assert parts["wiring"] == pytest.approx(1.5e-15)
    junction = nmos.bottom * 0.1e-12 + nmos.sti * (1.2e-6 - 0.42e-6) + nmos.gate * 0.42e-6
    assert parts["junction"] == pytest.approx(junction)
    assert parts["gate"] == pytest.approx(qcrit_hand.EPSILON_OX / pmos.tox * 1.12e-6 * 0.13e-6)


def test_gate_capacitance_is_near_fifteen_ff_per_square_micron():
    per_um2 = qcrit_hand.EPSILON_OX / qcrit_hand.CARDS["sg13_lv_nmos"].tox * 1e-12
    assert 14e-15 < per_um2 < 17e-15


@pytest.mark.parametrize("old, new, message", [
    ("w=0.42u l=0.13u\nX1", "l=0.13u\nX1", "no w"),
    ("ad=0.1p", "ad=0.1x", "no number"),
    ("sg13_lv_pmos ad=0.3p", "sg13_hv_pmos ad=0.3p", "is not a"),
    ("sg13g2_dlhq_1 Q D", "sg13g2_other Q D", "no .subckt"),
    ("Cw1 qb qint 0.5f", "Cw1 qb", "too few"),
    (".ends sg13g2_dlhq_1\n", "", "no .ends"),
    ("Cw2 qb VSS 2e-15", "+ w=1u", "continuation"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(BenchError, match=message):
        qcrit_hand.node_capacitance(NETLIST.replace(old, new))


def test_second_cell_definition_fails():
    with pytest.raises(BenchError, match="second"):
        qcrit_hand.node_capacitance(NETLIST + NETLIST)


def test_net_without_capacitance_fails():
    with pytest.raises(BenchError, match="no capacitance"):
        qcrit_hand.node_capacitance(NETLIST, node="n7")


@pytest.mark.parametrize("measured, within", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_ratio_limit_on_both_sides(measured, within):
    assert qcrit_hand.ratio_within(measured, 1.0) == within


def test_hand_figure_must_be_positive():
    with pytest.raises(BenchError):
        qcrit_hand.ratio_within(1.0, 0.0)


# ----------------------------------------------------------------------------
# The kit latch, extracted, at the typical corner
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make extract"
    folder = tmp_path_factory.mktemp("qcrit_hand")
    header = folder / "header.spice"
    header.write_text(f".lib {Path(os.environ['PDK_ROOT']) / MODELS} mos_tt\n.temp 25\n.param vdd=1.2\n")
    done = subprocess.run([sys.executable, str(REPO_DIR / "seu" / "qcrit_hand.py"), "--netlist", str(EXTRACTED),
                           "--header", str(header), "--dir", str(folder), "--vdd", "1.2"],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    assert len(values) == 6, done.stdout
    return values


@pytest.mark.parametrize("bit", [0, 1])
def test_charge_is_capacitance_times_the_swing_at_qcrit(figures, bit):
    assert qcrit_hand.ratio_within(figures[f"swing_ratio_stored{bit}"], 1.0)


# Listed miss: the node must swing well past the trip point before the loop
# takes over, because the restoring devices keep pulling while qint_b moves.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="qcrit is 1.6 to 1.9 x C x (swing to the trip point) at typ")
@pytest.mark.parametrize("bit", [0, 1])
def test_charge_is_capacitance_times_the_swing_to_the_trip_point(figures, bit):
    assert qcrit_hand.ratio_within(figures[f"trip_ratio_stored{bit}"], 1.0)
