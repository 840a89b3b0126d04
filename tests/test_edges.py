# ============================================================================
# test_edges.py  edge grid, Liberty reading and edge-hit decisions
# ============================================================================
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "seu"))

import edges  # noqa: E402
import hits   # noqa: E402
from hits import BenchError  # noqa: E402

VDD   = 1.2
LATCH = edges.CELLS["jt_dicelatch_1"]
PS    = 1e-12


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
def test_fine_leads_run_from_the_setup_time_to_0p4_ns():
    grid = edges.leads(108.7 * PS)
    fine = [lead for lead, offsets in grid if offsets == edges.FINE_OFFSETS]
    assert fine[0] == pytest.approx(108.7 * PS)
    assert fine[1] - fine[0] == pytest.approx(50 * PS)
    assert fine[-1] == pytest.approx(400 * PS)
    assert len(fine) == 7
    coarse = [lead for lead, offsets in grid if offsets == edges.COARSE_OFFSETS]
    assert coarse == [pytest.approx(600 * PS), pytest.approx(1000 * PS)]


def test_hits_run_from_100_ps_before_the_change_to_300_ps_after_it():
    assert edges.FINE_OFFSETS[0] == pytest.approx(-100 * PS)
    assert edges.FINE_OFFSETS[-1] == pytest.approx(300 * PS)
    assert len(edges.FINE_OFFSETS) == 9
    assert edges.COARSE_OFFSETS[0] == pytest.approx(-100 * PS)
    assert edges.COARSE_OFFSETS[-1] == pytest.approx(300 * PS)


def test_setup_just_under_0p4_ns_keeps_two_fine_leads():
    grid = edges.leads(399 * PS)
    assert [lead for lead, _ in grid][:2] == [pytest.approx(399 * PS), pytest.approx(400 * PS)]


def test_setup_past_0p4_ns_is_the_one_fine_lead():
    grid = edges.leads(401 * PS)
    assert [lead for lead, _ in grid] == [pytest.approx(401 * PS), pytest.approx(600 * PS),
                                          pytest.approx(1000 * PS)]


def test_setup_past_0p6_ns_drops_the_shorter_coarse_lead():
    grid = edges.leads(601 * PS)
    assert [lead for lead, _ in grid] == [pytest.approx(601 * PS), pytest.approx(1000 * PS)]


@pytest.mark.parametrize("setup", [0.0, -20 * PS])
def test_setup_that_is_not_positive_fails(setup):
    with pytest.raises(BenchError):
        edges.leads(setup)


def test_outputs_are_read_at_the_edge_plus_clock_to_q_plus_200_ps():
    times = edges.timing(150 * PS, 290 * PS)
    assert times.edge - times.change == pytest.approx(150 * PS)
    assert times.split - times.edge == pytest.approx(490 * PS)
    assert times.stop - times.edge == pytest.approx(2e-9)
    assert times.hit(-100 * PS) > 0


def test_each_node_is_struck_at_both_charges_and_each_buffer_at_1_pc():
    copies = edges.copies_of(LATCH, ("A", "B", "DB0"))
    assert [(copy.site, copy.charge) for copy in copies] == [("A", 1e-12), ("A", 100e-15), ("B", 1e-12),
                                                              ("B", 100e-15), ("DB0", 1e-12)]
    assert [copy.index for copy in copies] == [1, 2, 3, 4, 5]


def test_deck_holds_one_cell_and_one_source_a_copy(tmp_path):
    copies = edges.copies_of(LATCH, ("A", "GB1"))
    deck = edges.write_deck(tmp_path / "header.spice", tmp_path / "cells.spice", LATCH, copies)
    assert deck.count(" jt_dicelatch_1\n") == 3
    assert "Vsk3_0 hk3_0 x3.gb1 0" in deck
    assert "q0_k2" in deck and "VD0 D0 0 pwl" in deck and "VG1 G1 0 pwl" in deck


# ----------------------------------------------------------------------------
# Senses
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("node, bit, sense", [("A", 1, -1), ("A", 0, 1), ("B", 1, 1), ("B", 0, -1)])
def test_nodes_are_pushed_toward_their_old_value(node, bit, sense):
    assert edges.node_sense(LATCH, node, bit) == sense


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def table(kind, first):
    return f'{kind} (tpl) {{ index_1 ("0.0186, 0.1"); index_2 ("0.0186, 0.1"); ' \
           f'values ("{first}, 9.0", "9.0, 9.0"); }}'


