# ============================================================================
# test_ci_profile.py  profile tables of a CI run
# ============================================================================
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
CASE_DIR = REPO_DIR / "tests" / "cases" / "ci_profile"
sys.path.insert(0, str(REPO_DIR / "char"))

import ci_profile  # noqa: E402

LOG    = (CASE_DIR / "ci.log").read_text()
REPORT = (CASE_DIR / "jotile_typ_1p20V_25C.txt").read_text()
FIRST  = "profile jt_inv_1/arc_A_Y_rise runs 6 wall_s 10.0 analysis_s 7.0 load_s 4.0 points 3000 rejected 300 iterations 9000"
SECOND = "profile jt_inv_1/arc_A_Y_rise runs 4 wall_s 6.0 analysis_s 5.0 load_s 2.0 points 1000 rejected 100 iterations 3000"
ALTER  = "profile write_0 mode alter runs 5 wall_s 10 analysis_s 8 load_s 3 points 2000 rejected 20 iterations 4000"
RESET  = "profile a mode reset runs 3 wall_s 4.5"


def write_set(tmp_path, log=LOG, report=REPORT, benches=None):
    (tmp_path / "ci.log").write_text(log)
    (tmp_path / "jotile_typ_1p20V_25C.txt").write_text(report)
    sessions = benches or {"seu_latch/typ_1p20V_25C/write_0": ALTER, "tap_supply/typ_1p20V_25C/a": RESET}
    for folder, line in sessions.items():
        (tmp_path / "spec" / folder).mkdir(parents=True)
        (tmp_path / "spec" / folder / "profile.txt").write_text(line + "\n")
    return ["--log", str(tmp_path / "ci.log"), "--reports", str(tmp_path / "jotile_typ_1p20V_25C.txt"),
            "--benches", str(tmp_path / "spec")]


def run(argv, capsys):
    code = ci_profile.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def row(out, group):
    """The cells of the profile row of group, or of the step row."""
    for line in out.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if group in cells[:2]:
            return cells
    raise AssertionError(f"no row {group}")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_steps_and_checks_in_log_order(tmp_path, capsys):
    code, out, _ = run(write_set(tmp_path), capsys)
    assert code == 0
    assert out.startswith("<!-- made by char/ci_profile.py")
    steps = [line.split("|")[1].strip() for line in out.split("\n\n")[0].splitlines()[3:]]
    assert steps == ["ctest", "pytest", "lib", "signoff", "signoff drc", "signoff arcs", "ci"]
    assert row(out, "signoff arcs") == ["signoff arcs", "OPEN 290 of 294", "935"]
    assert row(out, "ci") == ["ci", "", "3688"]


@pytest.mark.parametrize("first, second", [(FIRST, SECOND), (SECOND, FIRST)], ids=["in_order", "swapped"])
def test_sessions_of_one_group_add_up(tmp_path, capsys, first, second):
    report = REPORT.replace(FIRST, "@first").replace(SECOND, "@second")
    report = report.replace("@first", first).replace("@second", second)
    code, out, _ = run(write_set(tmp_path, report=report), capsys)
    assert code == 0
    # Runs 10, wall 16 s, analysis 12 s, load 6 s, points 4000, rejected 400.
    # The mean of the two means a run would be 1.583 s, not 16 / 10.
    assert row(out, "jt_inv_1/arc_A_Y_rise") == ["lib", "jt_inv_1/arc_A_Y_rise", "typ_1p20V_25C", "2", "10",
                                                 "16.0", "1.600", "400", "10.0%", "37.5%", "0.400"]
    assert row(out, "jt_inv_1/leakage")[3:] == ["1", "2", "2.0", "1.000", "200", "0.0%", "25.0%", "0.500"]


def test_bench_rows_by_bench_and_corner(tmp_path, capsys):
    benches = {"seu_latch/typ_1p20V_25C/write_0": ALTER,
               "seu_latch/typ_1p20V_25C/write_1": ALTER.replace("write_0", "write_1"),
               "seu_latch/slow_1p08V_125C/write_0": ALTER,
               "tap_supply/typ_1p20V_25C/a": RESET}
    code, out, _ = run(write_set(tmp_path, benches=benches), capsys)
    assert code == 0
    rows = [line for line in out.splitlines() if line.startswith("| spec")]
    assert len(rows) == 3
    assert row(out, "seu_latch")[2:] == ["slow_1p08V_125C", "1", "5", "10.0", "2.000", "400", "1.0%", "30.0%", "0.400"]
    typical = [cells for cells in ([cell.strip() for cell in line.strip("|").split("|")] for line in rows)
               if cells[1] == "seu_latch" and cells[2] == "typ_1p20V_25C"]
    assert typical[0][3:] == ["2", "10", "20.0", "2.000", "400", "1.0%", "30.0%", "0.400"]


def test_reset_sessions_show_no_usage(tmp_path, capsys):
    code, out, _ = run(write_set(tmp_path), capsys)
    assert code == 0
    assert row(out, "tap_supply")[3:] == ["1", "3", "4.5", "1.500", "-", "-", "-", "-"]


@pytest.mark.parametrize("benches", [
    {"seu_latch/typ_1p20V_25C/write_0": ALTER, "seu_latch/typ_1p20V_25C/b": RESET.replace("profile a", "profile b")},
    {"seu_latch/typ_1p20V_25C/b": RESET.replace("profile a", "profile b"), "seu_latch/typ_1p20V_25C/write_0": ALTER},
], ids=["alter_first", "reset_first"])
def test_reset_session_hides_the_usage_of_its_row(tmp_path, capsys, benches):
    code, out, _ = run(write_set(tmp_path, benches=benches), capsys)
    assert code == 0
    assert row(out, "seu_latch")[3:] == ["2", "8", "14.5", "1.812", "-", "-", "-", "-"]


