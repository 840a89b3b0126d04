#!/usr/bin/env python3
# ============================================================================
# devices.py  narrowest transistor and bent gates of the library
# ============================================================================
"""Prints devices.min_w_um from the extracted cells of a bench run and
devices.bent_gates from each cell's GDS.

usage: devices.py CELLS_SPICE CONFIG_TOML GDS_DIR
"""
import re
import sys
import tomllib
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
ACTIV      = (1, 0)
GATPOLY    = (5, 0)

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    if suffix.endswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix[:1] not in SCALE:
        raise MeasureError(f"unknown unit in {text!r}")
    return float(match.group(1)) * SCALE[suffix[:1]]


def device_widths(netlist_text):
    """Width of each finger of every MOS device, by subcircuit, in um."""
    widths = {}
    cell = None
    for number, raw in enumerate(netlist_text.splitlines(), 1):
        line = raw.strip()
        lower = line.lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise MeasureError(f"line {number}: continuation lines are not read")
        if lower.startswith(".subckt"):
            fields = line.split()
            if len(fields) < 2:
                raise MeasureError(f"line {number}: .subckt without a name")
            cell = fields[1]
            widths[cell] = []
            continue
        if lower.startswith(".ends"):
            cell = None
            continue
        if cell is None or line[0] not in "XxMm":
            continue
        fields = line.split()
        models = [field for field in fields if field in MOS_MODELS]
        if not models:
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" not in params:
            raise MeasureError(f"line {number}: {fields[0]} has no w")
        fingers = int(params.get("ng", "1"))
        if fingers < 1:
            raise MeasureError(f"line {number}: ng={fingers}")
        widths[cell].append(spice_value(params["w"]) * 1e6 / fingers)
    if cell is not None:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return widths


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def bent_gates(gds_path, cell_name):
    """Gates whose GatPoly-over-Activ piece is not one rectangle."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{gds_path}: no cell {cell_name}")

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    gates = region(GATPOLY) & region(ACTIV)
    return sum(1 for polygon in gates.each_merged() if not polygon.is_box())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def measure(netlist_path, config_path, gds_dir):
    config = tomllib.loads(Path(config_path).read_text())
    cells = config["library"]["cells"]
    widths = device_widths(Path(netlist_path).read_text())

    missing = [cell for cell in cells if cell not in widths]
    if missing:
        raise MeasureError(f"{netlist_path}: no subcircuit for {' '.join(missing)}")

    all_widths = [w for cell in cells for w in widths[cell]]
    if not all_widths:
        raise MeasureError("no transistor in any cell")

    bent = 0
    for cell in cells:
        gds = Path(gds_dir) / f"{cell}.gds"
        if not gds.is_file():
            raise MeasureError(f"missing {gds}")
        bent += bent_gates(gds, cell)
    return min(all_widths), bent


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        min_w, bent = measure(*argv[1:])
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"devices.py: {error}", file=sys.stderr)
        return 1
    print(f"min_w_um = {min_w:.4f}")
    print(f"bent_gates = {bent}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
