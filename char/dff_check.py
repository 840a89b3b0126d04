#!/usr/bin/env python3
# ============================================================================
# dff_check.py  register leakage, pulse widths and energy by plain decks
# ============================================================================
"""usage: dff_check.py [--lib FILE] [--netlist FILE] [--corner NAME]"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "char"))

import specify  # noqa: E402
from hand_check import LEAK_BAND, CheckError, liberty_leakage, within  # noqa: E402

CELL       = "jt_dicedff_1"
CORNERS    = {"typ_1p20V_25C": ("mos_tt", 1.2, 25), "slow_1p08V_125C": ("mos_ss", 1.08, 125)}
ENERGY_BAND  = (0.8, 1.25)
SLEW         = 0.0186        # ns, first index of the width table
LOAD         = 1e-15         # F on each output
PUSH_OUT     = 1.1
PULSE_MARGIN = 1.05          # a stated width lies within 6 ps of the failing one

# Storage nodes of the register. MA and MC carry the master's bit, MB and MD
# its complement, and the slave's nodes likewise.
TRUE_NODES  = ("ma", "mc"), ("sa", "sc")
FALSE_NODES = ("mb", "md"), ("sb", "sd")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def header(title, netlist, corner):
    section, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return [f"* {CELL} {title}", f".lib {models} {section}", f".temp {temp}", f".include {Path(netlist).resolve()}",
            f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"X1 D0 D1 CK0 CK1 Q0 Q1 VDD VSS {CELL}",
            f"Cq0 Q0 0 {LOAD}", f"Cq1 Q1 0 {LOAD}"]


def run_deck(lines, strict=True):
    """ngspice's output; `strict` also fails on an error line, which a
    crossing that never comes prints as well."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n" + "".join(
            f"osdi {models}/osdi/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
        Path(folder, "check.sp").write_text("\n".join(lines + [""]))
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                              env={**os.environ, "HOME": folder})
    text = done.stdout + done.stderr
    if done.returncode != 0 or strict and re.search(r"(?im)^\s*error", text):
        raise CheckError(f"ngspice failed: {text[-300:]}")
    return text


