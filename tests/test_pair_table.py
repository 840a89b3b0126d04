# ============================================================================
# test_pair_table.py  DICE pair table decisions and parsing
# ============================================================================
import math
import re
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
CASE_DIR = REPO_DIR / "tests" / "cases" / "pair_table"
sys.path.insert(0, str(REPO_DIR / "seu"))

import pair_table  # noqa: E402
from pair_table import BenchError  # noqa: E402

TYP, SLOW = pair_table.CORNERS
HITS  = (CASE_DIR / "hits_slow_stored1.txt").read_text()
WRITE = (CASE_DIR / "write_slow_to1.txt").read_text()
HOLD  = (CASE_DIR / "hold_typ_stored0.txt").read_text()
CDL   = (REPO_DIR / "cdl" / "jt_dicelatch_1.cdl").read_text()


def values_for(bit, vdd, end_bit=None, **changes):
    """Measures of a run that starts at bit and ends at end_bit, every node at its rail."""
    end_bit = bit if end_bit is None else end_bit
    start = pair_table.state_nodes(bit)
    end = pair_table.state_nodes(end_bit)
    values = {}
    for node in pair_table.NODES:
        key = node.lower()
        values[f"{key}_before"] = start[node] * vdd
        values[f"{key}_end"] = end[node] * vdd
        values[f"{key}_max"] = vdd + 0.5
        values[f"{key}_min"] = -0.5
        values[f"charge_{key}"] = 0.0
    values["q0_end"] = values["q1_end"] = end_bit * vdd
    values.update(changes)
    return values


# ----------------------------------------------------------------------------
# Netlist and pulse
# ----------------------------------------------------------------------------
def test_cdl_becomes_x_lines_with_ring_ports():
    text = pair_table.convert_cdl(CDL)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 52
    assert not any(" m=" in line or " ng=" in line for line in devices)
    assert "XMPA A D HP0 VDD sg13_lv_pmos w=420.00n l=130.00n" in devices
    assert ".SUBCKT jt_dicelatch_1 D0 D1 G0 G1 Q0 Q1 VDD VSS A B C D" in text


@pytest.mark.parametrize("old, new", [
    ("MPA A D HP0 VDD sg13_lv_pmos m=1", "MPA A D HP0 VDD sg13_lv_pmos m=2"),
    ("MNB B C VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1", "MNB B C VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=2"),
    ("D0 D1 G0 G1 Q0 Q1 VDD VSS\n", "D1 D0 G0 G1 Q0 Q1 VDD VSS\n"),
    (".ENDS", "* no end"),
    ("MPA A D HP0 VDD sg13_lv_pmos", "MPA A D HP0 VDD sg13_hv_pmos"),
    ("MPA A D HP0 VDD sg13_lv_pmos m=1 w=420.00n", "MPA A D HP0 VDD sg13_lv_pmos m=1\n+ w=420.00n"),
])
def test_cdl_changes_the_bench_cannot_drop_fail(old, new):
    assert old in CDL
    with pytest.raises(BenchError):
        pair_table.convert_cdl(CDL.replace(old, new, 1))


def test_pulse_integral_is_the_charge():
    amplitude = pair_table.pulse_amplitude()
    tau1, tau2 = pair_table.TAU_RISE, pair_table.TAU_FALL
    step = 0.05e-12
    samples = [amplitude * (math.exp(-k * step / tau2) - math.exp(-k * step / tau1)) for k in range(200000)]
    integral = step * (sum(samples) - samples[0] / 2 - samples[-1] / 2)
    assert integral * 1e12 == pytest.approx(1.0, rel=1e-4)
    assert amplitude * 1e3 == pytest.approx(1 / 0.19)


def test_pulse_time_constants_out_of_order_fail():
    with pytest.raises(BenchError):
        pair_table.pulse_amplitude(1e-12, 200e-12, 10e-12)


@pytest.mark.parametrize("charge, good", [(0.989e-12, False), (0.991e-12, True), (1.009e-12, True),
                                          (1.011e-12, False), (-0.991e-12, True), (0.0, False)])
def test_bench_charge_held_to_one_percent(charge, good):
    values = values_for(1, 1.08, charge_a=charge)
    if good:
        pair_table.check_charge(values, "A", "test")
    else:
        with pytest.raises(BenchError, match="carried"):
            pair_table.check_charge(values, "A", "test")


