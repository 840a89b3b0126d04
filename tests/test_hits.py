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


LATCH    = hits.LATCH
REGISTER = hits.REGISTER
CLOSED   = LATCH.phases[0]
CK_LOW   = REGISTER.phases[0]
CK_HIGH  = REGISTER.phases[1]


def stored(cell, phase, bit, key, when, **changes):
    at = phase.hit - hits.BEFORE if when == "before" else phase.check
    values = {f"{name.lower()}_{key}_{when}": level * VDD for name, level in cell.expected(phase, bit, at).items()}
    values.update(changes)
    return values


def make_hit(site, bit, before, swing_v, sense=1, charge=hits.CHARGE, carried=None, cell=LATCH, phase=CLOSED,
             end_bit=None, **changes):
    copy = hits.Copy(1, (site,), charge)
    values = {"hit_k1_before": before, "hit_k1_max": before + swing_v, "hit_k1_min": before,
              "hit_k1_charge": charge if carried is None else carried}
    values.update(stored(cell, phase, bit, "k1", "before"))
    values.update(stored(cell, phase, bit if end_bit is None else end_bit, "k1", "end"))
    values.update(changes)
    return hits.Hit(copy, 0, phase, bit, sense, values)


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
    copies = [hits.Copy(1, ("A", "GB0"), hits.CHARGE)]
    text = hits.write_deck(tmp_path / "header.spice", tmp_path / "cells.spice", LATCH, CLOSED, 0, copies)
    assert "Vsk1_0 hk1_0 x1.a 0" in text and "Vsk1_1 hk1_1 x1.gb0 0" in text
    assert "x1.gb1" not in text and "@" not in text
    assert ".param qk1=1e-12 sk1_0=0 sk1_1=0" in text
    assert "VG0 G0 0 pwl(0 {vdd} 6e-10 {vdd} 6.2e-10 0)" in text
    assert "VD1 D1 0 pwl(0 0 9e-10 0 9.2e-10 {vdd})" in text


def test_deck_with_two_copies_strikes_each_on_its_own_sources(tmp_path):
    copies = [hits.Copy(index + 1, ("A", "B"), hits.CHARGE) for index in range(2)]
    text = hits.write_deck(tmp_path / "header.spice", tmp_path / "cells.spice", LATCH, CLOSED, 1, copies)
    assert "Vsk2_1 hk2_1 x2.b 0" in text and "X2 D0 D1 G0 G1 q0_k2 q1_k2 VDD 0 jt_dicelatch_1" in text
    measures = hits.hit_measures(copies[1], CLOSED.hit, CLOSED.check, 1)
    assert [measure.command() for measure in measures][-1].startswith("meas tran hit_k2_charge integ i(vsk2_1)")
    assert measures[0].node == "x2.b"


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


@pytest.mark.parametrize("line", ["value: sb_k1_end 1.19 V", "value: sb_k1_end", "value:sb_k1_end 1.19"])
def test_garbled_register_value_fails(line):
    with pytest.raises(BenchError):
        hits.read_values(["value: ma_k1_end 0.0\n", line + "\n"], ["ma_k1_end", "sb_k1_end"])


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
    verdict = hits.judge(LATCH, make_hit("A", 1, 1.2, 1.0, sense=-1), VDD)
    assert not verdict.flip and verdict.sound


def test_hit_that_flips_the_bit_is_a_flip():
    verdict = hits.judge(LATCH, make_hit("A", 1, 1.2, 1.0, sense=-1, end_bit=0), VDD)
    assert verdict.flip and verdict.sound


def test_one_node_off_at_the_end_is_a_flip():
    assert hits.judge(LATCH, make_hit("A", 0, 0.0, 1.0, c_k1_end=1.2), VDD).flip


def test_undecided_end_is_a_flip_never_a_hold():
    verdict = hits.judge(LATCH, make_hit("A", 0, 0.0, 1.0, q1_k1_end=0.6), VDD)
    assert verdict.flip and "Q1?" in verdict.notes[-1]


def test_cell_that_did_not_hold_before_the_pulse_is_a_flip():
    verdict = hits.judge(LATCH, make_hit("A", 0, 0.0, 1.0, b_k1_before=0.0), VDD)
    assert verdict.flip and "before the pulse" in verdict.notes[-1]


