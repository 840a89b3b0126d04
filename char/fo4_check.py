#!/usr/bin/env python3
# ============================================================================
# fo4_check.py  kit inverter bench against the kit's Liberty
# ============================================================================
"""usage: fo4_check.py RUN_LOG LIBERTY"""
import math
import re
import sys
from pathlib import Path

CELL    = "sg13g2_inv_1"
FANOUT  = 4
FIGURES = ("in_rise_ps", "in_fall_ps", "kit_in_rise_ps", "kit_in_fall_ps", "kit_rise_ps", "kit_fall_ps")
TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The deck measures delays at 50 % and slews from 20 % to 80 % of VDD. A
# Liberty characterised at other points, or with a slew derate, is refused
# rather than converted.
BENCH_THRESHOLDS = {
    "input_threshold_pct_rise":      50,
    "input_threshold_pct_fall":      50,
    "output_threshold_pct_rise":     50,
    "output_threshold_pct_fall":     50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library":      1,
}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bench log
# ----------------------------------------------------------------------------
def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S*)$", line.strip())
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CheckError(f"{match.group(1)} is no number: {match.group(2)!r}")
            figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CheckError(f"bench log lacks {' '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise CheckError(f"garbled numbers: {text.strip()[:60]!r}")


def group_body(text, start):
    """Text between the brace after start and its match."""
    open_at = text.index("{", start)
    depth = 0
    for index in range(open_at, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:index]
    raise CheckError("unbalanced braces")


def read_table(body, name):
    match = re.search(rf"\b{name}\s*\(\s*\w+\s*\)\s*{{", body)
    if not match:
        raise CheckError(f"{CELL} has no {name} table")
    table = group_body(body, match.start())
    parts = {}
    for key in ("index_1", "index_2", "values"):
        found = re.search(rf"\b{key}\s*\((.*?)\)\s*;", table, re.S)
        if not found:
            raise CheckError(f"{name} has no {key}")
        parts[key] = numbers(found.group(1))
    slews, loads, values = parts["index_1"], parts["index_2"], parts["values"]
    if len(values) != len(slews) * len(loads):
        raise CheckError(f"{name}: {len(values)} values for a {len(slews)} x {len(loads)} grid")
    rows = [values[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]
    return slews, loads, rows


def check_thresholds(text):
    first_cell = re.search(r"\bcell\s*\(", text)
    header = text[:first_cell.start()] if first_cell else text
    for name, wanted in BENCH_THRESHOLDS.items():
        found = re.findall(rf"\b{name}\s*:\s*([^;]*);", header)
        if len(found) != 1:
            raise CheckError(f"Liberty header gives {name} {len(found)} times, not once")
        value = numbers(found[0])
        if value != [wanted]:
            raise CheckError(f"Liberty {name} is {found[0].strip()}, the bench measures at {wanted}")


def read_liberty(text):
    check_thresholds(text)
    match = re.search(rf'\bcell\s*\(\s*"?{CELL}"?\s*\)\s*{{', text)
    if not match:
        raise CheckError(f"no cell {CELL}")
    body = group_body(text, match.start())
    capacitance = re.search(r"\bpin\s*\(\s*\"?A\"?\s*\)\s*{[^}]*?\bcapacitance\s*:\s*([-\d.eE+]+)\s*;", body, re.S)
    if not capacitance:
        raise CheckError(f"{CELL} pin A has no capacitance")
    return float(capacitance.group(1)), {name: read_table(body, name) for name in TABLES}


def interpolate(table, slew, load):
    """Bilinear within the grid; a point outside it is an error, never an extrapolation."""
    slews, loads, rows = table

    def bracket(axis, value, what):
        if not axis[0] <= value <= axis[-1]:
            raise CheckError(f"{what} {value:g} outside {axis[0]:g} .. {axis[-1]:g}")
        for i in range(len(axis) - 1):
            if axis[i] <= value <= axis[i + 1]:
                return i, (value - axis[i]) / (axis[i + 1] - axis[i])
        raise CheckError(f"{what} axis not ascending")

    i, u = bracket(slews, slew, "slew")
    j, v = bracket(loads, load, "load")
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def check(log_text, liberty_text):
    figures = read_figures(log_text)
    capacitance, tables = read_liberty(liberty_text)
    load = FANOUT * capacitance

    def lookup(table, slew_ps):
        return interpolate(tables[table], slew_ps / 1000, load) * 1000

    # The output rises after the input falls, so each edge takes the other's slew.
    # Delays are the DUT's (XK1) at the slews at KA. Slews are the driver's (XK0)
    # at KA, after the source's ideal edges at IN. Both drive four kit inverters.
    table_rise = lookup("cell_rise", figures["kit_in_fall_ps"])
    table_fall = lookup("cell_fall", figures["kit_in_rise_ps"])
    table_rise_slew = lookup("rise_transition", figures["in_fall_ps"])
    table_fall_slew = lookup("fall_transition", figures["in_rise_ps"])
    return {
        "kit_table_rise_ps":       table_rise,
        "kit_table_fall_ps":       table_fall,
        "kit_rise_vs_table":       figures["kit_rise_ps"] / table_rise,
        "kit_fall_vs_table":       figures["kit_fall_ps"] / table_fall,
        "kit_table_rise_slew_ps":  table_rise_slew,
        "kit_table_fall_slew_ps":  table_fall_slew,
        "kit_rise_slew_vs_table":  figures["kit_in_rise_ps"] / table_rise_slew,
        "kit_fall_slew_vs_table":  figures["kit_in_fall_ps"] / table_fall_slew,
    }


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        results = check(Path(argv[1]).read_text(), Path(argv[2]).read_text())
    except (CheckError, OSError) as error:
        print(f"fo4_check.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