def test_deck_has_no_placeholder_left(tmp_path, monkeypatch):
    cases = [pair_table.hit_case("AC", {"A": -1, "B": 1, "C": -1, "D": 1})]
    text = pair_table.write_deck(SLOW, 1, cases, "/kit")
    assert "@" not in text.split(".control")[0]
    assert "alterparam sa=-1\nalterparam sb=0\nalterparam sc=-1\nalterparam sd=0\nreset" in text
    assert ".ic v(a)=1.08 v(b)=0 v(c)=1.08 v(d)=0" in text
    deck = tmp_path / "deck.sp"
    deck.write_text(pair_table.DECK.read_text() + "* @UNKNOWN@\n")
    monkeypatch.setattr(pair_table, "DECK", deck)
    with pytest.raises(BenchError, match="UNKNOWN"):
        pair_table.write_deck(SLOW, 1, cases, "/kit")


def test_one_copy_write_holds_the_other_copy_closed_at_the_old_value():
    case = pair_table.gate_case("copy0", 1, (0,), 2e-9)
    assert case.params == {"width": 2e-9, "d0": 1, "g0": 1, "d1": 0, "g1": 0}
    case = pair_table.gate_case("copy1", 0, (1,), 2e-9)
    assert case.params == {"width": 2e-9, "d0": 1, "g0": 0, "d1": 0, "g1": 1}


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
def test_saved_hit_sweep_parses():
    results = pair_table.read_results(HITS, list(pair_table.SITES))
    assert results["AC"]["a_before"] == pytest.approx(1.08)
    assert results["A"]["charge_a"] * 1e12 == pytest.approx(-0.99998)


def test_saved_hit_sweep_decisions():
    results = pair_table.read_results(HITS, list(pair_table.SITES))
    senses = {"A": -1, "B": 1, "C": -1, "D": 1}
    flips = {site: pair_table.judge_hit(results[site], site, 1, SLOW, senses)["flip"]
             for site in pair_table.SITES}
    assert [site for site in pair_table.SITES if flips[site]] == ["AC", "AD", "BC", "BD"]


def test_saved_hold_run_gives_the_senses():
    values = pair_table.read_results(HOLD, ["hold"])["hold"]
    senses = {node: pair_table.hit_sense(values[f"{node.lower()}_before"], TYP.vdd, node)
              for node in pair_table.NODES}
    assert senses == {"A": 1, "B": -1, "C": 1, "D": -1}


def test_saved_write_run_one_copy_margin():
    results = pair_table.read_results(WRITE, ["both", "copy0", "copy1"])
    judged = pair_table.judge_write(results["copy0"], 0, "A", SLOW, "test")
    assert not judged["flip"]
    assert judged["extremes"]["A"] == pytest.approx(0.266354)
    assert judged["worst_other"] == "B"


@pytest.mark.parametrize("old, new", [
    ("pair: AC a_end 1.49979E-06", "pair: AC a_end 1.4997x9E-06"),
    ("pair: AC a_end 1.49979E-06", "pair: AC a_end "),
    ("pair: AC a_end 1.49979E-06", "pair: AC a_end nan"),
    ("pair: AC a_end 1.49979E-06", "pair: AC"),
    ("pair: AC a_end 1.49979E-06\n", ""),
    ("pair: AC a_end 1.49979E-06", "pair: AC a_end 1.49979E-06\npair: AC a_end 1.49979E-06"),
    ("pair: AC a_end 1.49979E-06", "pair: AX a_end 1.49979E-06"),
    ("pair: AC a_end 1.49979E-06", " meas tran a_end find v(a) at=6e-09 failed!\npair: AC a_end 1.49979E-06"),
    ("pair: AC a_end 1.49979E-06", "Error: measure  a_end  when(WHEN) : out of interval\npair: AC a_end 1.49979E-06"),
])
def test_garbled_or_missing_measure_fails(old, new):
    assert old in HITS
    with pytest.raises(BenchError):
        pair_table.read_results(HITS.replace(old, new, 1), list(pair_table.SITES))


def test_empty_output_fails():
    with pytest.raises(BenchError, match="lacks"):
        pair_table.read_results("", ["hold"])


