# ============================================================================
# test_fo4_check.py  kit inverter bench against Liberty
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
CASE_DIR = REPO_DIR / "tests" / "cases" / "fo4"
sys.path.insert(0, str(REPO_DIR / "char"))

import fo4_check  # noqa: E402

LIBERTY = (CASE_DIR / "tiny.lib").read_text()
LOG     = (CASE_DIR / "run_output.txt").read_text()
SWAPPED = (CASE_DIR / "run_swapped_output.txt").read_text()


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
def test_hand_interpolation():
    # Load 4 x 2.75 fF = 11 fF, halfway along the load axis (1 .. 21 fF).
    # Rise at the falling input's slew, 20 ps: (20 + 60) / 2 = 40 ps.
    # Fall at the rising input's slew, 100 ps: (30 + 70) / 2 = 50 ps.
    results = fo4_check.check(LOG, LIBERTY)
    assert results["kit_table_rise_ps"] == pytest.approx(40.0)
    assert results["kit_table_fall_ps"] == pytest.approx(50.0)
    assert results["kit_rise_vs_table"] == pytest.approx(1.0)
    assert results["kit_fall_vs_table"] == pytest.approx(1.2)


def test_hand_slews():
    # Rising edge at KA after IN falls in 20 ps: (30 + 70) / 2 = 50 ps, 100 / 50 = 2.
    # Falling edge at KA after IN rises in 60 ps: (20 + 30) / 2 = 25 ps, 20 / 25 = 0.8.
    results = fo4_check.check(LOG, LIBERTY)
    assert results["kit_table_rise_slew_ps"] == pytest.approx(50.0)
    assert results["kit_table_fall_slew_ps"] == pytest.approx(25.0)
    assert results["kit_rise_slew_vs_table"] == pytest.approx(2.0)
    assert results["kit_fall_slew_vs_table"] == pytest.approx(0.8)


def test_swapped_edges_invert_slew_figures():
    # The kit measures of run_output.txt with rise and fall swapped, as
    # tests/faults/swapped_kit_edges.patch does to the deck. A post step that
    # exits non-zero leaves every row of the bench unmeasured, so fo4_check
    # prints these figures and the spec rows reject them.
    results = fo4_check.check(SWAPPED, LIBERTY)
    assert results["kit_rise_slew_vs_table"] == pytest.approx(0.4)
    assert results["kit_fall_slew_vs_table"] == pytest.approx(4.0)
    assert results["kit_rise_vs_table"] == pytest.approx(60 / 70)
    assert results["kit_fall_vs_table"] == pytest.approx(40 / 30)


def test_swapped_slews_change_the_result():
    swapped = LOG.replace("kit_in_rise_ps = 100", "kit_in_rise_ps = X").replace(
        "kit_in_fall_ps = 20", "kit_in_rise_ps = 20").replace("kit_in_rise_ps = X", "kit_in_fall_ps = 100")
    results = fo4_check.check(swapped, LIBERTY)
    assert results["kit_table_rise_ps"] == pytest.approx(70.0)
    assert results["kit_table_fall_ps"] == pytest.approx(30.0)


def test_interpolation_in_both_axis_orders():
    table = ([0.02, 0.10], [0.001, 0.021], [[0.020, 0.060], [0.040, 0.100]])
    assert fo4_check.interpolate(table, 0.06, 0.011) == pytest.approx(0.055)
    assert fo4_check.interpolate(table, 0.02, 0.021) == pytest.approx(0.060)
    assert fo4_check.interpolate(table, 0.10, 0.001) == pytest.approx(0.040)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slew, load", [(0.0195, 0.011), (0.1005, 0.011), (0.06, 0.0009), (0.06, 0.0215)])
def test_point_just_outside_grid_fails(slew, load):
    table = ([0.02, 0.10], [0.001, 0.021], [[0.020, 0.060], [0.040, 0.100]])
    with pytest.raises(fo4_check.CheckError, match="outside"):
        fo4_check.interpolate(table, slew, load)


