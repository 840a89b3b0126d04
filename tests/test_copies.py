# ============================================================================
# test_copies.py  disagreeing latch copies, ngspice against the model
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
CASE_DIR = REPO_DIR / "tests" / "cases" / "copies"
RUN_DIR  = REPO_DIR / "build" / "copies" / "test"
sys.path.insert(0, str(REPO_DIR / "seu"))

import copies  # noqa: E402
from copies import CopiesError  # noqa: E402

TYP, SLOW = copies.CORNERS
SPLIT     = (CASE_DIR / "split_s0_d10.case").read_text()
OPEN      = (CASE_DIR / "open_s1_d01.case").read_text()
SPICE_OUT = (CASE_DIR / "split_s0_d10_typ.out").read_text()
MODEL_OUT = (CASE_DIR / "split_s0_d10_model.out").read_text()


def split_case():
    return copies.parse_case(SPLIT, "split_s0_d10")


def short_case(second_start="1"):
    text = f"0 1 1 1 1 write\n{second_start} 1 1 0 0 closed\n2 end\n"
    return copies.parse_case(text, "short")


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------
def test_committed_cases_parse():
    cases = copies.load_cases(CASE_DIR)
    assert len(cases) == 20
    assert sorted({case.stored for case in cases}) == [0, 1]
    kinds = {case.name.split("_")[0] for case in cases}
    assert kinds == {"open", "closed", "one", "split"}


def test_phases_and_sample_times():
    case = copies.parse_case(OPEN, "open_s1_d01")
    assert [phase.name for phase in case.phases] == ["write", "closed", "data", "open", "held", "equal0",
                                                     "equal1", "rewrite"]
    assert case.phases[3].levels == (0, 1, 1, 1)
    assert case.phases[5].start_ps == 7000
    assert case.end_ps == 11000
    assert case.stored == 1
    assert [case.sample_ps(k) for k in range(len(case.phases))] == [900, 1900, 2900, 4900, 6900, 8400,
                                                                    9900, 10900]


@pytest.mark.parametrize("old, new", [
    ("1          1  0  1  1   split", "1          1  2  1  1   split"),
    ("1          1  0  1  1   split", "1          1  0  1  1"),
    ("1          1  0  1  1   split", "1          1  0  1  1   split  extra"),
    ("1          1  0  1  1   split", "1          1  0  1  1   write"),
    ("1          1  0  1  1   split", "1          1  0  1  1   Split"),
    ("3          1  0  0  0   held", "0.9        1  0  0  0   held"),
    ("3          1  0  0  0   held", "3x         1  0  0  0   held"),
    ("3          1  0  0  0   held", "nan        1  0  0  0   held"),
    ("3          1  0  0  0   held", "3.0005     1  0  0  0   held"),
    ("0          0  0  1  1   write", "0.1        0  0  1  1   write"),
    ("0          0  0  1  1   write", "0          0  0  0  1   write"),
    ("0          0  0  1  1   write", "0          1  0  1  1   write"),
    ("6          end", ""),
    ("6          end", "6          end\n7 0 0 0 0 late"),
    ("6          end", "6          stop"),
    ("6          end", "5.4        end"),
])
def test_garbled_case_fails(old, new):
    assert old in SPLIT
    with pytest.raises(CopiesError):
        copies.parse_case(SPLIT.replace(old, new, 1), "split_s0_d10")


def test_bad_case_name_fails():
    with pytest.raises(CopiesError, match="case name"):
        copies.parse_case(SPLIT, "Split-0")


@pytest.mark.parametrize("start, good", [("0.5", True), ("0.499", False), ("1.5", True), ("1.501", False)])
def test_shortest_phase_is_500_ps(start, good):
    if good:
        assert short_case(start).phases[1].start_ps == round(float(start) * 1000)
    else:
        with pytest.raises(CopiesError, match="shorter"):
            short_case(start)


def test_empty_case_folder_fails(tmp_path):
    with pytest.raises(CopiesError, match="no .case files"):
        copies.load_cases(tmp_path)


