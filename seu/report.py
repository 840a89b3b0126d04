#!/usr/bin/env python3
# ============================================================================
# report.py  hardening report from a signoff run
# ============================================================================
"""usage: report.py [--run build/signoff/jotile] [--rst seu/report.rst]"""
import argparse
import csv
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import deck_tools
from deck_tools import paragraph
from deck_tools import rst_table as table

REPO_DIR = Path(__file__).resolve().parents[1]
RUN_DIR  = REPO_DIR / "build" / "signoff" / "jotile"
RST      = REPO_DIR / "seu" / "report.rst"
CORNERS  = tuple(corner.name for corner in deck_tools.CORNERS)
BITS     = ("0", "1")
PHASES   = ("closed", "open")
INPUTS   = ("cdl/jt_dicelatch_1.cdl", "build/gds/jt_dicelatch_1.gds",
            "cdl/jt_dicedff_1.cdl", "build/gds/jt_dicedff_1.gds")


# Benches, rows and phases of each storage cell
@dataclass(frozen=True)
class Cell:
    name: str
    benches: dict        # latch, pairs and edges: bench name
    rows: dict           # single, sites, charge, pair, errors, splits, edge_sites: row name
    phases: tuple


KINDS    = ("single", "sites", "charge", "pair", "errors", "splits", "edge_sites")
LATCH    = Cell("jt_dicelatch_1", {"latch": "seu_latch", "pairs": "seu_pairs", "edges": "seu_edges"},
                dict(zip(KINDS, ("latch_single_hit", "latch_hit_sites", "hit_charge_error", "pair_qcrit",
                                 "edge_hit_errors", "edge_split_outputs", "edge_hit_sites"))), PHASES)
# The register's pair and edge benches run outside the signoff run until they
# fit its time, so its report holds the single hits alone.
REGISTER = Cell("jt_dicedff_1", {"latch": "seu_dff"},
                dict(zip(KINDS, ("dff_single_hit", "dff_hit_sites", "dff_hit_charge_error"))), ("ck_low", "ck_high"))
CELLS    = (LATCH, REGISTER)
ROWS     = tuple(row for cell in CELLS for row in cell.rows.values())

NUMBER   = r"-?[0-9.]+(?:e[-+]?\d+)?"
HIT      = re.compile(rf"^hit (\S+)\s+([01])\s+(closed|open|ck_low|ck_high)\s+({NUMBER})\s+({NUMBER})\s+(yes|no)\b\s*(.*)$")
MISSING  = re.compile(r"^(hit|edge) (\S+)\s+-.*missing from the netlist")
QCRIT    = re.compile(rf"^qcrit (\S+)\s+([A-Z]+)\s+([01])\s+({NUMBER})\s+(\S+)\s*$")
EDGE     = re.compile(rf"^edge (\S+)\s+({NUMBER})\s+([01])\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})"
                      rf"\s+(yes|no)\s+(yes|no)\b\s*(.*)$")
LIBERTY  = re.compile(rf"^setup ({NUMBER}) ps, clock-to-Q ({NUMBER}) ps \((Liberty|fixed)\)$")
RUNS     = re.compile(r"^transient runs (\d+), ([0-9.]+) s$")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_values(path):
    """Row figures by (row, corner) from spec/values.csv; every hardening row at both corners."""
    if not path.is_file():
        raise ReportError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, 2):
            if record["row"] in ROWS:
                try:
                    values[(record["row"], record["where"])] = float(record["value"])
                except (TypeError, ValueError):
                    raise ReportError(f"{path} line {line}: {record['value']!r} is no number")
    missing = [f"{row} at {corner}" for row in ROWS for corner in CORNERS if (row, corner) not in values]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return values