@pytest.mark.parametrize("before, swing_v, sense, sound", [
    (0.0, 0.30, 1, True),
    (0.0, 0.299, 1, False),
    (0.121, 1.0, 1, False),
    (0.12, 1.0, 1, True),
    (0.0, 1.0, -1, False),
])
def test_site_must_start_at_a_rail_and_swing(before, swing_v, sense, sound):
    assert hits.judge(LATCH, make_hit("GB0", 0, before, swing_v, sense=sense), VDD).sound == sound


def test_small_swing_is_only_judged_at_full_charge():
    assert hits.judge(LATCH, make_hit("A", 0, 0.0, 0.01, charge=5e-15), VDD).sound


@pytest.mark.parametrize("carried, fails", [(1.0099e-12, False), (1.0101e-12, True), (0.9899e-12, True), (-1.0e-12, False)])
def test_pulse_charge_is_held_to_one_percent(carried, fails):
    hit = make_hit("A", 0, 0.0, 1.0, carried=carried)
    if fails:
        with pytest.raises(BenchError, match="carried"):
            hits.judge(LATCH, hit, VDD)
    else:
        hits.judge(LATCH, hit, VDD)


# ----------------------------------------------------------------------------
# Register phases
# ----------------------------------------------------------------------------
def test_register_sites_are_both_latches_and_every_buffer():
    assert REGISTER.sites == ("MA", "MB", "MC", "MD", "SA", "SB", "SC", "SD",
                              "DB0", "DB1", "CKB0", "CKBB0", "CKB1", "CKBB1")


@pytest.mark.parametrize("bit", [0, 1])
def test_open_master_follows_the_data_and_the_slave_keeps_the_bit(bit):
    levels = REGISTER.expected(CK_LOW, bit, CK_LOW.check)
    assert [levels[node] for node in ("MA", "MB", "MC", "MD")] == [1 - bit, bit, 1 - bit, bit]
    assert [levels[node] for node in ("SA", "SB", "SC", "SD")] == [bit, 1 - bit, bit, 1 - bit]
    assert levels["Q0"] == levels["Q1"] == bit


def test_master_holds_the_bit_while_ck_is_high():
    levels = REGISTER.expected(CK_HIGH, 1, CK_HIGH.check)
    assert [levels[node] for node in ("MA", "MB", "SA", "SB", "Q0")] == [1, 0, 1, 0, 1]


def test_data_turns_while_the_holding_latch_is_closed():
    for phase in REGISTER.phases:
        rise = phase.clocks[1][0]
        turn = phase.data[1][0]
        assert rise + hits.EDGE < turn < phase.hit
        assert phase.data_level(phase.hit) == 0
    fall = CK_LOW.clocks[2][0]
    assert CK_LOW.data[1][0] < fall and fall + 1e-9 < CK_LOW.hit


def test_master_at_the_data_with_ck_low_is_no_flip():
    verdict = hits.judge(REGISTER, make_hit("MA", 1, 0.0, 1.0, cell=REGISTER, phase=CK_LOW), VDD)
    assert not verdict.flip


def test_master_that_keeps_the_old_bit_with_ck_low_is_a_flip():
    hit = make_hit("MA", 1, 0.0, 1.0, cell=REGISTER, phase=CK_LOW, ma_k1_end=1.2)
    assert hits.judge(REGISTER, hit, VDD).flip


@pytest.mark.parametrize("node", ["SB", "Q1"])
def test_slave_or_output_off_the_bit_with_ck_low_is_a_flip(node):
    hit = make_hit("MA", 1, 0.0, 1.0, cell=REGISTER, phase=CK_LOW, **{f"{node.lower()}_k1_end": 1.2 - 1.2 * (node == "Q1")})
    verdict = hits.judge(REGISTER, hit, VDD)
    assert verdict.flip and node in verdict.notes[-1]


def test_slave_just_inside_and_past_the_rail_band():
    band = hits.RAIL_FRACTION * VDD
    inside = make_hit("SA", 0, 0.0, 1.0, cell=REGISTER, phase=CK_HIGH, sa_k1_end=band)
    outside = make_hit("SA", 0, 0.0, 1.0, cell=REGISTER, phase=CK_HIGH, sa_k1_end=band + 0.001)
    assert not hits.judge(REGISTER, inside, VDD).flip
    assert hits.judge(REGISTER, outside, VDD).flip