def test_no_runs_divides_by_nothing(tmp_path, capsys):
    report = REPORT + "profile jt_tap/leakage runs 0 wall_s 0.0 analysis_s 0 load_s 0 points 0 rejected 0 iterations 0\n"
    benches = {"seu_latch/typ_1p20V_25C/write_0": "profile write_0 mode alter runs 0 wall_s 0.4"}
    code, out, _ = run(write_set(tmp_path, report=report, benches=benches), capsys)
    assert code == 0
    assert row(out, "jt_tap/leakage")[3:] == ["1", "0", "0.0", "-", "-", "-", "-", "-"]
    assert row(out, "seu_latch")[3:] == ["1", "0", "0.4", "-", "-", "-", "0.0%", "-"]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    (FIRST, FIRST.replace(" load_s 4.0", ""), ":6: usage is not"),
    (FIRST, FIRST.replace("runs 6 wall_s 10.0", "wall_s 10.0 runs 6"), ":6: not a profile line"),
    (FIRST, FIRST.replace("load_s 4.0 points", "points 4.0 load_s"), ":6: usage is not"),
    (FIRST, FIRST.replace("points 3000", "points 3k00"), ":6: '3k00' is not a number"),
    (FIRST, FIRST.replace("runs 6", "runs 6.5"), ":6: runs '6.5' is not a count"),
    (FIRST, FIRST.replace("analysis_s 7.0 load_s 4.0 points 3000 rejected 300 iterations 9000",
                          "unread ngspice gave no answer"), ":6: the usage of jt_inv_1/arc_A_Y_rise was not read"),
    (FIRST, FIRST.replace("jt_inv_1/", "jt_inv_1_"), ":6: not a profile line"),
    (FIRST, FIRST + " extra", ":6: usage is not"),
], ids=["missing_figure", "runs_out_of_place", "usage_out_of_place", "points", "runs", "unread", "no_task", "extra_word"])
def test_garbled_report_line_fails(tmp_path, capsys, old, new, message):
    code, out, err = run(write_set(tmp_path, report=REPORT.replace(old, new)), capsys)
    assert code == 1
    assert "jotile_typ_1p20V_25C.txt" + message in err
    assert out == ""


@pytest.mark.parametrize("line, message", [
    (ALTER.replace("mode alter ", ""), "not a profile line"),
    (ALTER.replace("mode alter", "mode altered"), "not a profile line"),
    (ALTER.replace(" iterations 4000", ""), "usage is not"),
    (ALTER.replace("wall_s 10", "wall_s ten"), "'ten' is not a number"),
    (ALTER.replace("analysis_s 8 load_s 3 points 2000 rejected 20 iterations 4000", "unread"), "was not read"),
    (RESET + " unread", "was not read"),
    (RESET + " points 10", "usage is not"),
    (ALTER + "\n" + ALTER, "2 lines"),
    ("", "0 lines"),
], ids=["no_mode", "mode", "missing_figure", "wall", "unread", "reset_unread", "reset_usage", "two_lines", "empty"])
def test_garbled_bench_file_fails(tmp_path, capsys, line, message):
    code, _, err = run(write_set(tmp_path, benches={"seu_latch/typ_1p20V_25C/write_0": line}), capsys)
    assert code == 1
    assert "write_0/profile.txt" in err
    assert message in err


@pytest.mark.parametrize("log, message", [
    (LOG.replace("ci: 3688 s\n", ""), "no ci line"),
    ("".join(line + "\n" for line in LOG.splitlines() if not line.startswith("step:")), "no step line"),
    (LOG.replace("step: lib 780 s", "step: lib 7B0 s"), "ci.log:11: '7B0' is not a number"),
    (LOG.replace("step: lib 780 s", "step: lib s"), "ci.log:11: garbled step line"),
    (LOG.replace("ci: 3688 s", "ci: s"), "ci.log:18: garbled"),
    (LOG.replace("41 s", "4l s"), "ci.log:12: '4l' is not a number"),
    (LOG.replace("12 of 12", "12 of twelve"), "ci.log:12: garbled check line"),
], ids=["no_ci", "no_step", "step_number", "step_words", "ci_number", "check_seconds", "check_count"])
def test_garbled_log_fails(tmp_path, capsys, log, message):
    code, _, err = run(write_set(tmp_path, log=log), capsys)
    assert code == 1
    assert message in err


def test_missing_inputs_fail(tmp_path, capsys):
    argv = write_set(tmp_path)
    for at, name in ((1, "none.log"), (3, "none.txt"), (5, "none")):
        changed = argv[:at] + [str(tmp_path / name)] + argv[at + 1:]
        code, _, err = run(changed, capsys)
        assert code == 1
        assert name in err


def test_bench_folder_without_profiles_fails(tmp_path, capsys):
    argv = write_set(tmp_path)
    (tmp_path / "empty" / "seu_latch" / "typ_1p20V_25C").mkdir(parents=True)
    code, _, err = run(argv[:5] + [str(tmp_path / "empty")], capsys)
    assert code == 1
    assert "no profile.txt" in err


def test_report_without_profile_lines_fails(tmp_path, capsys):
    report = "".join(line + "\n" for line in REPORT.splitlines() if not line.startswith("profile"))
    code, _, err = run(write_set(tmp_path, report=report), capsys)
    assert code == 1
    assert "no profile line" in err


def test_profile_outside_a_corner_folder_fails(tmp_path, capsys):
    argv = write_set(tmp_path)
    (tmp_path / "spec" / "seu_latch" / "profile.txt").write_text(ALTER + "\n")
    code, _, err = run(argv, capsys)
    assert code == 1
    assert "not in a BENCH/CORNER folder" in err
