# ============================================================================
# test_report.py  hardening report parsing and cross-checks
# ============================================================================
import json
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "seu"))

import report  # noqa: E402
from report import ReportError  # noqa: E402

SITES = ("A", "B", "GB0")
PAIRS = (("A", "A"), ("A+B", "AB"), ("PB1+PD1", "BD"))


def latch_log(flip_site=None, flip_corner=None, corner="", cell=report.LATCH):
    lines = ["    site  stored phase   before  swing flip  notes"]
    for phase in cell.phases:
        for bit in report.BITS:
            for site in SITES:
                flip = "yes" if (site, corner) == (flip_site, flip_corner) and (phase, bit) == (cell.phases[0], "0") \
                    else "no"
                lines.append(f"hit {site:5} {bit:<6} {phase:7} {0.0 if bit == '0' else 1.2:7.3f}  2.216 {flip:4}  ")
    return "\n".join(lines + ["single_hit_flips = 0", "transient runs 44, 10.7 s", ""])


def pairs_log(least):
    lines = ["      case         nodes stored  qcrit_fC  holds_fC"]
    for bit in report.BITS:
        for case, nodes in PAIRS:
            value = least[bit] if case == "A+B" else 1000.0
            holds = "-" if value >= 1000 else f"{value * 0.99:.2f}"
            lines.append(f"qcrit {case:12} {nodes:5} {bit:<6} {value:9.2f} {holds:>9}")
    return "\n".join(lines + ["least pair A+B (AB), stored 0", "transient runs 60, 39.0 s", ""])


def edges_log(errors, splits=(), source="Liberty"):
    lines = [f"setup 108.7 ps, clock-to-Q 287.6 ps ({source})",
             "     site     fC capture lead_ps offset_ps  before  swing error split  notes"]
    for site in SITES:
        for lead in (108.7, 400.0):
            for offset in (-100, 0, 300):
                error = (site, lead, offset) in errors
                split = (site, lead, offset) in splits
                notes = "keeps the old bit" if error else ""
                lines.append(f"edge {site:5} {1000:5.0f} 0       {lead:7.1f} {offset:9d}   0.020  2.197 "
                             f"{'yes' if error else 'no':5} {'yes' if split else 'no':5}  {notes}")
    return "\n".join(lines + ["transient runs 184, 48.2 s", ""])


def make_run(folder, flips=None, least=None, errors=None, splits=None, dff_flips=None):
    flips = flips or {}
    dff_flips = dff_flips or {}
    least = least or {corner: {"0": 14.4, "1": 12.7} for corner in report.CORNERS}
    errors = errors or {corner: set() for corner in report.CORNERS}
    splits = splits or {corner: set() for corner in report.CORNERS}
    spec = folder / "spec"
    rows = ["row,where,value,unit,netlist"]
    for cell, cell_flips, source in ((report.LATCH, flips, "Liberty"), (report.REGISTER, dff_flips, "fixed")):
        names = cell.rows
        for corner in report.CORNERS:
            pair = min(least[corner].values())
            figures = {"single": (float(cell_flips.get(corner, 0)), "flips"), "sites": (0.0, "sites"),
                       "charge": (0.092, "%"), "pair": (pair, "fC"),
                       "errors": (float(len(errors[corner])), "errors"),
                       "splits": (float(len(splits[corner])), "hits"), "edge_sites": (0.0, "sites")}
            rows += [f"{names[kind]},{corner},{figures[kind][0]},{figures[kind][1]},layout" for kind in names]
            logs = {"latch": latch_log("A" if cell_flips.get(corner) else None, corner, corner, cell),
                    "pairs": pairs_log(least[corner]),
                    "edges": edges_log(errors[corner], splits[corner], source)}
            for bench, text in ((cell.benches[kind], logs[kind]) for kind in cell.benches):
                (spec / bench / corner).mkdir(parents=True)
                (spec / bench / corner / "command.log").write_text(text)
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    (folder / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "OPEN", "inputs": {
        name: "0" * 64 for name in report.INPUTS}}))
    return folder


def test_report_of_a_clean_run(tmp_path):
    text = report.render(report.read_run(make_run(tmp_path)))
    assert "At typ_1p20V_25C the least pair charge is 12.7 fC (case A+B, stored 1)." in text
    assert "   * - GB0\n     - holds (2.22 V)" in text
    assert "The sites whose hits err or split" not in text
    assert "PB1+PD1" not in text
    assert "   * - typ_1p20V_25C\n     - 108.7\n     - 287.6\n     - 18\n     - 0\n     - 0" in text


@pytest.mark.parametrize("first, second", [(14.4, 12.7), (12.7, 14.4)])
def test_least_pair_in_both_orders(tmp_path, first, second):
    least = {corner: {"0": first, "1": second} for corner in report.CORNERS}
    text = report.render(report.read_run(make_run(tmp_path, least=least)))
    assert "least pair charge is 12.7 fC" in text