def test_deck_drives_both_clock_edges_with_ck_low(tmp_path):
    copies = [hits.Copy(1, ("MA", "CKB1"), hits.CHARGE)]
    deck = hits.write_deck(tmp_path / "h.spice", tmp_path / "n.spice", REGISTER, CK_LOW, 1, copies)
    assert "VCK1 CK1 0 pwl(0 0 3e-10 0 3.2e-10 {vdd} 1.2e-09 {vdd} 1.22e-09 0)" in deck
    assert "VD0 D0 0 pwl(0 {vdd} 9e-10 {vdd} 9.2e-10 0)" in deck
    assert "X1 D0 D1 CK0 CK1 q0_k1 q1_k1 VDD 0 jt_dicedff_1" in deck
    assert "Vsk1_1 hk1_1 x1.ckb1 0" in deck and "@" not in deck


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
REGISTER_NETLIST = """* register stand-in
.subckt jt_dicedff_1 D0 D1 CK0 CK1 Q0 Q1 VDD VSS
X0 ma mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 sa sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X2 ckb0 CK0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 ckbb0 ckb0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends jt_dicedff_1
"""


def test_register_site_missing_from_the_netlist_is_a_bad_site(capsys):
    nets = hits.subckt_nets(REGISTER_NETLIST, REGISTER.name, REGISTER.ports)
    present, missing = hits.split_sites(REGISTER, nets)
    assert present == ("MA", "MB", "SA", "SB", "CKB0", "CKBB0")
    assert "CKB1" in missing and "MC" in missing
    values = hits.figures(REGISTER, [make_hit("MA", 0, 0.0, 1.0, cell=REGISTER, phase=CK_HIGH)], missing, VDD)
    assert values["bad_sites"] == len(missing) and values["single_hit_flips"] == 0
    assert "CKB1  -" in capsys.readouterr().out


def test_netlist_with_no_register_site_fails():
    with pytest.raises(BenchError, match="no hit site"):
        hits.split_sites(REGISTER, {"vdd", "vss"})


@pytest.mark.parametrize("first, second", [(1.002e-12, 0.995e-12), (0.995e-12, 1.002e-12)])
def test_worst_charge_error_in_both_orders(first, second):
    results = [make_hit("MA", 0, 0.0, 1.0, carried=first, cell=REGISTER, phase=CK_HIGH),
               make_hit("SB", 0, 0.0, 1.0, carried=second, cell=REGISTER, phase=CK_HIGH)]
    values = hits.figures(REGISTER, results, (), VDD)
    assert values["charge_error_pct"] == pytest.approx(0.5)


def test_flips_and_bad_sites_add_up():
    results = [make_hit("MA", 0, 0.0, 1.0, cell=REGISTER, phase=CK_HIGH, end_bit=1),
               make_hit("CKB1", 0, 0.0, 0.299, cell=REGISTER, phase=CK_HIGH),
               make_hit("SA", 1, 1.2, 1.0, sense=-1, cell=REGISTER, phase=CK_LOW)]
    values = hits.figures(REGISTER, results, ("DB1",), VDD)
    assert values["single_hit_flips"] == 1 and values["bad_sites"] == 2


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


# A pwl source and a resistor that both follow the parameters. The .ic line
# changes nothing, because out starts at 0 V anyway, but it cannot be altered,
# so it forces the reset mode on the same circuit.
PWL_DECK = """* rc, pwl
.param r=1k amp=1 t0=0.1n
V1 in 0 pwl(0 0 {t0} 0 {t0+1p} {amp})
R1 in out {r}
C1 out 0 1p
.end
"""
RESET_DECK = PWL_DECK.replace(".end", ".ic v(out)={0*r}\n.end")
SWEEP = [{"r": 100}, {"amp": 0.5}, {"r": 1000, "t0": 0.3e-9}]


def sweep(folder, deck):
    session = hits.Session(folder, deck, os.environ["PDK_ROOT"])
    measures = [hits.Measure("out_mid", "at", "out", 0.5e-9), hits.Measure("out_end", "at", "out", 0.9e-9)]
    try:
        return session.mode, [session.run(params, 1e-9, measures) for params in SWEEP]
    finally:
        session.close()