# ----------------------------------------------------------------------------
# Rails, swings and flips
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("voltage, bit", [(0.107, 0), (0.973, 1), (-0.4, 0), (1.6, 1)])
def test_start_just_inside_the_rail_band(voltage, bit):
    assert pair_table.rail_bit(voltage, 1.08, "A") == bit
    assert pair_table.hit_sense(voltage, 1.08, "A") == (1 if bit == 0 else -1)


@pytest.mark.parametrize("voltage", [0.109, 0.971, 0.54])
def test_start_just_past_the_rail_band_fails(voltage):
    with pytest.raises(BenchError, match="not within"):
        pair_table.hit_sense(voltage, 1.08, "A")


def test_struck_node_off_its_rail_fails_the_hit():
    senses = {"A": -1, "B": 1, "C": -1, "D": 1}
    values = values_for(1, 1.08, a_before=1.08 * 0.9 - 0.001, charge_a=-1e-12)
    with pytest.raises(BenchError, match="not within"):
        pair_table.judge_hit(values, "A", 1, SLOW, senses)
    values["a_before"] = 1.08 * 0.9 + 0.001
    assert not pair_table.judge_hit(values, "A", 1, SLOW, senses)["flip"]


@pytest.mark.parametrize("low, high, good", [(0.299, 0.5, False), (0.5, 0.299, False),
                                             (0.301, 0.5, True), (0.5, 0.301, True)])
def test_least_struck_swing_in_both_orders(low, high, good):
    senses = {"A": -1, "B": 1, "C": -1, "D": 1}
    values = values_for(1, 1.08, charge_a=-1e-12, charge_b=1e-12,
                        a_max=1.08, a_min=1.08 - low, b_max=high, b_min=0.0)
    if good:
        assert not pair_table.judge_hit(values, "AB", 1, SLOW, senses)["flip"]
    else:
        with pytest.raises(BenchError, match="less than 0.3"):
            pair_table.judge_hit(values, "AB", 1, SLOW, senses)


@pytest.mark.parametrize("up, down", [(0.2, 0.7), (0.7, 0.2)])
def test_swing_is_the_greater_move(up, down):
    values = {"a_before": 0.5, "a_max": 0.5 + up, "a_min": 0.5 - down}
    assert pair_table.swing(values, "A") == pytest.approx(0.7)


@pytest.mark.parametrize("a_end, flip", [(0.107, True), (0.973, False)])
def test_flip_just_inside_the_threshold(a_end, flip):
    senses = {"A": -1, "B": 1, "C": -1, "D": 1}
    end_bit = 0 if flip else 1
    values = values_for(1, 1.08, end_bit, charge_a=-1e-12, charge_c=-1e-12, a_end=a_end)
    assert pair_table.judge_hit(values, "AC", 1, SLOW, senses)["flip"] is flip


@pytest.mark.parametrize("a_end", [0.109, 0.971])
def test_flip_just_past_the_threshold_is_undecided(a_end):
    senses = {"A": -1, "B": 1, "C": -1, "D": 1}
    values = values_for(1, 1.08, charge_a=-1e-12, charge_c=-1e-12, a_end=a_end)
    with pytest.raises(BenchError, match="not within"):
        pair_table.judge_hit(values, "AC", 1, SLOW, senses)


@pytest.mark.parametrize("changes", [{"q0_end": 0.0}, {"q1_end": 0.0}, {"b_end": 1.08}, {"c_end": 0.0}])
def test_outputs_or_ring_disagreeing_fail(changes):
    senses = {"A": -1, "B": 1, "C": -1, "D": 1}
    values = values_for(1, 1.08, charge_a=-1e-12, **changes)
    with pytest.raises(BenchError):
        pair_table.judge_hit(values, "A", 1, SLOW, senses)


def test_hit_that_starts_from_the_other_state_fails():
    senses = {"A": 1, "B": -1, "C": 1, "D": -1}
    values = values_for(0, 1.08, charge_a=1e-12)
    with pytest.raises(BenchError, match="does not hold 1"):
        pair_table.judge_hit(values, "A", 1, SLOW, senses)


# ----------------------------------------------------------------------------
# Write margin and pulse search
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("b_max, d_max, worst", [(0.07, 0.02, "B"), (0.02, 0.07, "D")])
def test_largest_other_move_in_both_orders(b_max, d_max, worst):
    values = values_for(1, 1.08, a_min=0.22, b_max=b_max, b_min=0.0, c_min=1.07, c_max=1.08,
                        d_max=d_max, d_min=0.0)
    judged = pair_table.judge_write(values, 1, "A", SLOW, "test")
    assert judged["worst_other"] == worst
    assert judged["moves"][worst] == pytest.approx(0.07)
    assert judged["extremes"]["A"] == pytest.approx(0.22)
    assert not judged["flip"]