def arc(related, kind, tables):
    return f'timing () {{ related_pin : "{related}"; timing_type : {kind}; {" ".join(tables)} }}'


def liberty(setups=None, delays=None, cell="jt_dicelatch_1", drop=None):
    setups = setups or {("D0", "G0"): 0.10, ("D0", "G1"): 0.11, ("D1", "G0"): 0.12, ("D1", "G1"): 0.13}
    delays = delays or {("G0", "Q0"): 0.30, ("G1", "Q0"): 0.31, ("G0", "Q1"): 0.32, ("G1", "Q1"): 0.33}
    pins = []
    for data in ("D0", "D1"):
        arcs = [arc(clock, "setup_falling", [table("rise_constraint", value), table("fall_constraint", value - 0.05)])
                for (pin, clock), value in setups.items() if pin == data and (pin, clock) != drop]
        pins.append(f'pin ({data}) {{ direction : input; {" ".join(arcs)} }}')
    for out in ("Q0", "Q1"):
        arcs = [arc(clock, "rising_edge", [table("cell_rise", value - 0.02), table("cell_fall", value)])
                for (clock, pin), value in delays.items() if pin == out and (clock, pin) != drop]
        arcs.append(arc("D0", "combinational", [table("cell_rise", 5.0), table("cell_fall", 5.0)]))
        pins.append(f'pin ({out}) {{ direction : output; {" ".join(arcs)} }}')
    return f'library (test) {{ cell ({cell}) {{ {" ".join(pins)} }} }}'


def test_liberty_gives_the_largest_first_setup_and_clock_to_q():
    setup, clock_to_q = edges.liberty_timing(liberty(), LATCH)
    assert setup == pytest.approx(0.13e-9)
    assert clock_to_q == pytest.approx(0.33e-9)


def test_largest_setup_in_either_order():
    first = {("D0", "G0"): 0.20, ("D0", "G1"): 0.11, ("D1", "G0"): 0.12, ("D1", "G1"): 0.13}
    second = {("D0", "G0"): 0.10, ("D0", "G1"): 0.11, ("D1", "G0"): 0.12, ("D1", "G1"): 0.20}
    assert edges.liberty_timing(liberty(setups=first), LATCH)[0] == pytest.approx(0.20e-9)
    assert edges.liberty_timing(liberty(setups=second), LATCH)[0] == pytest.approx(0.20e-9)


def test_largest_clock_to_q_in_either_order():
    first = {("G0", "Q0"): 0.40, ("G1", "Q0"): 0.31, ("G0", "Q1"): 0.32, ("G1", "Q1"): 0.33}
    second = {("G0", "Q0"): 0.30, ("G1", "Q0"): 0.31, ("G0", "Q1"): 0.32, ("G1", "Q1"): 0.40}
    assert edges.liberty_timing(liberty(delays=first), LATCH)[1] == pytest.approx(0.40e-9)
    assert edges.liberty_timing(liberty(delays=second), LATCH)[1] == pytest.approx(0.40e-9)


@pytest.mark.parametrize("text", [liberty(drop=("D1", "G0")), liberty(drop=("G1", "Q1")),
                                  liberty(cell="jt_inv_1"), liberty()[:-3], "library (x) { cell (y) "])
def test_missing_or_garbled_liberty_fails(text):
    with pytest.raises(BenchError):
        edges.liberty_timing(text, LATCH)


def test_table_without_values_fails():
    text = liberty().replace('values ("0.1, 9.0", "9.0, 9.0");', "", 1)
    with pytest.raises(BenchError):
        edges.liberty_timing(text, LATCH)


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------
def cell_values(key, bit, when, **changes):
    values = {f"{node.lower()}_{key}_{when}": LATCH.node_value(node, bit) * VDD for node in LATCH.nodes}
    values.update({f"{pin.lower()}_{key}_{when}": bit * VDD for pin in LATCH.outputs})
    values.update(changes)
    return values