def test_alter_and_reset_measure_alike(tmp_path):
    alter_mode, altered = sweep(tmp_path / "alter", PWL_DECK)
    reset_mode, reset = sweep(tmp_path / "reset", RESET_DECK)
    assert (alter_mode, reset_mode) == ("alter", "reset")
    for left, right in zip(altered, reset):
        assert left == pytest.approx(right, abs=1e-6)

    # Each run keeps what the runs before it set
    assert altered[0]["out_end"] == pytest.approx(1 - math.exp(-8), abs=1e-3)
    assert altered[1]["out_end"] == pytest.approx(0.5 * (1 - math.exp(-8)), abs=1e-3)
    assert altered[2]["out_mid"] == pytest.approx(0.5 * (1 - math.exp(-0.2)), abs=1e-2)
    assert altered[2]["out_end"] == pytest.approx(0.5 * (1 - math.exp(-0.6)), abs=1e-2)


def profile_words(folder):
    words = (folder / "profile.txt").read_text().split()
    assert words[:2] == ["profile", folder.name]
    return dict(zip(words[2::2], words[3::2])), words


def test_profile_of_an_altered_session(tmp_path):
    session = hits.Session(tmp_path / "rc", RC_DECK, os.environ["PDK_ROOT"])
    measure = [hits.Measure("out_end", "at", "out", 0.9e-9)]
    try:
        assert session.mode == "alter"
        session.run({"r": 100}, 1e-9, measure)
        session.run({"r": 1000}, 1e-9, measure)
    finally:
        session.close()
    fields, words = profile_words(tmp_path / "rc")
    assert len(words) == 18 and "unread" not in words
    assert fields["mode"] == "alter" and fields["runs"] == "2" and float(fields["wall_s"]) >= 0
    assert float(fields["analysis_s"]) > 0 and float(fields["load_s"]) > 0
    assert int(fields["points"]) > 100 and int(fields["rejected"]) >= 0
    assert int(fields["iterations"]) >= int(fields["points"])


def test_profile_of_a_reset_session_has_no_usage(tmp_path):
    session = hits.Session(tmp_path / "ic", RESET_DECK, os.environ["PDK_ROOT"])
    try:
        session.run({"r": 100}, 1e-9, [hits.Measure("out_end", "at", "out", 0.9e-9)])
    finally:
        session.close()
    fields, words = profile_words(tmp_path / "ic")
    assert len(words) == 8 and fields["mode"] == "reset" and fields["runs"] == "1"


USAGE = ["ngspice 12 -> rusage trantime loadtime tranpoints rejected traniter",
         "Transient analysis time = 0.00285221", "",
         "Matrix load time = 0.000662305", "",
         "Transient timepoints = 430", "",
         "Rejected timepoints = 0", "",
         "Transient iterations = 856"]


def test_usage_is_read():
    assert hits.read_usage([line + "\n" for line in USAGE]) == {
        "analysis_s": 0.00285221, "load_s": 0.000662305, "points": 430, "rejected": 0, "iterations": 856}


@pytest.mark.parametrize("name", list(hits.USAGE_FIGURE))
def test_usage_without_a_figure_fails(name):
    with pytest.raises(BenchError, match=f"lacks {name}"):
        hits.read_usage([line for line in USAGE if not line.startswith(name)])


def test_doubled_usage_figure_fails():
    with pytest.raises(BenchError, match="Transient timepoints given twice"):
        hits.read_usage(USAGE + ["Transient timepoints = 430"])


@pytest.mark.parametrize("line, message", [
    ("Transient timepoints = 4x0", "no number"),
    ("Transient timepoints = ", "no number"),
    ("Rejected timepoints = -1", "-1"),
    ("Matrix load time = nan", "nan"),
    ("Matrix load time = inf", "inf"),
    ("Total analysis time = 0.01", "garbled"),
    ("Error: no such rusage keyword", "garbled"),
    ("Transient timepoints = 4_30", "no number"),
])
def test_garbled_usage_fails(line, message):
    name = line.partition(" = ")[0]
    lines = [old for old in USAGE if not old.startswith(name + " = ")] + [line]
    with pytest.raises(BenchError, match=message):
        hits.read_usage(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def arguments(tmp_path, netlist, vdd="1.2", cell="jt_dicelatch_1"):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return ["hits.py", "--cell", cell, "--netlist", str(netlist), "--header", str(header),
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


def test_unknown_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert hits.main(arguments(tmp_path, netlist, cell="jt_dicedffrs_1")) == 1
    assert "no hit sites" in capsys.readouterr().err


def test_register_with_latch_ports_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(REGISTER_NETLIST.replace("CK0 CK1 Q0", "G0 G1 Q0"))
    assert hits.main(arguments(tmp_path, netlist, cell="jt_dicedff_1")) == 1
    assert "ports" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert hits.main(arguments(tmp_path, netlist)) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
