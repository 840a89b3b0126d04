# ============================================================================
# test_pairs.py  pair cases, joint bisection and pair figures
# ============================================================================
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "seu"))

import edges  # noqa: E402
import pairs  # noqa: E402
from hits import BenchError  # noqa: E402
from pairs import SearchError  # noqa: E402

LATCH = edges.CELLS["jt_dicelatch_1"]
FC    = 1e-15


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def all_sites():
    return {site for node in LATCH.nodes for site in (node,) + LATCH.members[node]}


def test_every_site_belongs_to_its_node():
    owners = pairs.site_owners(LATCH, all_sites())
    assert owners["PB3"] == "B" and owners["HN1"] == "C" and owners["ND1"] == "D" and owners["A"] == "A"
    assert list(owners)[0] == "A"


def test_pairs_join_sites_of_different_nodes_only():
    owners = pairs.site_owners(LATCH, all_sites())
    cases = pairs.cases_for(owners, 1)
    singles = [case for case in cases if not case.paired]
    paired = [case for case in cases if case.paired]
    assert len(singles) == len(owners)
    assert all(case.owners[0] != case.owners[1] for case in paired)
    groups = [1 + len(LATCH.members[node]) for node in LATCH.nodes]
    cross = sum(a * b for i, a in enumerate(groups) for b in groups[i + 1:])
    assert len(paired) == cross
    assert any(case.sites == ("PB1", "PD1") for case in paired)
    assert not any(set(case.sites) == {"B", "PB1"} for case in paired)


def test_chunks_cover_every_case_once():
    parts = pairs.chunks(list(range(70)), 32)
    assert [len(part) for part in parts] == [32, 32, 6]
    assert sum(parts, []) == list(range(70))


def test_hold_stimulus_stores_the_bit_then_turns_the_data():
    params, stop = pairs.stimulus(1)
    assert params["bit"] == 0
    assert params["tedge"] < params["tchange"] < params["thit"]
    assert stop - params["thit"] == pytest.approx(2e-9)


# ----------------------------------------------------------------------------
# Joint bisection
# ----------------------------------------------------------------------------
def thresholds(*values):
    calls = []

    def flips_at(charges):
        calls.append(list(charges))
        return [charge >= value * FC for charge, value in zip(charges, values)]
    return flips_at, calls


@pytest.mark.parametrize("first, second", [(12.7, 300.0), (300.0, 12.7)])
def test_each_case_is_bracketed_within_tolerance(first, second):
    flips_at, calls = thresholds(first, second)
    bounds = pairs.bisect_together(flips_at, ["x", "y"])
    for (low, high), value in zip(bounds, (first, second)):
        assert low < value * FC <= high
        assert high / low - 1 <= pairs.QCRIT_TOLERANCE
    assert len(calls) == 2 + pairs.QCRIT_STEPS


def test_case_that_flips_at_the_low_end_fails():
    flips_at, _ = thresholds(12.7, 0.5)
    with pytest.raises(SearchError, match="y flips"):
        pairs.bisect_together(flips_at, ["x", "y"])


def test_case_that_holds_at_the_high_end_fails():
    flips_at, _ = thresholds(5000.0, 12.7)
    with pytest.raises(SearchError, match="x holds"):
        pairs.bisect_together(flips_at, ["x", "y"])


def test_search_one_step_short_fails():
    flips_at, _ = thresholds(12.7)
    with pytest.raises(SearchError, match="wider"):
        pairs.bisect_together(flips_at, ["x"], steps=pairs.QCRIT_STEPS - 1)


def test_empty_search_range_fails():
    with pytest.raises(BenchError, match="empty"):
        pairs.bisect_together(lambda charges: [True] * len(charges), ["x"], low=1e-12, high=1e-15)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def results(pair_value, node_pair_value, single_value=1000.0):
    return [(pairs.Case(("A",), ("A",), 0), single_value, None),
            (pairs.Case(("B",), ("B",), 1), 1000.0, None),
            (pairs.Case(("PB1", "PD1"), ("B", "D"), 0), pair_value, pair_value * 0.99),
            (pairs.Case(("A", "D"), ("A", "D"), 1), node_pair_value, node_pair_value * 0.99)]


@pytest.mark.parametrize("first, second", [(14.4, 12.7), (12.7, 14.4)])
def test_least_pair_in_both_orders(first, second):
    values, case = pairs.figures(results(first, second), tuple(LATCH.nodes))
    assert values["min_pair_qcrit_fC"] == 12.7
    assert case.name == ("PB1+PD1" if first < second else "A+D")


def test_node_pairs_leave_out_midpoints():
    values, _ = pairs.figures(results(5.0, 20.0), tuple(LATCH.nodes))
    assert values["min_node_pair_qcrit_fC"] == 20.0
    assert values["min_pair_qcrit_fC"] == 5.0


def test_least_single_in_both_orders():
    for first, second in ((400.0, 300.0), (300.0, 400.0)):
        entries = results(1000.0, 1000.0, first)
        entries[1] = (entries[1][0], second, None)
        assert pairs.figures(entries, tuple(LATCH.nodes))[0]["min_single_qcrit_fC"] == 300.0