# ----------------------------------------------------------------------------
# Deck and testbench
# ----------------------------------------------------------------------------
def test_short_case_is_padded_past_its_end():
    params = copies.case_params(split_case(), 6)
    assert params["t1"] == pytest.approx(1e-9)
    assert params["t3"] == pytest.approx(5e-9)
    assert params["t4"] > 6e-9 and params["t5"] > params["t4"]
    assert (params["d0_4"], params["d1_4"], params["g0_4"], params["g1_4"]) == (1, 1, 1, 1)
    assert (params["d0_1"], params["d1_1"], params["g0_1"], params["g1_1"]) == (1, 0, 1, 1)


def test_deck_has_no_placeholder_left(tmp_path, monkeypatch):
    cases = [split_case(), copies.parse_case(OPEN, "open_s1_d01")]
    text = copies.write_deck(SLOW, cases, "/net/cell.spice", "/kit")
    assert "@" not in text
    assert '.lib "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss' in text
    assert ".temp 125" in text and ".param vdd=1.08" in text
    assert "+ {t7} {d1_6*vdd} {t7+edge} {d1_7*vdd}" in text
    assert text.count("\nreset\ntran 1e-11 ") == 2
    assert "alterparam g1_1=1\nalterparam t1=1e-09" in text
    assert "meas tran p3_b find v(x1.b) at=4.9e-09" in text
    assert "meas tran p7_q1 find v(q1) at=1.09e-08" in text
    deck = tmp_path / "deck.sp"
    deck.write_text(copies.DECK.read_text() + "* @UNKNOWN@\n")
    monkeypatch.setattr(copies, "DECK", deck)
    with pytest.raises(CopiesError, match="UNKNOWN"):
        copies.write_deck(SLOW, cases, "/net/cell.spice", "/kit")


def test_testbench_drives_whole_rows_and_samples_each_phase():
    text = copies.testbench([split_case()])
    assert "#0.000 in0 = 4'b0011;" in text
    assert "#1.000 in0 = 4'b1011;" in text
    assert '#0.900 $display("copies: split_s0_d10 write %b %b", q0_0, q1_0);' in text
    assert '#2.000 $display("copies: split_s0_d10 held %b %b", q0_0, q1_0);' in text
    assert '#6.000 $display("copies: done");' in text


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------
def test_saved_ngspice_output_parses():
    results = copies.read_spice(SPICE_OUT, [split_case()])["split_s0_d10"]
    assert results["split"]["q1"] == pytest.approx(1.19999)
    assert results["split"]["d"] == pytest.approx(0.199737)
    assert results["held"]["q0"] == pytest.approx(5.36529e-08)


@pytest.mark.parametrize("old, new", [
    ("copies: split_s0_d10 held q0 5.36529E-08\n", ""),
    ("copies: split_s0_d10 held q0 5.36529E-08", "copies: split_s0_d10 held q0 "),
    ("copies: split_s0_d10 held q0 5.36529E-08", "copies: split_s0_d10 held q0 5.365x9E-08"),
    ("copies: split_s0_d10 held q0 5.36529E-08", "copies: split_s0_d10 held q0 inf"),
    ("copies: split_s0_d10 held q0 5.36529E-08", "copies: split_s0_d10 held"),
    ("copies: split_s0_d10 held q0 5.36529E-08", "copies: split_s0_d10 held q1 5.36529E-08"),
    ("copies: split_s0_d10 held q0 5.36529E-08", "copies: split_s0_d10 hold q0 5.36529E-08"),
    ("copies: split_s0_d10 held q0 5.36529E-08", "copies: split_s0_d11 held q0 5.36529E-08"),
    ("copies: split_s0_d10 held q0 5.36529E-08", "copies: split_s0_d10 held qb 5.36529E-08"),
    ("copies: split_s0_d10 held q0 5.36529E-08",
     " meas tran p2_q0 find v(q0) at=4.9e-09 failed!\ncopies: split_s0_d10 held q0 5.36529E-08"),
    ("copies: split_s0_d10 held q0 5.36529E-08",
     "Error: measure  p2_q0  find(AT) : out of interval\ncopies: split_s0_d10 held q0 5.36529E-08"),
])
def test_garbled_or_missing_measure_fails(old, new):
    assert old in SPICE_OUT
    with pytest.raises(CopiesError):
        copies.read_spice(SPICE_OUT.replace(old, new, 1), [split_case()])