def test_edge_errors_and_splits_are_listed_with_the_longest_lead(tmp_path):
    errors = {"typ_1p20V_25C": set(), "slow_1p08V_125C": {("A", 108.7, -100), ("A", 400.0, 0)}}
    splits = {"typ_1p20V_25C": {("GB0", 108.7, 300)}, "slow_1p08V_125C": set()}
    text = report.render(report.read_run(make_run(tmp_path, errors=errors, splits=splits)))
    assert "   * - slow_1p08V_125C\n     - A\n     - 1000\n     - 0\n     - 6\n     - 2\n     - 400\n     - 0\n     - -" in text
    assert "   * - typ_1p20V_25C\n     - GB0\n     - 1000\n     - 0\n     - 6\n     - 0\n     - -\n     - 1\n     - 109" in text


def test_split_count_must_agree_with_values(tmp_path):
    splits = {"typ_1p20V_25C": {("GB0", 108.7, 300)}, "slow_1p08V_125C": set()}
    data = report.read_run(make_run(tmp_path, splits=splits))
    data["values"][("edge_split_outputs", "typ_1p20V_25C")] = 0.0
    with pytest.raises(ReportError, match="split outputs in the log"):
        report.render(data)


def test_edge_log_without_the_liberty_line_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "seu_edges" / "typ_1p20V_25C" / "command.log"
    log.write_text(log.read_text().replace("setup 108.7 ps, clock-to-Q 287.6 ps (Liberty)", ""))
    with pytest.raises(ReportError, match="Liberty setup"):
        report.read_run(run)


def test_single_flip_must_agree_with_values(tmp_path):
    data = report.read_run(make_run(tmp_path, flips={"slow_1p08V_125C": 1}))
    assert "flip (2.22 V)" in report.render(data)
    data["values"][("latch_single_hit", "slow_1p08V_125C")] = 0.0
    with pytest.raises(ReportError, match="flips in the log"):
        report.render(data)


def test_pair_figure_must_agree_with_values(tmp_path):
    data = report.read_run(make_run(tmp_path))
    data["values"][("pair_qcrit", "typ_1p20V_25C")] = 14.4
    with pytest.raises(ReportError, match="least pair charge"):
        report.render(data)


def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "seu_edges" / "slow_1p08V_125C" / "command.log").unlink()
    with pytest.raises(ReportError, match="missing"):
        report.read_run(run)


def test_garbled_log_line_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "seu_latch" / "typ_1p20V_25C" / "command.log"
    log.write_text(log.read_text().replace("hit A     0      closed", "hit A     0      shut", 1))
    with pytest.raises(ReportError, match="unparsed"):
        report.read_run(run)


def test_log_without_run_count_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "seu_pairs" / "typ_1p20V_25C" / "command.log"
    log.write_text(log.read_text().replace("transient runs 60, 39.0 s", ""))
    with pytest.raises(ReportError, match="count of transient runs"):
        report.read_run(run)


def test_missing_row_fails(tmp_path):
    run = make_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("edge_hit_errors,slow")) + "\n")
    with pytest.raises(ReportError, match="edge_hit_errors at slow_1p08V_125C"):
        report.read_run(run)


def test_garbled_value_fails(tmp_path):
    run = make_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.092", "n/a", 1))
    with pytest.raises(ReportError, match="no number"):
        report.read_run(run)


def test_run_without_digest_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "report.json").write_text(json.dumps({"inputs": {}}))
    with pytest.raises(ReportError, match="digest"):
        report.read_run(run)


def test_missing_hit_in_table_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "seu_latch" / "slow_1p08V_125C" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("hit B     1      open")))
    with pytest.raises(ReportError, match="no hit on B stored 1 open"):
        report.render(report.read_run(run))


def test_main_fails_without_a_run(tmp_path, capsys):
    assert report.main(["report.py", "--run", str(tmp_path / "none"), "--rst", str(tmp_path / "out.rst")]) == 1
    assert "missing" in capsys.readouterr().err


def test_register_flip_is_listed_under_its_own_phase(tmp_path):
    data = report.read_run(make_run(tmp_path, dff_flips={"typ_1p20V_25C": 1}))
    text = report.render(data)
    assert "5. Single Hits of jt_dicedff_1" in text and "typ_1p20V_25C, ck_high 1" in text
    assert "   * - A\n     - flip (2.22 V)\n     - holds (2.22 V)" in text
    data["values"][("dff_single_hit", "typ_1p20V_25C")] = 0.0
    with pytest.raises(ReportError, match="flips in the log"):
        report.render(data)


def test_register_log_with_a_latch_phase_is_no_register_hit(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "seu_dff" / "slow_1p08V_125C" / "command.log"
    log.write_text(log.read_text().replace("ck_high", "open   "))
    with pytest.raises(ReportError, match="no hit on A stored 0 ck_high"):
        report.render(report.read_run(run))


def test_missing_register_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "seu_dff" / "typ_1p20V_25C" / "command.log").unlink()
    with pytest.raises(ReportError, match="seu_dff"):
        report.read_run(run)


def test_missing_register_row_fails(tmp_path):
    run = make_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("dff_hit_sites,typ")) + "\n")
    with pytest.raises(ReportError, match="dff_hit_sites at typ_1p20V_25C"):
        report.read_run(run)