def writes_above(threshold, calls):
    def writes(width):
        calls.append(width)
        return width >= threshold
    return writes


def test_search_closes_on_the_threshold():
    calls = []
    low, high = pair_table.search_width(writes_above(178e-12, calls), 100e-12, 500e-12, 7, 5e-12)
    assert low < 178e-12 <= high
    assert (high - low) * 1e12 == pytest.approx(3.125)
    assert calls[:2] == [100e-12, 500e-12]
    assert len(calls) == 9


@pytest.mark.parametrize("threshold, message", [(50e-12, "both"), (900e-12, "neither")])
def test_search_fails_when_both_ends_agree(threshold, message):
    calls = []
    with pytest.raises(pair_table.SearchError, match=message):
        pair_table.search_width(writes_above(threshold, calls), 100e-12, 500e-12, 7, 5e-12)
    assert len(calls) == 2


def test_search_fails_on_an_inverted_range():
    with pytest.raises(pair_table.SearchError, match="inverted"):
        pair_table.search_width(lambda width: width < 300e-12, 100e-12, 500e-12, 7, 5e-12)


def test_search_fails_when_the_interval_is_too_wide():
    calls = []
    with pytest.raises(pair_table.SearchError, match="wider"):
        pair_table.search_width(writes_above(178e-12, calls), 100e-12, 500e-12, 6, 5e-12)
    assert len(calls) == 8


def fake_results(pulses):
    hits = {}
    for corner in pair_table.CORNERS:
        for bit in pair_table.BITS:
            hits[(corner.name, bit)] = {site: {"flip": site in ("AC", "BD"), "swings": {n: 1.0 for n in "ABCD"}}
                                        for site in pair_table.SITES}
    writes = {}
    for target in pair_table.BITS:
        writes[target] = {}
        for name, copies in pair_table.WRITES:
            written = "".join(pair_table.WRITTEN[copy] for copy in copies)
            writes[target][name] = {"flip": name == "both", "written": written, "worst_other": "B",
                                    "extremes": {n: 0.2 for n in "ABCD"}, "moves": {n: 0.05 for n in "ABCD"}}
    return hits, writes, pulses


@pytest.mark.parametrize("first, second", [(178e-12, 230e-12), (230e-12, 178e-12)])
def test_write_pulse_is_the_greater_in_both_orders(first, second):
    figures = pair_table.summarize(*fake_results({0: (0, first), 1: (0, second)}))
    assert figures["write_pulse_ps"] == pytest.approx(230.0)
    assert figures["single_hit_flips"] == 0
    assert figures["pair_hit_flips"] == 8


def test_failed_search_gives_no_write_pulse_figure():
    figures = pair_table.summarize(*fake_results({0: (0, 178e-12), 1: "search ends agree"}))
    assert "write_pulse_ps" not in figures
    assert "write_pulse_to1_ps" not in figures
    assert figures["write_pulse_to0_ps"] == pytest.approx(178.0)


def test_simulation_error_inside_a_search_stops_the_run():
    class Failing:
        def run(self, *args):
            raise BenchError("ngspice exited with 1")

    with pytest.raises(BenchError, match="exited"):
        pair_table.search_job(Failing(), 1)


# ----------------------------------------------------------------------------
# Committed table
# ----------------------------------------------------------------------------
DIGEST = re.compile(r"^   from cdl/jt_dicelatch_1\.cdl, sha256 ([0-9a-f]{64})$", re.M)


def test_committed_table_is_of_the_current_schematic():
    """A schematic edited after the table was made fails here until `make pair-table` runs."""
    found = DIGEST.findall((REPO_DIR / "seu" / "pair_table.rst").read_text())
    assert len(found) == 1, "pair_table.rst names no schematic digest"
    assert found[0] == pair_table.schematic_digest()


def test_digest_changes_with_the_schematic(tmp_path):
    copy = tmp_path / "jt_dicelatch_1.cdl"
    copy.write_text(CDL.replace("w=420.00n", "w=425.00n", 1))
    assert pair_table.schematic_digest(copy) != pair_table.schematic_digest()
