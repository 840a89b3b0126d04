#!/usr/bin/env python3
# ============================================================================
# ci_profile.py  profile tables of a CI run
# ============================================================================
"""usage: ci_profile.py --log CI.log [--reports build/lib/jotile_*.txt ...] [--benches DIR ...]"""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

STEP         = re.compile(r"step: (\S+) (\S+) s")
CHECK        = re.compile(r"(PASS|FAIL|ERROR|OPEN) +(\S+) +(\d+) of (\d+) items passed, (\S+) s")
CHECK_START  = re.compile(r"(PASS|FAIL|ERROR|OPEN) +\S+ .*items passed")
TOTAL        = re.compile(r"ci: (\S+) s")
USAGE        = ("analysis_s", "load_s", "points", "rejected", "iterations")
STEP_HEAD    = ("step", "result", "wall s")
PROFILE_HEAD = ("source", "group", "corner", "sessions", "runs", "wall s", "s a run",
                "points a run", "rejected", "model load", "set-up s a run")


class ProfileError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value >= 0):
        raise ProfileError(f"{where}: {text!r} is not a number")
    return value


def lines_of(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ProfileError(f"{path}: {error}")


# ----------------------------------------------------------------------------
# CI log
# ----------------------------------------------------------------------------
def read_log(path):
    """Rows of the step table in log order, signoff's checks after its own step."""
    rows, checks, steps, total = [], [], 0, None
    for count, raw in enumerate(lines_of(path), 1):
        line = raw.strip()
        where = f"{path}:{count}"
        if line.startswith("step:"):
            match = STEP.fullmatch(line)
            if not match:
                raise ProfileError(f"{where}: garbled step line: {line}")
            rows.append((match[1], "", number(match[2], where)))
            steps += 1
            if match[1] == "signoff":
                rows += checks
                checks = []
        elif CHECK_START.match(line):
            match = CHECK.fullmatch(line)
            if not match:
                raise ProfileError(f"{where}: garbled check line: {line}")
            status, name, passed, items, seconds = match.groups()
            checks.append((f"signoff {name}", f"{status} {passed} of {items}", number(seconds, where)))
        elif line.startswith("ci:"):
            match = TOTAL.fullmatch(line)
            if not match or total is not None:
                raise ProfileError(f"{where}: garbled or second ci line: {line}")
            total = number(match[1], where)
    if not steps:
        raise ProfileError(f"{path}: no step line")
    if total is None:
        raise ProfileError(f"{path}: no ci line, so the run did not finish")
    return rows + checks + [("ci", "", total)]


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------
@dataclass
class Session:
    runs: int
    wall: float
    usage: dict          # None in reset mode


def read_session(line, where, bench):
    """One profile line: characteriser reports carry no mode, bench files do."""
    words = line.split()
    head = ["profile", None] + (["mode", None] if bench else []) + ["runs", None, "wall_s", None]
    if len(words) < len(head) or any(want and word != want for word, want in zip(words, head)):
        raise ProfileError(f"{where}: not a profile line: {line}")
    values = [word for word, want in zip(words, head) if want is None]
    name, mode, runs, wall = values if bench else (values[0], "alter", *values[1:])
    rest = words[len(head):]
    if mode not in ("alter", "reset") or (not bench and name.count("/") != 1):
        raise ProfileError(f"{where}: not a profile line: {line}")
    if not runs.isdigit():
        raise ProfileError(f"{where}: runs {runs!r} is not a count")
    session = Session(int(runs), number(wall, where), None)
    if rest[:1] == ["unread"]:
        reason = " ".join(rest[1:]) or "no reason given"
        raise ProfileError(f"{where}: the usage of {name} was not read ({reason})")

    # A bench session that ran nothing writes no usage, and a reset session never does
    if not rest and (mode == "reset" or bench and not session.runs):
        session.usage = None if mode == "reset" else dict.fromkeys(USAGE, 0.0)
        return name, session
    if mode == "reset" or rest[::2] != list(USAGE) or len(rest) != 2 * len(USAGE):
        raise ProfileError(f"{where}: usage is not {' '.join(USAGE)}: {line}")
    session.usage = {key: number(text, where) for key, text in zip(rest[::2], rest[1::2])}
    return name, session


@dataclass
class Row:
    source: str
    group: str
    corner: str
    sessions: int = 0
    runs: int = 0
    wall: float = 0.0
    usage: dict = field(default_factory=lambda: dict.fromkeys(USAGE, 0.0))

    def add(self, session):
        self.sessions += 1
        self.runs += session.runs
        self.wall += session.wall
        if self.usage is None or session.usage is None:
            self.usage = None
            return
        for key in USAGE:
            self.usage[key] += session.usage[key]


def read_reports(paths, rows):
    for path in paths:
        stem = Path(path).stem
        if "_" not in stem:
            raise ProfileError(f"{path}: no corner in the file name")
        corner = stem.split("_", 1)[1]
        found = 0
        for count, line in enumerate(lines_of(path), 1):
            if line.split()[:1] != ["profile"]:
                continue
            name, session = read_session(line, f"{path}:{count}", bench=False)
            rows.setdefault(("lib", name, corner), Row("lib", name, corner)).add(session)
            found += 1
        if not found:
            raise ProfileError(f"{path}: no profile line")


def read_benches(folders, rows):
    for folder in folders:
        top = Path(folder)
        if not top.is_dir():
            raise ProfileError(f"{folder}: no such folder")
        files = sorted(top.rglob("profile.txt"))
        if not files:
            raise ProfileError(f"{folder}: no profile.txt below it")
        for path in files:
            parts = path.relative_to(top).parts
            if len(parts) < 3:
                raise ProfileError(f"{path}: not in a BENCH/CORNER folder")
            lines = [(count, line) for count, line in enumerate(lines_of(path), 1) if line.strip()]
            if len(lines) != 1:
                raise ProfileError(f"{path}: {len(lines)} lines, where one profile line belongs")
            count, line = lines[0]
            _, session = read_session(line, f"{path}:{count}", bench=True)
            rows.setdefault(("spec", parts[0], parts[1]), Row("spec", parts[0], parts[1])).add(session)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def ratio(top, bottom, form):
    return form.format(top / bottom) if bottom else "-"


def profile_cells(row):
    cells = [row.source, row.group, row.corner, str(row.sessions), str(row.runs), f"{row.wall:.1f}",
             ratio(row.wall, row.runs, "{:.3f}")]
    if row.usage is None:
        return cells + ["-"] * 4
    usage = row.usage
    return cells + [ratio(usage["points"], row.runs, "{:.0f}"), ratio(usage["rejected"], usage["points"], "{:.1%}"),
                    ratio(usage["load_s"], row.wall, "{:.1%}"),
                    ratio(row.wall - usage["analysis_s"], row.runs, "{:.3f}")]


def markdown(head, rows, text_columns):
    widths = [max(len(line[k]) for line in [head] + rows) for k in range(len(head))]
    rules = ["-" * width if k < text_columns else "-" * (width - 1) + ":" for k, width in enumerate(widths)]

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) if k < text_columns else cell.rjust(width)
                                 for k, (cell, width) in enumerate(zip(cells, widths))) + " |"
    return "\n".join([line(head), line(rules)] + [line(cells) for cells in rows])


def main(argv=None):
    parser = argparse.ArgumentParser(description="profile tables of a CI run")
    parser.add_argument("--log", required=True, help="saved output of .ci/run")
    parser.add_argument("--reports", nargs="+", default=[], help="characteriser reports")
    parser.add_argument("--benches", nargs="+", default=[], help="signoff spec folders")
    args = parser.parse_args(argv)
    try:
        if not args.reports and not args.benches:
            raise ProfileError("neither --reports nor --benches given, so there is no session to profile")
        steps = read_log(args.log)
        rows = {}
        read_reports(args.reports, rows)
        read_benches(args.benches, rows)
    except ProfileError as error:
        print(f"ci_profile.py: {error}", file=sys.stderr)
        return 1
    step_rows = [[name, result, f"{seconds:g}"] for name, result, seconds in steps]
    profile_rows = [profile_cells(rows[key]) for key in sorted(rows)]
    print(f"<!-- made by char/ci_profile.py from {args.log} -->")
    print(markdown(STEP_HEAD, step_rows, 2))
    print()
    print(markdown(PROFILE_HEAD, profile_rows, 3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
