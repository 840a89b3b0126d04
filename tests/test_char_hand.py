# ============================================================================
# test_char_hand.py  inverter energy and leakage against hand figures
# ============================================================================
import os
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "char"))

import hand_check  # noqa: E402
import specify  # noqa: E402

LIB       = REPO_DIR / "lib" / "jotile_typ_1p20V_25C.lib"
EXTRACTED = REPO_DIR / "build" / "extracted" / "jt_inv_1.spice"

NETLIST = """* stand-in
.subckt jt_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.38p pd=2.92u as=1.8p ps=15.58u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2.16u as=1.6p ps=14.02u w=0.74u l=0.13u
Cw0 A Y 0.2f
Cw1 VSS Y 0.3f
.ends jt_inv_1
"""


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("measured, inside", [(0.74, False), (0.76, True), (1.32, True), (1.34, False)])
def test_energy_band_edges(measured, inside):
    assert hand_check.within(measured, 1.0, hand_check.ENERGY_BAND)[1] is inside


@pytest.mark.parametrize("measured, inside", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_leakage_band_edges(measured, inside):
    assert hand_check.within(measured, 1.0, hand_check.LEAK_BAND)[1] is inside


def test_factor_of_two_falls_outside_both_bands():
    for band in (hand_check.ENERGY_BAND, hand_check.LEAK_BAND):
        assert not hand_check.within(2.0, 1.0, band)[1]
        assert not hand_check.within(0.5, 1.0, band)[1]


def test_zero_hand_figure_fails():
    with pytest.raises(hand_check.CheckError):
        hand_check.within(1.0, 0.0, hand_check.ENERGY_BAND)


# ----------------------------------------------------------------------------
# Own capacitance
# ----------------------------------------------------------------------------
def test_miller_parts_count_the_input_coupling_twice():
    parts = hand_check.own_capacitance(NETLIST)
    assert parts["miller_wiring"] == pytest.approx(0.2e-15)
    assert parts["wiring"] == pytest.approx(0.5e-15)
    overlap = hand_check.EPSILON_OX * (hand_check.OVERLAP["sg13_lv_pmos"] * 1.12e-6
                                       + hand_check.OVERLAP["sg13_lv_nmos"] * 0.74e-6)
    assert parts["miller_overlap"] == pytest.approx(2 * overlap)


def test_net_without_capacitance_fails():
    with pytest.raises(Exception):
        hand_check.own_capacitance(NETLIST, node="nothere")


# ----------------------------------------------------------------------------
# Operating point output
# ----------------------------------------------------------------------------
def test_power_line_is_read():
    assert hand_check.read_power("Circuit: x\npower = 3.748e-11\n") == pytest.approx(3.748e-11)


@pytest.mark.parametrize("text", ["", "power = -1e-11\n", "power = 1e-11\npower = 2e-11\n"])
def test_missing_repeated_or_negative_power_fails(text):
    with pytest.raises(hand_check.CheckError):
        hand_check.read_power(text)


# ----------------------------------------------------------------------------
# The committed Liberty
# ----------------------------------------------------------------------------
def test_inverter_energy_against_own_capacitance():
    library = specify.parse(LIB.read_text())
    own = sum(hand_check.own_capacitance(EXTRACTED.read_text()).values())
    energy = hand_check.liberty_energy(library)
    assert hand_check.within(energy, own * hand_check.VDD ** 2, hand_check.ENERGY_BAND)[1]


@pytest.mark.parametrize("level, when", [(0, "!A"), (1, "A")])
def test_inverter_leakage_against_operating_point(level, when):
    library = specify.parse(LIB.read_text())
    power = hand_check.operating_power(EXTRACTED, level, os.environ["PDK_ROOT"])
    assert hand_check.within(hand_check.liberty_leakage(library, when), power, hand_check.LEAK_BAND)[1]


def test_missing_cell_fails():
    library = specify.parse(LIB.read_text())
    with pytest.raises(hand_check.CheckError):
        hand_check.liberty_energy(library, cell="nokit_inv_1")


# ----------------------------------------------------------------------------
# Register states and pulse decks
# ----------------------------------------------------------------------------
import dff_check  # noqa: E402



@pytest.mark.parametrize("when, bits", [
    ("!D0&!D1&!CK0&!CK1&Q0", (0, 1)),
    ("D0&D1&!CK0&!CK1&!Q0", (1, 0)),
    ("!D0&!D1&CK0&CK1&Q0", (1, 1)),
    ("D0&D1&CK0&CK1&!Q0", (0, 0)),
])
def test_register_state_gives_master_and_slave(when, bits):
    assert dff_check.stored_bits(dff_check.state_levels(when)) == bits


@pytest.mark.parametrize("when", ["D0&D1&CK0&CK1", "D0&D1&CK0&CK1&Q0&&", "D0&D1&CK0&CK1&Q0|D1"])
def test_short_or_garbled_state_fails(when):
    with pytest.raises(hand_check.CheckError):
        dff_check.state_levels(when)


@pytest.mark.parametrize("text", ["", "q0_end = 1.2\nq0_end = 1.1\n", "q0_end = high\n"])
def test_missing_repeated_or_garbled_value_fails(text):
    with pytest.raises(hand_check.CheckError):
        dff_check.read_numbers(text, ["q0_end"])


def test_low_pulse_ends_on_the_rising_edge():
    lines, start, stop = dff_check.pulse_deck("x.spice", "typ_1p20V_25C", False, 1, 0.2e-9)
    assert start == pytest.approx(2.7e-9)
    assert stop == pytest.approx(4.7e-9)
    clock = next(line for line in lines if line.startswith("VCK0"))
    assert clock.count(" 1.2") == 3


def test_register_widths_read_high_then_low(tmp_path):
    table = 'index_1 ("0.0186, 0.5"); values ("{0}, 0.9");'
    text = ('library (x) { cell (jt_dicedff_1) { pin (CK0) { timing () { related_pin : "CK0"; '
            'timing_type : min_pulse_width; rise_constraint (w) { ' + table.format(0.11) + ' } '
            'fall_constraint (w) { ' + table.format(0.22) + ' } } } } }')
    assert dff_check.liberty_widths(specify.parse(text)) == pytest.approx((0.11e-9, 0.22e-9))