def run_values(copy, end_bit, split_bit=None, carried=None, swing=1.0, **changes):
    key = copy.key
    values = {f"hit_{key}_before": 0.0, f"hit_{key}_max": swing, f"hit_{key}_min": 0.0,
              f"hit_{key}_charge": copy.charge if carried is None else carried}
    values.update(cell_values(key, end_bit, "end"))
    values.update({f"{pin.lower()}_{key}_split": (end_bit if split_bit is None else split_bit) * VDD
                   for pin in LATCH.outputs})
    values.update(changes)
    return values


NODE   = edges.Copy(1, ("A",), 1e-12, True)
SMALL  = edges.Copy(2, ("A",), 100e-15, True)
BUFFER = edges.Copy(3, ("DB0",), 1e-12, False)


def test_node_hit_that_captures_the_new_bit_passes():
    verdict = edges.judge(LATCH, NODE, run_values(NODE, 1), 1, VDD)
    assert not verdict.error and not verdict.split and verdict.sound


def test_node_hit_that_keeps_the_old_bit_is_an_error():
    verdict = edges.judge(LATCH, NODE, run_values(NODE, 0), 1, VDD)
    assert verdict.error and "keeps the old bit" in verdict.notes


def test_buffer_hit_may_keep_the_old_bit():
    verdict = edges.judge(LATCH, BUFFER, run_values(BUFFER, 0), 1, VDD)
    assert not verdict.error


def test_buffer_hit_that_ends_at_neither_bit_is_an_error():
    values = run_values(BUFFER, 1, b_k3_end=0.6)
    verdict = edges.judge(LATCH, BUFFER, values, 1, VDD)
    assert verdict.error and "ends at neither bit" in verdict.notes


def test_node_off_its_rail_at_the_end_is_an_error():
    verdict = edges.judge(LATCH, NODE, run_values(NODE, 1, d_k1_end=0.2), 1, VDD)
    assert verdict.error


def test_one_output_just_past_the_rail_band_is_a_split():
    band = hits.RAIL_FRACTION * VDD
    inside = edges.judge(LATCH, NODE, run_values(NODE, 1, q1_k1_split=VDD - band + 0.001), 1, VDD)
    outside = edges.judge(LATCH, NODE, run_values(NODE, 1, q1_k1_split=VDD - band - 0.001), 1, VDD)
    assert not inside.split and outside.split


@pytest.mark.parametrize("q0, q1", [(0.0, VDD), (VDD, 0.0)])
def test_outputs_at_different_rails_are_a_split_either_way(q0, q1):
    verdict = edges.judge(LATCH, BUFFER, run_values(BUFFER, 1, q0_k3_split=q0, q1_k3_split=q1), 1, VDD)
    assert verdict.split and not verdict.error


def test_split_counts_even_when_the_bit_ends_right():
    verdict = edges.judge(LATCH, NODE, run_values(NODE, 1, split_bit=0, q1_k1_split=VDD), 1, VDD)
    assert verdict.split and not verdict.error


@pytest.mark.parametrize("carried, fails", [(1.0099e-12, False), (1.0101e-12, True), (0.9899e-12, True)])
def test_pulse_charge_is_held_to_one_percent(carried, fails):
    values = run_values(NODE, 1, carried=carried)
    if fails:
        with pytest.raises(BenchError):
            edges.judge(LATCH, NODE, values, 1, VDD)
    else:
        edges.judge(LATCH, NODE, values, 1, VDD)


def test_site_that_swings_too_little_at_1_pc_is_unsound():
    assert not edges.judge(LATCH, NODE, run_values(NODE, 1, swing=0.299), 1, VDD).sound
    assert edges.judge(LATCH, NODE, run_values(NODE, 1, swing=0.301), 1, VDD).sound
    assert edges.judge(LATCH, SMALL, run_values(SMALL, 1, swing=0.1), 1, VDD).sound


def test_stored_bit_needs_every_node_and_output():
    values = cell_values("k1", 1, "end")
    assert edges.stored(LATCH, values, "k1", "end", VDD) == 1
    values["c_k1_end"] = 0.0
    assert edges.stored(LATCH, values, "k1", "end", VDD) is None


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
NETLIST = """* stand-in
.subckt jt_dicelatch_1 D0 D1 G0 G1 Q0 Q1 VDD VSS
X0 a b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 b a VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends jt_dicelatch_1
"""


