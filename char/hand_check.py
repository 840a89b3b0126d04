#!/usr/bin/env python3
# ============================================================================
# hand_check.py  inverter energy and leakage against hand figures
# ============================================================================
"""usage: hand_check.py [--lib FILE] [--netlist FILE]"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "char"))
sys.path.insert(0, str(REPO / "seu"))

import specify  # noqa: E402
from qcrit_hand import CARDS, EPSILON_OX, node_capacitance, value  # noqa: E402

CELL        = "jt_inv_1"
VDD         = 1.2
SECTION     = "mos_tt"
TEMP        = 25
POINT       = (0, 1)          # slew 0.0186 ns, load 0.0234 pF
ENERGY_BAND = (0.75, 1.33)    # measured over hand; a factor of 2 lies outside
LEAK_BAND   = (0.9, 1.1)

# Gate overlap length over its oxide, from sg13g2_moslv_parm.lib (lov, toxovo)
OVERLAP = {
    "sg13_lv_nmos": 2.5254e-8 / 2.2404e-9,
    "sg13_lv_pmos": 2.9423e-8 / 1.9704e-9,
}


class CheckError(Exception):
    pass


def within(measured, hand, band):
    """measured / hand, and whether it lies inside the band; a hand figure of zero or less fails."""
    if not hand > 0:
        raise CheckError(f"hand figure {hand:g} is not positive")
    ratio = measured / hand
    return ratio, band[0] <= ratio <= band[1]


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def own_capacitance(text, node="y", gate_node="a", cell=CELL):
    """Capacitance that the output swings, in farads: its wiring and junctions
    at zero bias, plus the wiring and gate overlap to the input once more,
    since the input swings the other way (Miller)."""
    parts = node_capacitance(text, node, cell)
    coupling = 0.0
    overlap = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        nets = [net.lower() for net in fields[1:3]]
        if fields[0][0] in "Cc" and sorted(nets) == sorted([node, gate_node]):
            coupling += value(fields[3])
        if fields[0][0] in "XxMm" and len(fields) > 5 and fields[5] in CARDS:
            drain, gate, source = (net.lower() for net in fields[1:4])
            keys = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            if gate == gate_node and node in (drain, source):
                overlap += EPSILON_OX * OVERLAP[fields[5]] * value(keys["w"])
    return {**parts, "miller_wiring": coupling, "miller_overlap": 2 * overlap}


def table_entry(group, kind, point):
    tables = [child for child in group.groups if child.kind == kind]
    if len(tables) != 1:
        raise CheckError(f"{kind} is missing or repeated")
    return specify.entry(specify.values_of(tables[0]), point)


def liberty_energy(library, cell=CELL, related="A", point=POINT):
    """rise_power plus fall_power of the output from `related`, in joules."""
    group = next((one for one in library.all("cell") if one.args[0] == cell), None)
    if group is None:
        raise CheckError(f"{cell} is not in the Liberty")
    powers = [power for pin in group.all("pin") for power in pin.all("internal_power")
              if power.attributes.get("related_pin") == related]
    if len(powers) != 1:
        raise CheckError(f"{cell} has {len(powers)} internal_power groups from {related}")
    return (table_entry(powers[0], "rise_power", point) + table_entry(powers[0], "fall_power", point)) * 1e-12


def liberty_leakage(library, when, cell=CELL):
    group = next((one for one in library.all("cell") if one.args[0] == cell), None)
    if group is None:
        raise CheckError(f"{cell} is not in the Liberty")
    found = [float(state.attributes["value"]) * 1e-12 for state in group.all("leakage_power")
             if state.attributes.get("when") == when]
    if len(found) != 1:
        raise CheckError(f"{cell} has {len(found)} leakage states {when}")
    return found[0]


# ----------------------------------------------------------------------------
# Leakage by operating point
# ----------------------------------------------------------------------------
OP_LINE = re.compile(r"^\s*power\s*=\s*(\S+)\s*$")


def read_power(text):
    found = [line for line in text.splitlines() if OP_LINE.match(line)]
    if len(found) != 1:
        raise CheckError("ngspice printed no single power figure")
    number = float(OP_LINE.match(found[0]).group(1))
    if not number > 0:
        raise CheckError(f"operating-point power {number:g} W is not positive")
    return number


def operating_power(netlist, input_level, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice"
    deck = "\n".join([
        f"* {CELL} leakage by operating point",
        f".lib {models}/models/cornerMOSlv.lib {SECTION}",
        f".temp {TEMP}",
        f".include {netlist}",
        f"Vvdd VDD 0 {VDD}",
        "Vvss VSS 0 0",
        f"Va A 0 {VDD if input_level else 0}",
        f"X1 A Y VDD VSS {CELL}",
        ".control", "op", f"let power = -i(Vvdd) * {VDD}", "print power", "quit", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n" + "".join(
            f"osdi {models}/osdi/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
        Path(folder, "op.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                              env={**os.environ, "HOME": folder})
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise CheckError(f"ngspice failed: {(done.stdout + done.stderr)[-300:]}")
    return read_power(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", default=str(REPO / "lib/jotile_typ_1p20V_25C.lib"))
    parser.add_argument("--netlist", default=str(REPO / "build/extracted/jt_inv_1.spice"))
    args = parser.parse_args(argv)
    try:
        library = specify.parse(Path(args.lib).read_text())
        text = Path(args.netlist).read_text()
        parts = own_capacitance(text)
        own = sum(parts.values())
        energy = liberty_energy(library)
        ratio, ok = within(energy, own * VDD ** 2, ENERGY_BAND)
        print(f"own capacitance of Y: {own * 1e15:.3f} fF ("
              + ", ".join(f"{key} {part * 1e15:.3f}" for key, part in parts.items()) + ")")
        print(f"energy: Liberty {energy * 1e15:.3f} fJ, C V2 {own * VDD ** 2 * 1e15:.3f} fJ, ratio {ratio:.3f}")
        leak_ok = True
        for level, when in ((0, "!A"), (1, "A")):
            power = operating_power(args.netlist, level, os.environ["PDK_ROOT"])
            stated = liberty_leakage(library, when)
            leak_ratio, one_ok = within(stated, power, LEAK_BAND)
            leak_ok &= one_ok
            print(f"leakage {when}: Liberty {stated * 1e12:.2f} pW, operating point {power * 1e12:.2f} pW, ratio {leak_ratio:.3f}")
    except (OSError, KeyError, CheckError, specify.LibertyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"hand_check.py: {error}", file=sys.stderr)
        return 1
    return 0 if ok and leak_ok else 1


if __name__ == "__main__":
    sys.exit(main())
