# ============================================================================
# test_lib_compare.py  Liberty against Liberty, value by value
# ============================================================================
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "char"))

import lib_compare  # noqa: E402

SLEW = "0.0186, 0.0966"
LOAD = "0.001, 0.0234"


def table(kind, first="0.1", last="0.4", index=SLEW):
    return (f'{kind} (t) {{ index_1 ("{index}"); index_2 ("{LOAD}"); '
            f'values ("{first}, 0.2", "0.3, {last}"); }}')


def cell(name="jt_inv_1", rise="0.1", last="0.4", energy="0.05", width="0.22", leakage="40.1",
         index=SLEW, drop=()):
    delays = {"cell_rise": table("cell_rise", rise, last, index), "cell_fall": table("cell_fall"),
              "rise_transition": table("rise_transition"), "fall_transition": table("fall_transition")}
    arc = " ".join(text for kind, text in delays.items() if kind not in drop)
    return f"""cell ({name}) {{ area : 1; cell_leakage_power : 45.7;
  leakage_power () {{ value : {leakage}; when : "A"; }}
  leakage_power () {{ value : 51.3; when : "!A"; }}
  pin (A) {{ direction : input; capacitance : 0.0034; rise_capacitance : 0.0033; fall_capacitance : 0.0035;
    timing () {{ related_pin : "A"; timing_type : min_pulse_width;
      rise_constraint (w) {{ index_1 ("0.0186, 0.5"); values ("{width}, 0.9"); }} }} }}
  pin (Y) {{ direction : output; function : "!A";
    timing () {{ related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; {arc} }}
    internal_power () {{ related_pin : "A"; {table("rise_power", energy, "0.08")} {table("fall_power")} }} }} }}"""


def library(*cells):
    return 'library (x) { time_unit : "1ns"; ' + " ".join(cells or (cell(), cell("jt_buf_1"))) + " }"


def run(tmp_path, capsys, old, new, *extra):
    (tmp_path / "old.lib").write_text(old)
    (tmp_path / "new.lib").write_text(new)
    code = lib_compare.main([str(tmp_path / "old.lib"), str(tmp_path / "new.lib"), *extra])
    out, err = capsys.readouterr()
    return code, out, err


def line_of(out, kind):
    return next(line for line in out.splitlines() if line.startswith(kind + " "))


# ----------------------------------------------------------------------------
# Bars
# ----------------------------------------------------------------------------
def test_identical_files_pass(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, library(), library())
    assert code == 0
    assert out.splitlines()[-1] == "lib_compare: PASS"
    assert "cell_rise" in out and "rise_power" in out and "leakage_power" in out
    assert line_of(out, "cell_rise").split()[1] == "8"


@pytest.mark.parametrize("old, new, code", [
    ("0.1", "0.1019", 0), ("0.1019", "0.1", 0),
    ("0.1", "0.1021", 1), ("0.1021", "0.1", 1),
    ("1.0", "1.0099", 0), ("1.0", "0.9901", 0),
    ("1.0", "1.0101", 1), ("1.0", "0.9899", 1),
])
def test_delay_bar_is_2_ps_or_1_percent(tmp_path, capsys, old, new, code):
    result, out, _ = run(tmp_path, capsys, library(cell(rise=old)), library(cell(rise=new)))
    assert result == code
    assert out.splitlines()[-1] == ("lib_compare: PASS" if code == 0 else "lib_compare: FAIL (1 values past their bar)")


@pytest.mark.parametrize("new, code", [("0.050495", 0), ("0.04951", 0), ("0.05051", 1), ("0.04949", 1)])
def test_power_bar_is_1_percent(tmp_path, capsys, new, code):
    result, out, _ = run(tmp_path, capsys, library(cell()), library(cell(energy=new)))
    assert result == code
    assert ("1 past" in line_of(out, "rise_power")) == bool(code)


@pytest.mark.parametrize("old, new, code", [("0", "9e-7", 0), ("0", "1.1e-6", 1)])
def test_power_near_zero_has_a_floor(tmp_path, capsys, old, new, code):
    assert run(tmp_path, capsys, library(cell(energy=old)), library(cell(energy=new)))[0] == code


def test_pulse_width_takes_the_time_bar(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, library(cell(width="0.1")), library(cell(width="0.1019")))
    assert code == 0
    assert "min_pulse_width" in out
    assert "1.900 ps" in line_of(out, "min_pulse_width")


def test_leakage_is_paired_by_its_condition(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, library(cell()), library(cell(leakage="40.6")))
    assert code == 1
    assert 'when=A' in line_of(out, "leakage_power")


def test_largest_difference_does_not_depend_on_the_order(tmp_path, capsys):
    first = library(cell(rise="0.1", last="0.4"))
    second = library(cell(rise="0.1015", last="0.3985"))
    _, forward, _ = run(tmp_path, capsys, first, second)
    _, backward, _ = run(tmp_path, capsys, second, first)
    assert line_of(forward, "cell_rise") == line_of(backward, "cell_rise")
    assert "1.500 ps" in line_of(forward, "cell_rise")


def test_cells_option_leaves_other_cells_out(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, library(), library(cell()), "--cells", "jt_inv_1")
    assert code == 0
    assert line_of(out, "cell_rise").split()[1] == "4"


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("new, message", [
    (library(cell(drop=("fall_transition",)), cell("jt_buf_1")), "fall_transition"),
    (library(cell()), "jt_buf_1"),
    (library(cell(index="0.0186, 0.0967"), cell("jt_buf_1")), "index values differ"),
    (library(cell(rise="0.1x"), cell("jt_buf_1")), "not a number"),
    (library(cell(index="0.0186, 0.09x"), cell("jt_buf_1")), "not a number"),
    (library(cell(leakage="4o.1"), cell("jt_buf_1")), "not a number"),
    (library().replace('"0.3, 0.4"', '"0.3"', 1), "unequal length"),
    (library()[:-3], "expected"),
], ids=["table", "cell", "index", "value", "index_value", "leakage", "row_length", "truncated"])
def test_unpaired_or_garbled_files_fail(tmp_path, capsys, new, message):
    for old, other in ((library(), new), (new, library())):
        code, out, err = run(tmp_path, capsys, old, other)
        assert code == 1
        assert message in err
        assert "PASS" not in out


def test_missing_cell_asked_for_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, library(), library(), "--cells", "jt_inv_1,jt_nokit_1")
    assert code == 1
    assert "no cell jt_nokit_1" in err


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "old.lib").write_text(library())
    code = lib_compare.main([str(tmp_path / "old.lib"), str(tmp_path / "none.lib")])
    assert code == 1
    assert "none.lib" in capsys.readouterr().err


def test_other_time_unit_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, library(), library().replace('"1ns"', '"1ps"'))
    assert code == 1
    assert "time_unit" in err