def arguments(tmp_path, netlist=None, lib=None, cell=None):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    if netlist is None:
        netlist = tmp_path / "cells.spice"
        netlist.write_text(NETLIST)
    if lib is None:
        lib = tmp_path / "cells.lib"
        lib.write_text(liberty())
    argv = ["edges.py", "--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path / "run"),
            "--vdd", "1.2", "--liberty", str(lib)]
    return argv + (["--cell", cell] if cell else [])


def test_missing_liberty_fails(tmp_path, capsys):
    assert edges.main(arguments(tmp_path, lib=tmp_path / "none.lib")) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    assert edges.main(arguments(tmp_path, cell="nokit_cell")) == 1
    assert "no edge grid" in capsys.readouterr().err


def test_netlist_without_a_memory_node_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace(" a ", " p ").replace(" b ", " r "))
    assert edges.main(arguments(tmp_path, netlist=netlist)) == 1
    assert "no memory node" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Register
# ----------------------------------------------------------------------------
REGISTER = edges.CELLS["jt_dicedff_1"]


def test_register_closes_on_the_rising_edge():
    assert REGISTER.closing == "setup_rising"
    assert [latch.name for latch in REGISTER.latch_list] == ["master", "slave"]
    assert LATCH.latch_list[0].nodes == ("A", "B", "C", "D")


def test_register_slave_takes_the_old_bit_before_the_data_change(tmp_path):
    copies = edges.copies_of(REGISTER, ("SA", "CKB1"))
    deck = edges.write_deck(tmp_path / "h.spice", tmp_path / "n.spice", REGISTER, copies, prime=True)
    assert "VCK1 CK1 0 pwl(0 0 9e-11 0 1.1e-10 vdd 8.9e-10 vdd 9.1e-10 0 {tedge-1e-11} 0 {tedge+1e-11} vdd)" in deck
    times = edges.timing(400 * PS, 650 * PS, edges.PRIMED_START)
    assert times.hit(edges.FINE_OFFSETS[0]) > edges.PRIME[1] + 200 * PS
    assert [copy.charge for copy in copies] == [1e-12, 100e-15, 1e-12]


def test_stored_bit_of_one_latch_leaves_out_the_other():
    values = {f"{node.lower()}_k1_end": REGISTER.node_value(node, 1) * VDD for node in REGISTER.nodes}
    values.update({"q0_k1_end": VDD, "q1_k1_end": VDD, "ma_k1_end": 0.0, "mb_k1_end": VDD})
    assert edges.stored(REGISTER, values, "k1", "end", VDD) is None
    assert edges.stored(REGISTER, values, "k1", "end", VDD, ("SA", "SB", "SC", "SD")) == 1


def register_arguments(tmp_path, *extra):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("jt_dicelatch_1 D0 D1 G0 G1", "jt_dicedff_1 D0 D1 CK0 CK1")
                       .replace("jt_dicelatch_1", "jt_dicedff_1").replace(" a ", " ma ").replace(" b ", " mb "))
    return ["edges.py", "--cell", "jt_dicedff_1", "--netlist", str(netlist), "--header", str(header),
            "--dir", str(tmp_path / "run"), "--vdd", "1.2"] + list(extra)


@pytest.mark.parametrize("extra", [(), ("--setup-ps", "400"), ("--clock-to-q-ps", "650"),
                                   ("--liberty", "x.lib", "--setup-ps", "400", "--clock-to-q-ps", "650")])
def test_register_timing_needs_the_liberty_or_both_fixed_values(tmp_path, capsys, extra):
    assert edges.main(register_arguments(tmp_path, *extra)) == 1
    assert "give --liberty" in capsys.readouterr().err


def test_register_liberty_without_the_cell_fails(tmp_path, capsys):
    lib = tmp_path / "cells.lib"
    lib.write_text(liberty())
    assert edges.main(register_arguments(tmp_path, "--liberty", str(lib))) == 1
    assert "0 cell groups named jt_dicedff_1" in capsys.readouterr().err