def test_missing_figure_fails():
    with pytest.raises(fo4_check.CheckError, match="kit_fall_ps"):
        fo4_check.check(LOG.replace("kit_fall_ps = 60\n", ""), LIBERTY)


def test_garbled_figure_fails():
    with pytest.raises(fo4_check.CheckError, match="no number"):
        fo4_check.check(LOG.replace("kit_rise_ps = 40", "kit_rise_ps = 4O"), LIBERTY)


@pytest.mark.parametrize("line", ["in_rise_ps = 60", "in_fall_ps = 20", "kit_in_rise_ps = 100", "kit_in_fall_ps = 20"])
def test_missing_slew_fails(line):
    name = line.split()[0]
    with pytest.raises(fo4_check.CheckError, match=f"lacks {name}"):
        fo4_check.check(LOG.replace(line + "\n", ""), LIBERTY)


@pytest.mark.parametrize("line, garbled", [("in_fall_ps = 20", "in_fall_ps = 2O"),
                                           ("in_rise_ps = 60", "in_rise_ps = nan"),
                                           ("kit_in_fall_ps = 20", "kit_in_fall_ps = inf")])
def test_garbled_slew_fails(line, garbled):
    with pytest.raises(fo4_check.CheckError, match="no number"):
        fo4_check.check(LOG.replace(line, garbled), LIBERTY)


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_missing_transition_table_fails(table):
    with pytest.raises(fo4_check.CheckError, match=f"no {table} table"):
        fo4_check.check(LOG, LIBERTY.replace(f"{table} (", "internal_power ("))


@pytest.mark.parametrize("line, changed", [
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 20.5;"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 79.5;"),
    ("slew_derate_from_library : 1;",       "slew_derate_from_library : 0.6;"),
    ("input_threshold_pct_rise : 50;",      "input_threshold_pct_rise : 40;"),
])
def test_other_thresholds_fail(line, changed):
    with pytest.raises(fo4_check.CheckError, match="the bench measures at"):
        fo4_check.check(LOG, LIBERTY.replace(line, changed))


@pytest.mark.parametrize("line", ["slew_lower_threshold_pct_fall : 20;", "slew_derate_from_library : 1;",
                                  "output_threshold_pct_fall : 50;"])
def test_missing_or_repeated_threshold_fails(line):
    with pytest.raises(fo4_check.CheckError, match="0 times"):
        fo4_check.check(LOG, LIBERTY.replace(line, ""))
    with pytest.raises(fo4_check.CheckError, match="2 times"):
        fo4_check.check(LOG, LIBERTY.replace(line, line + "\n  " + line))


def test_garbled_threshold_fails():
    with pytest.raises(fo4_check.CheckError, match="garbled"):
        fo4_check.check(LOG, LIBERTY.replace("slew_derate_from_library : 1;", "slew_derate_from_library : one;"))


def test_missing_cell_fails():
    with pytest.raises(fo4_check.CheckError, match="no cell"):
        fo4_check.check(LOG, LIBERTY.replace("sg13g2_inv_1", "nokit_inv_1"))


def test_short_table_fails():
    with pytest.raises(fo4_check.CheckError, match="grid"):
        fo4_check.check(LOG, LIBERTY.replace('"0.040, 0.100"', '"0.040"'))


def test_command_line_exit_codes(tmp_path):
    script = REPO_DIR / "char" / "fo4_check.py"
    done = subprocess.run([sys.executable, script, CASE_DIR / "run_output.txt", CASE_DIR / "tiny.lib"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "kit_fall_vs_table = 1.2" in done.stdout
    assert "kit_fall_slew_vs_table = 0.8" in done.stdout

    missing = subprocess.run([sys.executable, script, tmp_path / "none.log", CASE_DIR / "tiny.lib"],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "fo4_check.py:" in missing.stderr