def test_figures_without_pairs_fail():
    with pytest.raises(BenchError):
        pairs.figures(results(12.7, 14.4)[:2], tuple(LATCH.nodes))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
NETLIST = """* stand-in
.subckt jt_dicelatch_1 D0 D1 G0 G1 Q0 Q1 VDD VSS
X0 a b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 c d VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends jt_dicelatch_1
"""


def arguments(tmp_path, cell=None):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    argv = ["pairs.py", "--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path / "run"),
            "--vdd", "1.2"]
    return argv + (["--cell", cell] if cell else [])


def test_netlist_without_the_midpoints_fails(tmp_path, capsys):
    assert pairs.main(arguments(tmp_path)) == 1
    assert "HP0" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    assert pairs.main(arguments(tmp_path, cell="nokit_cell")) == 1
    assert "no hit sites" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Register
# ----------------------------------------------------------------------------
REGISTER = edges.CELLS["jt_dicedff_1"]
MASTER, SLAVE = REGISTER.latch_list


def register_sites():
    return {site for node in REGISTER.nodes for site in (node,) + REGISTER.members[node]}


def test_register_pairs_stay_within_one_latch():
    for latch in (MASTER, SLAVE):
        owners = pairs.site_owners(REGISTER, register_sites(), latch.nodes)
        assert set(owners.values()) == set(latch.nodes)
        cases = pairs.cases_for(owners, 0)
        assert len(cases) == 110
        assert all(set(case.owners) <= set(latch.nodes) for case in cases)
    owners = pairs.site_owners(REGISTER, register_sites(), SLAVE.nodes)
    assert owners["SPB3"] == "SB" and owners["SWN1"] == "SC" and "MA" not in owners


def test_slave_is_hit_once_the_clocks_are_back():
    params, stop = pairs.stimulus(1, SLAVE)
    assert params["bit"] == 0
    assert params["tedge"] < params["tchange"] < params["tback"] < params["thit"]
    assert stop - params["thit"] == pytest.approx(2e-9)


def test_register_is_hit_once_it_has_settled():
    master, _ = pairs.stimulus(0, MASTER)
    slave, _ = pairs.stimulus(0, SLAVE)
    assert master["tchange"] - master["tedge"] >= 0.29e-9
    assert master["thit"] - master["tedge"] >= 0.89e-9
    assert slave["thit"] - slave["tback"] >= 0.49e-9
    assert pairs.stimulus(1, edges.CELLS["jt_dicelatch_1"].latch_list[0]) == pairs.stimulus(1)


def test_slave_deck_returns_the_clocks(tmp_path):
    copies = [edges.Copy(1, ("SA", "SB"), 1e-12)]
    deck = edges.write_deck(tmp_path / "h.spice", tmp_path / "n.spice", REGISTER, copies, back=SLAVE.returns)
    assert "VCK0 CK0 0 pwl(0 0 {tedge-1e-11} 0 {tedge+1e-11} vdd {tback-1e-11} vdd {tback+1e-11} 0)" in deck
    assert ".param tback=1n" in deck
    master = edges.write_deck(tmp_path / "h.spice", tmp_path / "n.spice", REGISTER, copies, back=MASTER.returns)
    assert "tback" not in master


def register_results(master_value, slave_value):
    return [(pairs.Case(("MA",), ("MA",), 0), 1000.0, None),
            (pairs.Case(("SA",), ("SA",), 1), 700.0, None),
            (pairs.Case(("MPB3", "MC"), ("MB", "MC"), 0), master_value, master_value * 0.99),
            (pairs.Case(("SB", "SC"), ("SB", "SC"), 1), slave_value, slave_value * 0.99)]


@pytest.mark.parametrize("master_value, slave_value", [(21.5, 19.0), (19.0, 21.5)])
def test_least_register_pair_in_both_orders(master_value, slave_value):
    values, case = pairs.figures(register_results(master_value, slave_value), tuple(REGISTER.nodes))
    assert values["min_pair_qcrit_fC"] == 19.0
    assert case.name == ("SB+SC" if slave_value < master_value else "MPB3+MC")
    assert values["min_single_qcrit_fC"] == 700.0


def test_register_just_past_the_search_tolerance_fails():
    flips_at, _ = thresholds(18.4)
    bounds = pairs.bisect_together(flips_at, ["SB+SC"])
    assert bounds[0][1] / bounds[0][0] - 1 <= pairs.QCRIT_TOLERANCE
    with pytest.raises(SearchError, match="wider"):
        pairs.bisect_together(flips_at, ["SB+SC"], tolerance=bounds[0][1] / bounds[0][0] - 1.0001)


REGISTER_NETLIST = """* register stand-in
.subckt jt_dicedff_1 D0 D1 CK0 CK1 Q0 Q1 VDD VSS
X0 ma mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 sa sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends jt_dicedff_1
"""


def test_register_netlist_without_its_midpoints_fails(tmp_path, capsys):
    argv = arguments(tmp_path, cell="jt_dicedff_1")
    (tmp_path / "cells.spice").write_text(REGISTER_NETLIST)
    assert pairs.main(argv) == 1
    error = capsys.readouterr().err
    assert "MHP0" in error and "SND3" in error
