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

    missing = subprocess.run([sys.executable, script, tmp_path / "none.log", CASE_DIR / "tiny.lib"],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "fo4_check.py:" in missing.stderr