def test_empty_ngspice_output_fails():
    with pytest.raises(CopiesError, match="lacks"):
        copies.read_spice("", [split_case()])


def test_saved_vvp_output_parses():
    results = copies.read_model(MODEL_OUT, [split_case()])["split_s0_d10"]
    assert results["split"] == {"Q0": "0", "Q1": "1"}
    assert results["rewrite"] == {"Q0": "1", "Q1": "1"}


@pytest.mark.parametrize("old, new", [
    ("copies: split_s0_d10 held 0 0\n", ""),
    ("copies: done\n", ""),
    ("copies: split_s0_d10 held 0 0", "copies: split_s0_d10 held 0"),
    ("copies: split_s0_d10 held 0 0", "copies: split_s0_d10 held 0 0 0"),
    ("copies: split_s0_d10 held 0 0", "copies: split_s0_d10 held 0 2"),
    ("copies: split_s0_d10 held 0 0", "copies: split_s0_d10 held 0 X"),
    ("copies: split_s0_d10 held 0 0", "copies: split_s0_d10 split 0 0"),
    ("copies: split_s0_d10 held 0 0", "copies: split_s0_d10 hold 0 0"),
    ("copies: split_s0_d10 held 0 0", "copies: split_s0_d10"),
])
def test_garbled_or_missing_vvp_line_fails(old, new):
    assert old in MODEL_OUT
    with pytest.raises(CopiesError):
        copies.read_model(MODEL_OUT.replace(old, new, 1), [split_case()])


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("share, answer", [(-0.05, "0"), (0.099, "0"), (0.101, "x"), (0.5, "x"),
                                           (0.899, "x"), (0.901, "1"), (1.1, "1")])
def test_rail_band_is_ten_percent(vdd, share, answer):
    assert copies.rail(share * vdd, vdd) == answer


@pytest.mark.parametrize("answers, result", [
    (("1", "1"), "1"), (("0", "0"), "0"), (("1", "0"), "x"), (("0", "1"), "x"),
    (("1", "x"), "x"), (("x", "1"), "x"), (("x", "x"), "x"), (("0",), "0"),
])
def test_corners_agree_or_give_undecided(answers, result):
    assert copies.agreed(answers) == result


def test_no_corner_fails():
    with pytest.raises(CopiesError):
        copies.agreed([])


def spice_with(case, typ_q0, slow_q0):
    """ngspice results with Q0 at the given voltages in every phase, everything else at 0 V."""
    results = {}
    for corner, q0 in ((TYP, typ_q0), (SLOW, slow_q0)):
        results[corner.name] = {case.name: {phase.name: {signal: 0.0 for signal in copies.SIGNALS}
                                            for phase in case.phases}}
        for phase in case.phases:
            results[corner.name][case.name][phase.name]["q0"] = q0
    return results


@pytest.mark.parametrize("typ_q0, slow_q0, expected", [
    (1.2, 1.08, "1"), (0.0, 0.0, "0"), (1.2, 0.0, "x"), (0.0, 1.08, "x"), (0.6, 1.08, "x"), (1.2, 0.5, "x"),
])
def test_decision_needs_both_corners(typ_q0, slow_q0, expected):
    case = split_case()
    table = copies.decide([case], spice_with(case, typ_q0, slow_q0))
    assert table[("split_s0_d10", "held", "Q0")]["expected"] == expected
    assert table[("split_s0_d10", "held", "Q1")]["expected"] == "0"