def read_numbers(text, names):
    """name = value lines that ngspice prints, one each."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(lines) != 1:
            raise CheckError(f"ngspice printed {len(lines)} values of {name}")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise CheckError(f"{name} = {lines[0]} is no number") from None
    return found


def ramp_points(start, edges, vdd, ramp):
    """PWL text of a pin that starts at `start` and toggles at each edge time (s)."""
    level, points = start, [f"0 {start * vdd}"]
    for time in edges:
        points += [f"{time - ramp / 2:.6g} {level * vdd}", f"{time + ramp / 2:.6g} {(1 - level) * vdd}"]
        level = 1 - level
    return " ".join(points)


# ----------------------------------------------------------------------------
# Leakage by operating point, the state set by nodeset
# ----------------------------------------------------------------------------
def state_levels(when):
    """{pin: level} of a Liberty when such as D0&D1&!CK0&!CK1&Q0."""
    levels = {}
    for term in when.split("&"):
        name = term.strip().lstrip("!")
        if not re.fullmatch(r"[A-Z]+\d", name):
            raise CheckError(f"garbled state {when}")
        levels[name] = 0 if term.strip().startswith("!") else 1
    if set(levels) != {"D0", "D1", "CK0", "CK1", "Q0"}:
        raise CheckError(f"state {when} does not give every pin")
    return levels


def stored_bits(levels):
    """(master, slave): with the clocks low the master follows D, with them high it equals the slave."""
    slave = levels["Q0"]
    return (levels["D0"] if not levels["CK0"] else slave), slave


def leakage_power(netlist, corner, when):
    _, vdd, _ = CORNERS[corner]
    levels = state_levels(when)
    master, slave = stored_bits(levels)
    nodes = []
    for bit, true_nodes, false_nodes in zip((master, slave), TRUE_NODES, FALSE_NODES):
        nodes += [f"v(x1.{node})={bit * vdd}" for node in true_nodes]
        nodes += [f"v(x1.{node})={(1 - bit) * vdd}" for node in false_nodes]
    lines = header("leakage by operating point", netlist, corner)
    lines += [f"V{pin} {pin} 0 {levels[pin] * vdd}" for pin in ("D0", "D1", "CK0", "CK1")]
    lines += [".nodeset " + " ".join(nodes), ".control", "op",
              f"let power = -i(Vvdd) * {vdd}", "let q0 = v(Q0)", "let q1 = v(Q1)",
              "print power", "print q0", "print q1", "quit", ".endc", ".end"]
    found = read_numbers(run_deck(lines), ("power", "q0", "q1"))
    for name in ("q0", "q1"):
        if abs(found[name] - slave * vdd) > 0.1 * vdd:
            raise CheckError(f"{when}: the operating point has {name} at {found[name]:.3f} V")
    if not found["power"] > 0:
        raise CheckError(f"{when}: operating-point power {found['power']:g} W is not positive")
    return found["power"]


# ----------------------------------------------------------------------------
# Pulse widths by transient
# ----------------------------------------------------------------------------
def pulse_deck(netlist, corner, high, data_edge, width):
    """The slave is loaded with the old bit, then the data moves and one
    pulse follows: high with the master already holding the new bit, low
    with the clocks high before and after it. Returns the deck and the time
    from which the outputs move."""
    _, vdd, _ = CORNERS[corner]
    ramp = SLEW / 0.6 * 1e-9
    quick = 0.05 / 0.6 * 1e-9
    if high:
        clock, data, start = [0.5e-9, 1.5e-9, 3.0e-9, 3.0e-9 + width], 2.0e-9, 3.0e-9
    else:
        clock, data, start = [0.5e-9, 2.5e-9, 2.5e-9 + width], 1.5e-9, 2.5e-9 + width
    stop = clock[-1] + 2.0e-9
    old = 1 - data_edge
    lines = header(f"{'high' if high else 'low'} pulse of {width * 1e12:.1f} ps", netlist, corner)
    for pin in ("CK0", "CK1"):
        lines.append(f"V{pin} {pin} 0 pwl({ramp_points(0, clock, vdd, ramp)})")
    for pin in ("D0", "D1"):
        lines.append(f"V{pin} {pin} 0 pwl({ramp_points(old, [data], vdd, quick)})")
    lines += [".option klu method=gear reltol=1e-3", ".control", f"tran 1p {stop:.6g} 0 5p"]
    for name in ("q0", "q1"):
        lines.append(f"meas tran {name}_cross when v({name})={vdd / 2} {'rise' if data_edge else 'fall'}=1 td={start - ramp / 2:.6g}")
        lines.append(f"meas tran {name}_end find v({name}) at={stop - 1e-12:.6g}")
    lines += ["quit", ".endc", ".end"]
    return lines, start, stop


def pulse_outcome(netlist, corner, high, data_edge, width):
    """(whether both outputs end at the new bit, their last 50 % crossing after the output edge, s)."""
    _, vdd, _ = CORNERS[corner]
    lines, start, _ = pulse_deck(netlist, corner, high, data_edge, width)
    text = run_deck(lines, strict=False)
    ends = read_numbers(text, ("q0_end", "q1_end"))
    stored = all(abs(value - data_edge * vdd) < 0.1 * vdd for value in ends.values())
    if not stored:
        return False, None
    crossings = read_numbers(text, ("q0_cross", "q1_cross"))
    return True, max(crossings.values()) - start


def pulse_writes(netlist, corner, high, data_edge, width, reference):
    stored, delay = pulse_outcome(netlist, corner, high, data_edge, width)
    return stored and delay <= PUSH_OUT * reference


# ----------------------------------------------------------------------------
# Clock-to-output energy by transient
# ----------------------------------------------------------------------------
def energy_deck(netlist, corner):
    """The slave is loaded with 0, the clocks capture a 1 at 3 ns and a 0 at
    8 ns. Each window runs 3 ns from its edge, and the supply's standing
    current is read over the last 0.5 ns of it."""
    _, vdd, _ = CORNERS[corner]
    ramp = SLEW / 0.6 * 1e-9
    quick = 0.05 / 0.6 * 1e-9
    clock = [0.5e-9, 1.5e-9, 3.0e-9, 6.5e-9, 8.0e-9]
    lines = header("clock-to-output energy", netlist, corner)
    for pin in ("CK0", "CK1"):
        lines.append(f"V{pin} {pin} 0 pwl({ramp_points(0, clock, vdd, ramp)})")
    for pin in ("D0", "D1"):
        lines.append(f"V{pin} {pin} 0 pwl({ramp_points(0, [2.0e-9, 7.0e-9], vdd, quick)})")
    lines += [".option klu method=gear reltol=1e-3", ".control", "tran 1p 11.1n 0 5p"]
    for name, edge in (("rise", 3.0e-9), ("fall", 8.0e-9)):
        start, end = edge - ramp / 2, edge + 3.0e-9
        lines.append(f"meas tran {name}_charge integ i(Vvdd) from={start:.6g} to={end:.6g}")
        lines.append(f"meas tran {name}_standing avg i(Vvdd) from={end - 0.5e-9:.6g} to={end:.6g}")
        lines.append(f"meas tran {name}_q0 find v(q0) at={end:.6g}")
        lines.append(f"let {name}_window = {end - start:.6g}")
        lines.append(f"print {name}_window")
    lines += ["quit", ".endc", ".end"]
    return lines


def event_energy(netlist, corner):
    """{rise, fall}: energy of one capture, less the standing current and, for
    a rising output, the CV2 that both loads draw, in joules."""
    _, vdd, _ = CORNERS[corner]
    names = [f"{edge}_{part}" for edge in ("rise", "fall") for part in ("charge", "standing", "q0", "window")]
    found = read_numbers(run_deck(energy_deck(netlist, corner)), names)
    energies = {}
    for edge, level in (("rise", 1), ("fall", 0)):
        if abs(found[f"{edge}_q0"] - level * vdd) > 0.1 * vdd:
            raise CheckError(f"Q0 is at {found[edge + '_q0']:.3f} V after the {edge} capture")
        drawn = -vdd * (found[f"{edge}_charge"] - found[f"{edge}_standing"] * found[f"{edge}_window"])
        energies[edge] = drawn - (2 * LOAD * vdd ** 2 if level else 0.0)
    return energies


def liberty_power(library, edge, cell=CELL, pin="Q0", related="CK0"):
    """rise_power or fall_power of the output from `related` at the first slew and load, in joules."""
    group = next((one for one in library.all("cell") if one.args[0] == cell), None)
    if group is None:
        raise CheckError(f"{cell} is not in the Liberty")
    powers = [power for one in group.all("pin") if one.args[0] == pin for power in one.all("internal_power")
              if power.attributes.get("related_pin") == related]
    if len(powers) != 1:
        raise CheckError(f"{cell}/{pin} has {len(powers)} internal_power groups from {related}")
    tables = [one for one in powers[0].groups if one.kind == f"{edge}_power"]
    if len(tables) != 1:
        raise CheckError(f"{cell}/{pin} from {related} has no single {edge}_power")
    return specify.values_of(tables[0])[0][0] * 1e-12


def liberty_widths(library, cell=CELL, pin="CK0"):
    """(high, low) least pulse widths at the first slew, in seconds."""
    group = next((one for one in library.all("cell") if one.args[0] == cell), None)
    if group is None:
        raise CheckError(f"{cell} is not in the Liberty")
    pins = [one for one in group.all("pin") if one.args[0] == pin]
    timings = [timing for one in pins for timing in one.all("timing")
               if timing.attributes.get("timing_type") == "min_pulse_width"]
    if len(timings) != 1:
        raise CheckError(f"{cell}/{pin} has {len(timings)} min_pulse_width groups")
    widths = []
    for kind in ("rise_constraint", "fall_constraint"):
        tables = [one for one in timings[0].groups if one.kind == kind]
        if len(tables) != 1:
            raise CheckError(f"{cell}/{pin} min_pulse_width has no single {kind}")
        widths.append(specify.values_of(tables[0])[0][0] * 1e-9)
    return tuple(widths)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(CORNERS))
    parser.add_argument("--lib")
    parser.add_argument("--netlist", default=str(REPO / "build/extracted/jt_dicedff_1.spice"))
    args = parser.parse_args(argv)
    lib = args.lib or str(REPO / f"lib/jotile_{args.corner}.lib")
    ok = True
    try:
        library = specify.parse(Path(lib).read_text())
        cell = next(one for one in library.all("cell") if one.args[0] == CELL)
        for state in cell.all("leakage_power"):
            when = state.attributes["when"]
            power = leakage_power(args.netlist, args.corner, when)
            stated = liberty_leakage(library, when, CELL)
            ratio, inside = within(stated, power, LEAK_BAND)
            ok &= inside
            print(f"leakage {when}: Liberty {stated * 1e12:.1f} pW, operating point {power * 1e12:.1f} pW, ratio {ratio:.3f}")
        for high, width in zip((True, False), liberty_widths(library)):
            for data_edge in (1, 0):
                _, reference = pulse_outcome(args.netlist, args.corner, high, data_edge, 2e-9)
                if reference is None:
                    raise CheckError("a 2 ns pulse does not write")
                full = pulse_writes(args.netlist, args.corner, high, data_edge, PULSE_MARGIN * width, reference)
                name = (f"{'high' if high else 'low'} pulse, data {'rise' if data_edge else 'fall'}: "
                        f"{PULSE_MARGIN:.2f} x Liberty {width * 1e12:.1f} ps")
                # A straight ramp makes no pulse shorter than itself
                if width / 2 < 1.02 * SLEW / 0.6 * 1e-9:
                    ok &= full
                    print(f"{name} {'writes' if full else 'does not write'}, half of it is shorter than the ramp")
                    continue
                half = pulse_writes(args.netlist, args.corner, high, data_edge, width / 2, reference)
                ok &= full and not half
                print(f"{name} {'writes' if full else 'does not write'}, half of it {'writes' if half else 'does not write'}")
        energies = event_energy(args.netlist, args.corner)
        for edge in ("rise", "fall"):
            # Each output's arc carries half of a capture that moves both
            stated = 2 * liberty_power(library, edge)
            ratio, inside = within(stated, energies[edge], ENERGY_BAND)
            ok &= inside
            print(f"capture energy, Q {edge}: Liberty {stated * 1e15:.2f} fJ (twice {edge}_power of Q0 from CK0), "
                  f"transient {energies[edge] * 1e15:.2f} fJ, ratio {ratio:.3f}")
    except (OSError, KeyError, StopIteration, CheckError, specify.LibertyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"dff_check.py: {error!r}", file=sys.stderr)
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
