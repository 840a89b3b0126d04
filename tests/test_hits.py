# ============================================================================
# test_hits.py  hit bench decisions, parsing and search
# ============================================================================
import math
import os
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "seu"))

import hits  # noqa: E402
from hits import BenchError  # noqa: E402

VDD = 1.2
NETLIST = """* small latch stand-in
.subckt jt_dicelatch_1 D0 D1 G0 G1 Q0 Q1 VDD VSS
X0 a b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 b a VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X2 gb0 G0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
Cw0 a db0 1e-17
.ends jt_dicelatch_1
"""


def stored(bit, when, **changes):
    values = {f"{node.lower()}_{when}": level * VDD for node, level in hits.state_nodes(bit).items()}
    values.update(changes)
    return values


def hit_values(site, bit, before, swing_v, charge=hits.CHARGE, end_bit=None, **changes):
    key = "hit_" + site.lower()
    values = {f"{key}_before": before, f"{key}_max": before + swing_v, f"{key}_min": before,
              f"{key}_charge": charge}
    values.update(stored(bit, "before"))
    values.update(stored(bit if end_bit is None else end_bit, "end"))
    values.update(changes)
    return values


def make_run(site, bit, values, sense=1, charge=hits.CHARGE, phase="closed"):
    run = hits.Run("seu_latch", site, bit, phase, charge, {site: sense}, hits.HIT_START, hits.CHECK, bit)
    run.values = values
    return run


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_nets_of_the_cell_are_lower_case():
    nets = hits.subckt_nets(NETLIST)
    assert {"a", "b", "gb0", "db0", "vss", "vdd", "g0"} <= nets
    assert "gb1" not in nets


