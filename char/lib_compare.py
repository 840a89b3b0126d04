#!/usr/bin/env python3
# ============================================================================
# lib_compare.py  two Liberty files of the same cells, value by value
# ============================================================================
"""usage: lib_compare.py OLD.lib NEW.lib [--cells a,b]"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import specify  # noqa: E402

TIME_BAR     = 0.002      # ns
SHARE_BAR    = 0.01
FLOOR        = 1e-6       # in the file's unit
TIME_TABLES  = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"}
SCALARS      = ("cell_leakage_power", "value", "capacitance", "rise_capacitance", "fall_capacitance",
                "min_pulse_width_high", "min_pulse_width_low")
IDENTITY     = ("related_pin", "timing_type", "timing_sense", "when")


class CompareError(Exception):
    pass


@dataclass
class Figure:
    kind: str
    time: bool
    index: tuple
    rows: list


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def label(group):
    return " ".join([group.kind, *group.args] + [f"{name}={group.attributes[name]}"
                                                 for name in IDENTITY if name in group.attributes])


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CompareError(f"{where}: {text!r} is not a number")
    return value


def figure_kind(chain, name):
    """The kind a figure is reported under, and whether the time bar applies."""
    if name.startswith("min_pulse_width") or any(group.kind == "min_pulse_width" or
                                                 group.attributes.get("timing_type") == "min_pulse_width"
                                                 for group in chain):
        return "min_pulse_width", True
    if name == "value":
        return chain[-1].kind, False
    return name, name in TIME_TABLES


def collect(group, chain, path, figures, nodes, where):
    def add(key, figure):
        if key in figures:
            raise CompareError(f"{where}: {' / '.join(key)} is written twice")
        figures[key] = figure

    for name in SCALARS:
        if name in group.attributes:
            kind, time = figure_kind(chain, name)
            value = number(group.attributes[name], f"{where}: {' / '.join(path + (name,))}")
            add(path + (name,), Figure(kind, time, (), [[value]]))
    for child in group.groups:
        if "values" not in child.complex:
            nodes.add(path + (label(child),))
            collect(child, chain + [child], path + (label(child),), figures, nodes, where)
            continue
        key = path + (child.kind,)
        name = f"{where}: {' / '.join(key)}"
        try:
            rows = specify.values_of(child)
        except ValueError:
            raise CompareError(f"{name}: a value is not a number")
        except specify.LibertyError as error:
            raise CompareError(f"{name}: {error}")
        if not all(math.isfinite(value) for row in rows for value in row):
            raise CompareError(f"{name}: a value is not a number")
        index = tuple(tuple(number(text, name) for word in child.complex.get(f"index_{n}", [])
                            for text in word.split(","))
                      for n in (1, 2, 3))
        kind, time = figure_kind(chain + [child], child.kind)
        add(key, Figure(kind, time, index, rows))


def read(path, cells):
    """({path: Figure}, group paths) of the cells asked for, every cell without --cells."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: {error}")
    try:
        library = specify.parse(text)
    except specify.LibertyError as error:
        raise CompareError(f"{path}: {error}")
    unit = library.attributes.get("time_unit")
    if unit != "1ns":
        raise CompareError(f"{path}: time_unit is {unit}, and the bars are set in ns")
    figures, nodes, names = {}, set(), set()
    for cell in library.all("cell"):
        name = cell.args[0] if cell.args else ""
        if name in names:
            raise CompareError(f"{path}: cell {name} is written twice")
        names.add(name)
        if cells and name not in cells:
            continue
        nodes.add((label(cell),))
        collect(cell, [cell], (label(cell),), figures, nodes, path)
    missing = sorted(set(cells or ()) - names)
    if missing:
        raise CompareError(f"{path}: no cell {', '.join(missing)}")
    return figures, nodes


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def check_pairs(old_keys, new_keys, old_name, new_name):
    for keys, other, name in ((old_keys, new_keys, old_name), (new_keys, old_keys, new_name)):
        alone = sorted(keys - other)
        if alone:
            shown = "; ".join(" / ".join(key) for key in alone[:5])
            more = f" and {len(alone) - 5} more" if len(alone) > 5 else ""
            raise CompareError(f"only in {name}: {shown}{more}")


@dataclass
class Tally:
    time: bool
    count: int = 0
    past: int = 0
    largest: float = -1.0
    share: float = 0.0
    where: str = "-"


def bar(figure, old, new):
    # The share is taken of the smaller magnitude, so the bar does not depend
    # on which file is given first.
    base = min(abs(old), abs(new))
    if figure.time:
        return max(TIME_BAR, SHARE_BAR * base)
    return max(FLOOR, SHARE_BAR * base)


def position(figure, i, j):
    axes = [axis for axis in figure.index if axis]
    spots = (j,) if len(axes) == 1 else (i, j)
    points = [f"{axis[k]:g}" for axis, k in zip(axes, spots) if k < len(axis)]
    return f" at ({', '.join(points)})" if points else ""


def compare(old_path, new_path, cells=None):
    """{kind: Tally} of every value of both files."""
    old_figures, old_nodes = read(old_path, cells)
    new_figures, new_nodes = read(new_path, cells)
    check_pairs(old_nodes, new_nodes, old_path, new_path)
    check_pairs(set(old_figures), set(new_figures), old_path, new_path)

    tallies = {}
    for key in sorted(old_figures):
        old, new = old_figures[key], new_figures[key]
        where = " / ".join(key)
        if old.index != new.index:
            raise CompareError(f"{where}: the index values differ")
        if len(old.rows) != len(new.rows) or any(len(a) != len(b) for a, b in zip(old.rows, new.rows)):
            raise CompareError(f"{where}: the tables differ in size")
        tally = tallies.setdefault(old.kind, Tally(old.time))
        for i, (old_row, new_row) in enumerate(zip(old.rows, new.rows)):
            for j, (a, b) in enumerate(zip(old_row, new_row)):
                difference = abs(a - b)
                tally.count += 1
                tally.past += difference > bar(old, a, b)
                if difference > tally.largest:
                    base = min(abs(a), abs(b))
                    tally.largest = difference
                    tally.share = difference / base if base else math.inf
                    tally.where = where + position(old, i, j)
    return tallies


def report(tallies):
    lines = []
    for kind, tally in sorted(tallies.items()):
        size = f"{tally.largest * 1000:.3f} ps" if tally.time else f"{tally.largest:.4g}"
        share = f"{tally.share:.3%}" if math.isfinite(tally.share) else "-"
        lines.append(f"{kind:<20} {tally.count:>6} values  {tally.past:>4} past  "
                     f"largest {size} ({share}) at {tally.where}")
    past = sum(tally.past for tally in tallies.values())
    lines.append("lib_compare: PASS" if not past else f"lib_compare: FAIL ({past} values past their bar)")
    return "\n".join(lines), past


def main(argv=None):
    parser = argparse.ArgumentParser(description="two Liberty files of the same cells, value by value")
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--cells", help="comma-separated cell names")
    args = parser.parse_args(argv)
    cells = [name for name in args.cells.split(",") if name] if args.cells else None
    try:
        tallies = compare(args.old, args.new, cells)
    except CompareError as error:
        print(f"lib_compare.py: {error}", file=sys.stderr)
        return 1
    if not tallies:
        print("lib_compare.py: no figure to compare", file=sys.stderr)
        return 1
    text, past = report(tallies)
    print(text)
    return 1 if past else 0


if __name__ == "__main__":
    sys.exit(main())