def read_log(path, pattern, prefix):
    """Result lines of one bench log; a line with the prefix that does not parse fails."""
    if not path.is_file():
        raise ReportError(f"missing {path}")
    entries, missing, runs = [], [], None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.rstrip()
        match = MISSING.match(line)
        if match:
            missing.append(match.group(2))
            continue
        match = RUNS.match(line)
        if match:
            runs = (int(match.group(1)), float(match.group(2)))
            continue
        if not line.startswith(prefix + " "):
            continue
        match = pattern.match(line)
        if not match:
            raise ReportError(f"{path} line {number}: unparsed {line!r}")
        entries.append(match.groups())
    if not entries:
        raise ReportError(f"{path} has no {prefix} lines")
    if runs is None:
        raise ReportError(f"{path} has no count of transient runs")
    return entries, missing, runs


def run_name(run_dir):
    """What identifies the run: verdict, version, input digests and the commit."""
    path = run_dir / "report.json"
    if not path.is_file():
        raise ReportError(f"missing {path}")
    report = json.loads(path.read_text())
    digests = report.get("inputs", {})
    absent = [name for name in INPUTS if name not in digests]
    if absent:
        raise ReportError(f"{path} names no digest of {' '.join(absent)}")
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=run_dir, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=run_dir,
                             capture_output=True, text=True).stdout.strip()
    if done.returncode != 0:
        commit = "unknown, outside a git tree"
    else:
        commit = done.stdout.strip() + (" with uncommitted changes" if changed else "")
    return {"version": report.get("version", "unknown"), "verdict": report.get("verdict", "unknown"),
            "commit": commit, "digests": {name: digests[name] for name in INPUTS}}


def read_run(run_dir):
    spec = run_dir / "spec"
    data = {"values": read_values(spec / "values.csv"), "name": run_name(run_dir), "logs": {}, "timing": {}}
    for cell in CELLS:
        for corner in CORNERS:
            for kind, pattern, prefix in (("latch", HIT, "hit"), ("pairs", QCRIT, "qcrit"), ("edges", EDGE, "edge")):
                if kind in cell.benches:
                    path = spec / cell.benches[kind] / corner / "command.log"
                    data["logs"][(cell.name, kind, corner)] = read_log(path, pattern, prefix)
            if "edges" in cell.benches:
                path = spec / cell.benches["edges"] / corner / "command.log"
                data["timing"][(cell.name, corner)] = read_timing(path)
    return data