@pytest.mark.parametrize("expected, modelled", [("1", "0"), ("0", "1"), ("x", "1"), ("1", "x"),
                                                ("x", "0"), ("0", "x"), ("x", "z")])
def test_unequal_model_value_is_a_miss(expected, modelled):
    table = {("c", "p", "Q0"): {"corners": {}, "expected": expected},
             ("c", "p", "Q1"): {"corners": {}, "expected": "0"}}
    model = {"c": {"p": {"Q0": modelled, "Q1": "0"}}}
    assert copies.compare(table, model) == [("c", "p", "Q0", expected, modelled)]


@pytest.mark.parametrize("value", ["0", "1", "x"])
def test_equal_model_value_is_no_miss(value):
    table = {("c", "p", "Q0"): {"corners": {}, "expected": value}}
    assert copies.compare(table, {"c": {"p": {"Q0": value, "Q1": "0"}}}) == []


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CopiesError, match="make extract"):
        copies.simulate(TYP, [split_case()], tmp_path, tmp_path / "absent.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    monkeypatch.setattr(copies, "NGSPICE", "ngspice-absent")
    with pytest.raises(CopiesError, match="not on PATH"):
        copies.simulate(TYP, [split_case()], tmp_path / "run", netlist)


def test_missing_model_fails(tmp_path):
    with pytest.raises(CopiesError, match="missing"):
        copies.replay_model([split_case()], tmp_path, tmp_path / "absent.v")


def test_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / "broken.v"
    model.write_text(copies.MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(CopiesError, match="iverilog exited"):
        copies.replay_model([split_case()], tmp_path, model)


# ----------------------------------------------------------------------------
# Unknown pins in the model
# ----------------------------------------------------------------------------
UNKNOWN_STEPS = (
    ("power_up",      "0000", "xx"),
    ("write1",        "1111", "11"),
    ("g0_x_same",     "11x1", "11"),
    ("d1_x_other",    "0x11", "xx"),
    ("write0",        "0011", "00"),
    ("g0_x_g1_low",   "00x0", "00"),
    ("g0_x_other",    "11x1", "1x"),
    ("closed",        "1100", "xx"),
    ("rewrite1",      "1111", "11"),
)


# ----------------------------------------------------------------------------
# Replay
# ----------------------------------------------------------------------------
# ============================================================================
# Register
# ============================================================================
REGISTER     = copies.CELLS["jt_dicedff_1"]
EDGE_CASE    = (REGISTER.case_dir / "edge_s1_d10.case").read_text()


def test_committed_register_cases_parse():
    cases = copies.load_cases(cell=REGISTER)
    assert len(cases) == 20
    assert sorted({case.stored for case in cases}) == [0, 1]
    assert {case.name.split("_")[0] for case in cases} == {"low", "high", "edge", "one"}
    assert all(case.phases[1].levels[2:] == (1, 1) for case in cases)


@pytest.mark.parametrize("old, new", [
    ("0          1  1  0   0    load", "0          1  1  1   1    load"),
    ("0          1  1  0   0    load", "0          1  0  0   0    load"),
    ("1          1  1  1   1    write", "1          1  1  1   0    write"),
    ("1          1  1  1   1    write", "1          0  0  1   1    write"),
])
def test_register_needs_a_legal_first_edge(old, new):
    assert old in EDGE_CASE
    with pytest.raises(CopiesError, match="legal write"):
        copies.parse_case(EDGE_CASE.replace(old, new, 1), "edge_s1_d10", REGISTER)


def test_register_with_one_phase_fails():
    with pytest.raises(CopiesError, match="legal write"):
        copies.parse_case("0 1 1 0 0 load\n1 end\n", "short", REGISTER)


def test_register_deck_and_testbench_use_its_pins():
    case = copies.parse_case(EDGE_CASE, "edge_s1_d10", REGISTER)
    text = copies.write_deck(TYP, [case], "/net/cell.spice", "/kit", REGISTER)
    assert "X1 D0 D1 CK0 CK1 Q0 Q1 VDD 0 jt_dicedff_1" in text
    assert "VCK1 CK1 0 pwl(" in text
    assert "meas tran p4_sd find v(x1.sd) at=6.9e-09" in text
    bench = copies.testbench([case], REGISTER)
    assert "jt_dicedff_1 dut0 (.D0(in0[3]), .D1(in0[2]), .CK0(in0[1]), .CK1(in0[0])," in bench


def test_register_power_up_phase_is_not_judged():
    case = copies.parse_case(EDGE_CASE, "edge_s1_d10", REGISTER)
    spice = {corner.name: {case.name: {phase.name: {signal: 0.0 for signal in REGISTER.signals}
                                       for phase in case.phases}} for corner in copies.CORNERS}
    table = copies.decide([case], spice, cell=REGISTER)
    assert ("edge_s1_d10", "load", "Q0") not in table
    assert ("edge_s1_d10", "write", "Q0") in table
    latch_table = copies.decide([case], spice)
    assert ("edge_s1_d10", "load", "Q0") in latch_table


def test_unknown_cell_has_no_row():
    with pytest.raises(CopiesError, match="no copies row"):
        copies.cell_row("nokit_dff_1")


# Register model with unknown pins: D0 D1 CK0 CK1, then Q0 Q1
REGISTER_STEPS = (
    ("power_up",      "0000", "xx"),
    ("load1",         "1100", "xx"),
    ("edge1",         "1111", "11"),
    ("ck0_x_high",    "11x1", "11"),
    ("low",           "1100", "11"),
    ("d1_x_low",      "1x00", "11"),
    ("edge_x_master", "1x11", "xx"),
    ("load0",         "0000", "xx"),
    ("edge0",         "0011", "00"),
    ("ck1_x_same",    "001x", "00"),
    ("low0",          "0000", "00"),
    ("load1_again",   "1100", "00"),
    ("ck1_x_other",   "110x", "x0"),
)


# ============================================================================
# Both cells
# ============================================================================
UNKNOWN_CASES = [(copies.CELLS["jt_dicelatch_1"], UNKNOWN_STEPS), (REGISTER, REGISTER_STEPS)]


@pytest.mark.parametrize("cell, steps", UNKNOWN_CASES, ids=[cell.name for cell, _ in UNKNOWN_CASES])
def test_unknown_pins_lose_the_bit_until_a_legal_write(tmp_path, cell, steps):
    lines = "".join(f'        #1 in = 4\'b{levels}; #1 $display("unknown: {name} %b%b", q0, q1);\n'
                    for name, levels, _ in steps)
    inputs = ", ".join(f".{pin}(in[{3 - index}])" for index, pin in enumerate(cell.pins[:4]))
    (tmp_path / "tb.v").write_text(
        "`timescale 1ns / 1ps\nmodule tb;\n    reg [3:0] in;\n    wire q0, q1;\n"
        f"    {cell.name} dut ({inputs}, .Q0(q0), .Q1(q1));\n"
        f"    initial begin\n{lines}    end\nendmodule\n")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(cell.model)], cwd=tmp_path,
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    printed = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("unknown:")]
    assert printed == [[name, outputs] for name, _, outputs in steps]


@pytest.mark.parametrize("name", sorted(copies.CELLS))
def test_model_matches_extracted_netlist_at_both_corners(name):
    """Every case in both simulators; the model must give each rail that both corners agree on, else x."""
    cell = copies.CELLS[name]
    cases = copies.load_cases(cell=cell)
    run_dir = RUN_DIR / cell.name
    spice = copies.simulate_corners(cases, run_dir, cell=cell)
    model = copies.replay_model(cases, run_dir, cell=cell)
    misses = copies.compare(copies.decide(cases, spice, cell=cell), model)
    assert not misses, "\n".join(f"{case} {phase} {output}: simulated {expected}, model {value}"
                                 for case, phase, output, expected, value in misses)