@pytest.mark.parametrize("old, new, message", [
    ("D0 D1 G0 G1 Q0 Q1 VDD VSS\n", "D1 D0 G0 G1 Q0 Q1 VDD VSS\n", "ports"),
    (".subckt jt_dicelatch_1", ".subckt jt_other", "no .subckt"),
    (".ends jt_dicelatch_1\n", "", "no .ends"),
    ("X2 gb0 G0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u", "X2 gb0 G0", "too few fields"),
    ("Cw0 a db0 1e-17", "Cw0 a", "too few fields"),
    ("Cw0 a db0 1e-17", "+ w=1u", "continuation"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(BenchError, match=message):
        hits.subckt_nets(NETLIST.replace(old, new))


def test_second_cell_definition_fails():
    with pytest.raises(BenchError, match="second"):
        hits.subckt_nets(NETLIST + NETLIST)


def test_pulse_integral_is_the_charge():
    amplitude = hits.pulse_amplitude()
    integral = amplitude * (hits.TAU_FALL - hits.TAU_RISE)
    assert integral == pytest.approx(hits.CHARGE, rel=1e-12)
    with pytest.raises(BenchError):
        hits.pulse_amplitude(tau_rise=hits.TAU_FALL, tau_fall=hits.TAU_RISE)


def test_deck_has_a_source_for_each_present_site_only(tmp_path):
    text = hits.write_deck(tmp_path / "header.spice", tmp_path / "cells.spice", ("A", "GB0"))
    assert "Vsa ha x1.a 0" in text and "Vsgb0 hgb0 x1.gb0 0" in text
    assert "x1.gb1" not in text and "@" not in text
    assert ".param sa=0 sgb0=0" in text


def test_unknown_phase_fails():
    with pytest.raises(BenchError, match="phase"):
        hits.stimulus("half", 1)


def test_values_are_read():
    output = ["Circuit: x\n", "value: a_end 1.19\n", "value: q0_end -2.5e-05\n"]
    assert hits.read_values(output, ["a_end", "q0_end"]) == {"a_end": 1.19, "q0_end": -2.5e-05}


@pytest.mark.parametrize("lines, message", [
    (["value: a_end 1.19"], "lacks q0_end"),
    (["value: a_end 1.19", "value: q0_end"], "garbled"),
    (["value: a_end 1.19", "value: q0_end 1,2"], "no number"),
    (["value: a_end 1.19", "value: q0_end nan"], "nan"),
    (["value: a_end 1.19", "value: a_end 1.19", "value: q0_end 0"], "twice"),
    (["value: a_end 1.19", "value: b_end 0", "value: q0_end 0"], "unexpected"),
    (["Error: measure  q0_end  (FIND) : out of interval", "value: a_end 1.19", "value: q0_end 0"], "out of interval"),
    (["meas q0_end failed", "value: a_end 1.19", "value: q0_end 0"], "failed"),
])
def test_bad_output_fails(lines, message):
    with pytest.raises(BenchError, match=message):
        hits.read_values([line + "\n" for line in lines], ["a_end", "q0_end"])


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("voltage, level", [(0.0, 0), (0.12, 0), (0.121, None), (0.6, None), (1.079, None), (1.08, 1)])
def test_rail_band_is_ten_percent(voltage, level):
    assert hits.rail(voltage, VDD) == level


def test_sense_pushes_away_from_the_near_rail():
    assert hits.sense(0.05, VDD) == 1
    assert hits.sense(1.15, VDD) == -1
    assert hits.sense(0.59, VDD) == 1
    assert hits.sense(0.61, VDD) == -1


def test_hit_that_keeps_the_bit_holds():
    verdict = hits.judge(make_run("A", 1, hit_values("A", 1, 1.2, 1.0), sense=-1), VDD)
    assert not verdict.flip and verdict.sound


def test_hit_that_flips_the_bit_is_a_flip():
    verdict = hits.judge(make_run("A", 1, hit_values("A", 1, 1.2, 1.0, end_bit=0), sense=-1), VDD)
    assert verdict.flip and verdict.sound


def test_one_node_off_at_the_end_is_a_flip():
    values = hit_values("A", 0, 0.0, 1.0, c_end=1.2)
    assert hits.judge(make_run("A", 0, values), VDD).flip


def test_undecided_end_is_a_flip_never_a_hold():
    values = hit_values("A", 0, 0.0, 1.0, q1_end=0.6)
    verdict = hits.judge(make_run("A", 0, values), VDD)
    assert verdict.flip and "Q1?" in verdict.notes[-1]


def test_cell_that_did_not_hold_before_the_pulse_is_a_flip():
    values = hit_values("A", 0, 0.0, 1.0, b_before=0.0)
    verdict = hits.judge(make_run("A", 0, values), VDD)
    assert verdict.flip and "before the pulse" in verdict.notes[-1]


@pytest.mark.parametrize("before, swing_v, sense, sound", [
    (0.0, 0.30, 1, True),
    (0.0, 0.299, 1, False),
    (0.121, 1.0, 1, False),
    (0.12, 1.0, 1, True),
    (0.0, 1.0, -1, False),
])
def test_site_must_start_at_a_rail_and_swing(before, swing_v, sense, sound):
    verdict = hits.judge(make_run("GB0", 0, hit_values("GB0", 0, before, swing_v), sense=sense), VDD)
    assert verdict.sound == sound


def test_small_swing_is_only_judged_at_full_charge():
    run = make_run("A", 0, hit_values("A", 0, 0.0, 0.01, charge=5e-15), charge=5e-15)
    assert hits.judge(run, VDD).sound


@pytest.mark.parametrize("carried, fails", [(1.0099e-12, False), (1.0101e-12, True), (0.9899e-12, True), (-1.0e-12, False)])
def test_pulse_charge_is_held_to_one_percent(carried, fails):
    run = make_run("A", 0, hit_values("A", 0, 0.0, 1.0, charge=carried))
    if fails:
        with pytest.raises(BenchError, match="carried"):
            hits.judge(run, VDD)
    else:
        hits.judge(run, VDD)


# ----------------------------------------------------------------------------
# ngspice session, on a plain RC so that no kit model is needed
# ----------------------------------------------------------------------------
RC_DECK = """* rc
.param r=1k
V1 in 0 pulse(0 1 0 1p 1p 1n 2n)
R1 in out {r}
C1 out 0 1p
.end
"""


def test_session_runs_a_sweep_in_one_process(tmp_path):
    session = hits.Session(tmp_path / "rc", RC_DECK, os.environ["PDK_ROOT"])
    try:
        measure = [hits.Measure("out_end", "at", "out", 0.9e-9)]
        fast = session.run({"r": 100}, 1e-9, measure)["out_end"]
        slow = session.run({"r": 1000}, 1e-9, measure)["out_end"]
        assert fast == pytest.approx(1 - math.exp(-9), abs=1e-3)
        assert slow == pytest.approx(1 - math.exp(-0.9), abs=1e-2)
        with pytest.raises(BenchError):
            session.run({"r": 100}, 1e-9, [hits.Measure("gone", "at", "nowhere", 0.5e-9)])
        assert session.transients == 3
    finally:
        session.close()


def test_session_on_a_broken_deck_fails(tmp_path):
    session = hits.Session(tmp_path / "broken", RC_DECK.replace(".param r=1k\n", ".include missing.spice\n"), os.environ["PDK_ROOT"])
    try:
        with pytest.raises(BenchError):
            session.run({}, 1e-9, [hits.Measure("out_end", "at", "out", 0.9e-9)])
    finally:
        session.close()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def arguments(tmp_path, netlist, vdd="1.2"):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return ["hits.py", "latch", "--netlist", str(netlist), "--header", str(header),
            "--dir", str(tmp_path / "run"), "--vdd", vdd]


def test_missing_netlist_fails(tmp_path, capsys):
    assert hits.main(arguments(tmp_path, tmp_path / "none.spice")) == 1
    assert "missing" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("jt_dicelatch_1", "jt_inv_1"))
    assert hits.main(arguments(tmp_path, netlist)) == 1
    assert "no .subckt" in capsys.readouterr().err


def test_supply_out_of_range_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert hits.main(arguments(tmp_path, netlist, vdd="3.3")) == 1
    assert "core supply" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert hits.main(arguments(tmp_path, netlist)) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