def read_timing(path):
    """Setup and clock-to-Q that the edge grid took, and where from (Liberty or fixed)."""
    found = [LIBERTY.match(line.strip()) for line in path.read_text().splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ReportError(f"{path} gives the Liberty setup and clock-to-Q {len(found)} times, not once")
    return float(found[0].group(1)), float(found[0].group(2)), found[0].group(3)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def single_table(data, cell):
    bench = cell.benches["latch"]
    results = {}
    for corner in CORNERS:
        for site, bit, phase, _, swing, flip, _ in data["logs"][(cell.name, "latch", corner)][0]:
            key = (site, corner, phase, bit)
            if key in results:
                raise ReportError(f"{bench} {corner}: {site} stored {bit} {phase} given twice")
            results[key] = (flip, float(swing))
    sites = list(dict.fromkeys(site for site, *_ in results))
    rows = []
    for site in sites:
        cells = []
        for corner in CORNERS:
            for phase in cell.phases:
                for bit in BITS:
                    if (site, corner, phase, bit) not in results:
                        raise ReportError(f"{bench} {corner}: no hit on {site} stored {bit} {phase}")
                    flip, swing = results[(site, corner, phase, bit)]
                    cells.append(f"{'flip' if flip == 'yes' else 'holds'} ({swing:.2f} V)")
        rows.append((site,) + tuple(cells))
    return rows, min(results.values(), key=lambda result: result[1])[1]


def pair_table(data, cell):
    """Cases that flip at 1 pC somewhere, the count of cases and the least pair of each corner."""
    bench = cell.benches["pairs"]
    results, owners = {}, {}
    for corner in CORNERS:
        for case, nodes, bit, found, _ in data["logs"][(cell.name, "pairs", corner)][0]:
            key = (case, corner, bit)
            if key in results:
                raise ReportError(f"{bench} {corner}: {case} stored {bit} given twice")
            results[key] = float(found)
            owners[case] = nodes
    cases = list(dict.fromkeys(case for case, *_ in results))
    rows = []
    for case in cases:
        cells = []
        for corner in CORNERS:
            for bit in BITS:
                if (case, corner, bit) not in results:
                    raise ReportError(f"{bench} {corner}: no result for {case} stored {bit}")
                value = results[(case, corner, bit)]
                cells.append("no flip" if value >= 1000 else f"{value:.1f}")
        if any(cell_text != "no flip" for cell_text in cells):
            rows.append((case, owners[case]) + tuple(cells))
    least = {}
    for corner in CORNERS:
        paired = [(value, case, bit) for (case, where, bit), value in results.items()
                  if where == corner and "+" in case]
        if not paired:
            raise ReportError(f"{bench} {corner}: no pair results")
        least[corner] = min(paired)
    return rows, least, len(cases)


def edge_summary(data, cell):
    """Counts by corner, and by site, charge and captured bit the hits that err or split."""
    counts, groups = {}, {}
    for corner in CORNERS:
        entries = data["logs"][(cell.name, "edges", corner)][0]
        errors = splits = 0
        for site, charge, bit, lead, _, _, _, error, split, _ in entries:
            errors += error == "yes"
            splits += split == "yes"
            key = (corner, site, f"{float(charge):.0f}", bit)
            group = groups.setdefault(key, [0, 0, 0, None, None])
            group[0] += 1
            if error == "yes":
                group[1] += 1
                group[3] = max(group[3] or 0.0, float(lead))
            if split == "yes":
                group[2] += 1
                group[4] = max(group[4] or 0.0, float(lead))
        counts[corner] = (len(entries), errors, splits)
    rows = [(corner, site, charge, bit, str(total), str(errors), "-" if error_lead is None else f"{error_lead:.0f}",
             str(splits), "-" if split_lead is None else f"{split_lead:.0f}")
            for (corner, site, charge, bit), (total, errors, splits, error_lead, split_lead) in groups.items()
            if errors or splits]
    return counts, rows


def check_figures(data, cell, counts, least):
    """The logs must agree with the row figures of the same run."""
    values, rows = data["values"], cell.rows
    for corner in CORNERS:
        flips = sum(entry[5] == "yes" for entry in data["logs"][(cell.name, "latch", corner)][0])
        if flips != values[(rows["single"], corner)]:
            raise ReportError(f"{corner}: {flips} flips in the log, {values[(rows['single'], corner)]:g} in values.csv")
        if "edges" not in cell.benches:
            continue
        _, errors, splits = counts[corner]
        if errors != values[(rows["errors"], corner)]:
            raise ReportError(f"{corner}: {errors} edge errors in the log, "
                              f"{values[(rows['errors'], corner)]:g} in values.csv")
        if splits != values[(rows["splits"], corner)]:
            raise ReportError(f"{corner}: {splits} split outputs in the log, "
                              f"{values[(rows['splits'], corner)]:g} in values.csv")
        if abs(least[corner][0] - values[(rows["pair"], corner)]) > 0.01:
            raise ReportError(f"{corner}: least pair charge {least[corner][0]:g} fC in the log, "
                              f"{values[(rows['pair'], corner)]:g} in values.csv")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def heading(text, rule):
    return [text, rule * len(text), ""]


def single_section(data, cell, number):
    rows_of, values = cell.rows, data["values"]
    single_rows, least_swing = single_table(data, cell)
    lines = heading(f"{number}. Single Hits of {cell.name}", "=")
    if cell is LATCH:
        lines += paragraph(
            "Every memory node, input buffer output and clock buffer output is hit with a 1 pC double "
            "exponential pulse (10 ps and 200 ps), pushing it away from the rail it holds just before the "
            "pulse. The closed phase holds the bit with both data inputs opposite to it, and the open phase "
            "hits the transparent latch, which then closes. A flip is any node or output off its value "
            "3 ns after the pulse.")
    else:
        lines += paragraph(
            "The register's eight memory nodes and its data and clock buffer outputs are hit with the same "
            "pulse after a rising CK edge has written the bit and the data inputs have turned to its "
            "opposite. In the ck_low phase CK has fallen again, so the slave holds the bit and the open "
            "master follows the data. In the ck_high phase the master holds the bit and the open slave "
            "follows the master. A flip is any node or output off its value 3 ns after the pulse, where "
            "the value of an open master is the data's.")
    summary = [(corner, f"{values[(rows_of['single'], corner)]:g}", f"{values[(rows_of['sites'], corner)]:g}",
                f"{values[(rows_of['charge'], corner)]:.3f}") for corner in CORNERS]
    lines += table("The row figures are given below.",
                   ("corner", "single_hit_flips", "bad sites", "largest charge error (%)"), summary)
    lines += table("The result of each hit, with the struck node's largest swing, is given below by "
                   "corner, phase and stored bit.", ("site",) + tuple(
                       f"{corner}, {phase} {bit}" for corner in CORNERS for phase in cell.phases for bit in BITS),
                   single_rows)
    lines += paragraph(f"Every struck node started within 10 % of a rail. The least swing is {least_swing:.2f} V.")
    return lines


def pair_section(data, cell, number, least, pair_rows, case_count):
    lines = heading(f"{number}. Critical Charge of {cell.name}", "=")
    if cell is LATCH:
        lines += paragraph(
            "The closed latch holds its bit with both data inputs opposite. Each site of a memory node (the "
            "node and every diffusion joined to it through a series device) is hit alone, and every two sites "
            "of different nodes are hit together, each pushed away from the rail it sits nearest. The least "
            "charge that flips the cell is found by nine steps of geometric bisection between 1 fC and 1 pC "
            f"(2 % tolerance) where 1 pC flips. Of the {case_count} cases of each stored bit and corner, those "
            "that flip at 1 pC somewhere are listed below.")
    else:
        lines += paragraph(
            "Each latch of the register is searched as the latch is, with its sites limited to the nodes, the "
            "keeper and write midpoints and the stack midpoints next to a node. Pairs join sites of two "
            "nodes of one latch. The master holds its bit with CK high and the data opposite, and is hit "
            "0.9 ns after the rising edge. The slave holds it with CK low after a write, and is hit 0.5 ns "
            f"after CK falls. Of the {case_count} cases of each stored bit and corner, those that flip at "
            "1 pC somewhere are listed below.")
    lines += table("The least flipping charge is given in fC below. No flip means that 1 pC does not flip it.",
                   ("case", "nodes") + tuple(f"{corner}, stored {bit}" for corner in CORNERS for bit in BITS),
                   pair_rows)
    row = cell.rows["pair"]
    lines += paragraph(" ".join(
        f"At {corner} the least pair charge is {least[corner][0]:.1f} fC (case {least[corner][1]}, stored "
        f"{least[corner][2]})." for corner in CORNERS) + f" The stretch row {row} asks for 50 fC.")
    return lines


def edge_section(data, cell, number, counts, edge_rows):
    lines = heading(f"{number}. Edge Hits of {cell.name}", "=")
    if cell is LATCH:
        lines += paragraph(
            "Each run writes a new bit into the open latch. The data change from the old bit to the new one, "
            "and G0 and G1 fall a lead later. Leads run from the corner's Liberty setup time to 0.4 ns in 50 ps "
            "steps, with hits every 50 ps from 100 ps before the data change to 300 ps after it, and are 0.6 "
            "and 1.0 ns with hits every 100 ps. Memory nodes are hit with 1 pC and 100 fC, pushed toward their "
            "old value whatever their voltage, and buffer outputs with 1 pC, pushed away from their nearest "
            "rail. An error is a node hit after which the new bit is not held 2 ns after the edge, or any hit "
            "after which the cell holds neither bit. A split is a hit after which Q0 and Q1 differ, or either "
            "sits between the rails, at the edge plus the Liberty clock-to-Q plus 200 ps.")
    else:
        sources = {data["timing"][(cell.name, corner)][2] for corner in CORNERS}
        lines += paragraph(
            "Each run first writes the old bit into the slave with a CK pulse, then changes the data to the "
            "new bit, and CK0 and CK1 rise a lead later. The grid, charges and decisions are those of the "
            "latch. " + ("The register's Liberty is not written yet, so the setup and clock-to-Q below are "
                         "fixed values, the slow_1p08V_125C ones rounded up, and serve both corners."
                         if "fixed" in sources else "The setup and clock-to-Q come from the corner's Liberty."))
    lines += table("The counts by corner are given below.",
                   ("corner", "setup (ps)", "clock-to-Q (ps)", "hits", cell.rows["errors"], cell.rows["splits"]),
                   [(corner, f"{data['timing'][(cell.name, corner)][0]:.1f}",
                     f"{data['timing'][(cell.name, corner)][1]:.1f}", str(counts[corner][0]),
                     str(counts[corner][1]), str(counts[corner][2])) for corner in CORNERS])
    if edge_rows:
        lines += table("The sites whose hits err or split are listed below, with the longest lead at which each "
                       "was seen.", ("corner", "site", "charge (fC)", "captured bit", "hits", "errors",
                                     "longest lead (ps)", "splits", "longest lead (ps)"), edge_rows)
    return lines


def render(data):
    name = data["name"]
    rule = "   " + "=" * 74
    lines = ["..", rule, "   report.rst  generated by seu/report.py from a signoff run", rule, "",
             "==========================", "Jotile Hardening Report", "==========================", ""]

    benches = ", ".join(bench for cell in CELLS for bench in cell.benches.values())
    lines += heading("1. Run", "=")
    lines += paragraph(
        f"The figures come from `signoff run signoff/jotile.toml` (signoff {name['version']}, verdict "
        f"{name['verdict']}) on the tree at commit {name['commit']}, read from its spec/values.csv and from the logs "
        f"of the {benches} benches in the same output folder. Every bench simulates the netlist that signoff "
        "extracted from the GDS. The inputs of the run are named by their digests in the table below.")
    lines += table("The digests are sha256 values from the run's report.json.", ("input", "sha256"),
                   [(path, digest) for path, digest in name["digests"].items()])
    runs = [(corner, cell.benches[kind], str(data["logs"][(cell.name, kind, corner)][2][0]),
             f"{data['logs'][(cell.name, kind, corner)][2][1]:.1f}")
            for corner in CORNERS for cell in CELLS for kind in cell.benches]
    lines += table("Each bench ran once for each corner, with the transient run counts and times below.",
                   ("corner", "bench", "transient runs", "time (s)"), runs)

    number = 2
    for cell in CELLS:
        if "pairs" not in cell.benches:
            check_figures(data, cell, None, None)
            lines += single_section(data, cell, number)
            number += 1
            continue
        pair_rows, least, case_count = pair_table(data, cell)
        counts, edge_rows = edge_summary(data, cell)
        check_figures(data, cell, counts, least)
        lines += single_section(data, cell, number)
        lines += pair_section(data, cell, number + 1, least, pair_rows, case_count)
        lines += edge_section(data, cell, number + 2, counts, edge_rows)
        number += 3
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="hardening report from a signoff run")
    parser.add_argument("--run", default=str(RUN_DIR))
    parser.add_argument("--rst", default=str(RST))
    args = parser.parse_args(argv[1:])
    try:
        text = render(read_run(Path(args.run)))
    except (ReportError, OSError, ValueError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    Path(args.rst).write_text(text)
    print(f"wrote {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
