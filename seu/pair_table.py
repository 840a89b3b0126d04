#!/usr/bin/env python3
# ============================================================================
# pair_table.py  DICE latch pair table and write margin
# ============================================================================
"""usage: pair_table.py [--rst PATH] [--run-dir PATH]"""
import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from deck_tools import CORNERS, fill_deck, paragraph, rst_table

REPO_DIR = Path(__file__).resolve().parents[1]
CELL     = "jt_dicelatch_1"
CDL      = REPO_DIR / "cdl" / f"{CELL}.cdl"
DECK     = REPO_DIR / "seu" / "decks" / "pair_bench.sp"
RST      = REPO_DIR / "seu" / "pair_table.rst"
RUN_DIR  = REPO_DIR / "build" / "pair_table"
COMMAND  = "make pair-table"

PORTS      = ("D0", "D1", "G0", "G1", "Q0", "Q1", "VDD", "VSS")
NODES      = ("A", "B", "C", "D")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SITES      = ("A", "B", "C", "D", "AB", "AC", "AD", "BC", "BD", "CD")
BITS       = (0, 1)


SLOW = CORNERS[1]

# Hits
CHARGE           = 1e-12
TAU_RISE         = 10e-12
TAU_FALL         = 200e-12
HIT_START        = 1e-9
BEFORE           = 10e-12
SETTLE           = 5e-9
CHARGE_TOLERANCE = 0.01
RAIL_FRACTION    = 0.10
MIN_SWING        = 0.3

# Writes and the pulse search
GATE_START       = 1e-9
EDGE             = 20e-12
WRITE_WIDTH      = 2e-9
WRITE_SETTLE     = 3e-9
SEARCH_LOW       = 100e-12
SEARCH_HIGH      = 500e-12
SEARCH_STEPS     = 7
SEARCH_TOLERANCE = 5e-12

# Simulator
TIME_STEP      = 2e-12
WORKERS        = 2
NGSPICE        = "ngspice"
NGSPICE_LIMIT  = 900
MODELS         = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI           = ("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                  "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi")

MEASURES = tuple(f"{node.lower()}_{kind}" for node in NODES for kind in ("before", "max", "min", "end")) \
    + ("q0_end", "q1_end") + tuple(f"charge_{node.lower()}" for node in NODES)
RESULT_LINE = re.compile(r"^pair:\s+(\S+)\s+(\S+)\s*(.*)$")


class BenchError(Exception):
    pass


class SearchError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def convert_cdl(text):
    """ngspice copy of the cell: M lines become X lines, ring nodes become ports."""
    lines = []
    header = None
    ends = 0
    nets = set()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        lower = line.lower()
        if not line or line.startswith("*"):
            lines.append(raw)
            continue
        if line.startswith("+"):
            raise BenchError(f"CDL line {number}: continuation lines are not read")
        if lower.startswith(".subckt"):
            fields = line.split()
            if header is not None:
                raise BenchError(f"CDL line {number}: a second .SUBCKT")
            if len(fields) < 2 or fields[1] != CELL:
                raise BenchError(f"CDL line {number}: expected .SUBCKT {CELL}")
            if tuple(fields[2:]) != PORTS:
                raise BenchError(f"CDL line {number}: ports {' '.join(fields[2:])}, the bench expects {' '.join(PORTS)}")
            header = number
            lines.append(" ".join(fields + list(NODES)))
            continue
        if lower.startswith(".ends"):
            ends += 1
            lines.append(line)
            continue
        if header is None:
            raise BenchError(f"CDL line {number}: {line.split()[0]} outside the subcircuit")
        if line[0] not in "Mm":
            raise BenchError(f"CDL line {number}: only MOS devices are converted, not {line.split()[0]}")
        fields = line.split()
        if len(fields) < 6 or fields[5] not in MOS_MODELS:
            raise BenchError(f"CDL line {number}: {fields[0]} is not a {' or '.join(MOS_MODELS)}")
        kept = fields[:6]
        for field in fields[6:]:
            name, _, value = field.partition("=")
            if name.lower() in ("m", "ng"):
                # Dropping a multiplier other than 1 would shrink the device
                if value not in ("1", "1.0"):
                    raise BenchError(f"CDL line {number}: {fields[0]} has {field}, the bench only drops 1")
                continue
            kept.append(field)
        nets.update(fields[1:5])
        lines.append("X" + " ".join(kept))
    if header is None:
        raise BenchError(f"CDL has no .SUBCKT {CELL}")
    if ends != 1:
        raise BenchError(f"CDL has {ends} .ENDS lines, not one")
    missing = [node for node in NODES if node not in nets]
    if missing:
        raise BenchError(f"CDL has no net {' '.join(missing)}")
    return "\n".join(lines) + "\n"


def pulse_amplitude(charge=CHARGE, tau_rise=TAU_RISE, tau_fall=TAU_FALL):
    """Peak factor of Q / (tau2 - tau1) * (exp(-t/tau2) - exp(-t/tau1)), whose integral is Q."""
    if not 0 < tau_rise < tau_fall:
        raise BenchError(f"time constants {tau_rise:g} and {tau_fall:g} are not rising")
    return charge / (tau_fall - tau_rise)


def state_nodes(bit):
    """Ring values (A, B, C, D) for the stored bit."""
    return {"A": bit, "B": 1 - bit, "C": bit, "D": 1 - bit}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    name: str
    params: dict
    event: float
    check: float


def hit_case(site, senses, name=None):
    params = {f"s{node.lower()}": (senses[node] if node in site else 0) for node in NODES}
    return Case(name or site, params, HIT_START, HIT_START + SETTLE)


def gate_case(name, target, copies, width):
    """Write through the listed copies; any other copy holds the old value, closed."""
    params = {"width": width}
    for copy in (0, 1):
        params[f"d{copy}"] = target if copy in copies else 1 - target
        params[f"g{copy}"] = 1 if copy in copies else 0
    return Case(name, params, GATE_START, GATE_START + width + WRITE_SETTLE)


def control_block(cases):
    lines = []
    for case in cases:
        stop = case.check + 0.2e-9
        lines += [f"alterparam {name}={value:.6g}" for name, value in case.params.items()]
        lines += ["reset", f"tran {TIME_STEP:.4g} {stop:.6g}"]
        for node in (n.lower() for n in NODES):
            lines += [
                f"meas tran {node}_before find v({node}) at={case.event - BEFORE:.6g}",
                f"meas tran {node}_max max v({node}) from={case.event:.6g} to={case.check:.6g}",
                f"meas tran {node}_min min v({node}) from={case.event:.6g} to={case.check:.6g}",
                f"meas tran {node}_end find v({node}) at={case.check:.6g}",
                f"meas tran charge_{node} integ i(vs{node}) from=0 to={stop:.6g}",
            ]
        lines += [f"meas tran {name} find v({name[:2]}) at={case.check:.6g}" for name in ("q0_end", "q1_end")]
        lines += [f'echo "pair: {case.name} {name} $&{name}"' for name in MEASURES]
    return "\n".join(lines)


def write_deck(corner, bit, cases, pdk_root):
    ic = state_nodes(bit)
    fields = {
        "MODELS":     str(Path(pdk_root) / MODELS),
        "SECTION":    corner.section,
        "NETLIST":    f"{CELL}.sp",
        "TEMP":       f"{corner.temp:g}",
        "VDD":        f"{corner.vdd:g}",
        "WIDTH":      f"{WRITE_WIDTH:.6g}",
        "AMPLITUDE":  f"{pulse_amplitude():.9g}",
        "GATE_START": f"{GATE_START:.6g}",
        "EDGE":       f"{EDGE:.6g}",
        "HIT_START":  f"{HIT_START:.6g}",
        "TAU_RISE":   f"{TAU_RISE:.6g}",
        "TAU_FALL":   f"{TAU_FALL:.6g}",
        "RUNS":       control_block(cases),
    }
    fields.update({f"IC_{node}": f"{value * corner.vdd:g}" for node, value in ic.items()})
    return fill_deck(DECK, fields, BenchError)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def read_results(text, cases):
    """Measures by case; a failed, garbled, doubled or missing measure is an error."""
    results = {case: {} for case in cases}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("Error") or re.search(r"\bfailed!?$", line):
            raise BenchError(f"ngspice output line {number}: {line}")
        match = RESULT_LINE.match(line)
        if not match:
            if line.startswith("pair:"):
                raise BenchError(f"ngspice output line {number}: garbled {line!r}")
            continue
        case, name, value = match.groups()
        if case not in results or name not in MEASURES:
            raise BenchError(f"ngspice output line {number}: unexpected {case} {name}")
        try:
            number_value = float(value.strip())
        except ValueError:
            raise BenchError(f"ngspice output line {number}: {case} {name} is no number: {value.strip()!r}")
        if not math.isfinite(number_value):
            raise BenchError(f"ngspice output line {number}: {case} {name} is {value.strip()}")
        if name in results[case]:
            raise BenchError(f"ngspice output line {number}: {case} {name} given twice")
        results[case][name] = number_value
    for case, values in results.items():
        missing = [name for name in MEASURES if name not in values]
        if missing:
            raise BenchError(f"ngspice output lacks {case} {' '.join(missing)}")
    return results


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------
def rail_bit(voltage, vdd, what):
    """0 or 1 within RAIL_FRACTION of a rail, an error in between."""
    band = RAIL_FRACTION * vdd
    if voltage <= band:
        return 0
    if voltage >= vdd - band:
        return 1
    raise BenchError(f"{what} at {voltage:.3f} V is not within {RAIL_FRACTION:.0%} of a rail")


def hit_sense(voltage, vdd, what):
    """+1 lifts a node that sits low, -1 pulls down one that sits high."""
    return 1 if rail_bit(voltage, vdd, what) == 0 else -1


def cell_bit(values, vdd, when, what):
    """Stored bit from A to D, Q0 and Q1 at the end or before of a run."""
    bits = {node: rail_bit(values[f"{node.lower()}_{when}"], vdd, f"{what} {node} {when}") for node in NODES}
    if bits["A"] != bits["C"] or bits["B"] != bits["D"] or bits["A"] == bits["B"]:
        raise BenchError(f"{what}: ring {''.join(str(bits[n]) for n in NODES)} {when} is no stored state")
    if when == "end":
        for output in ("q0", "q1"):
            if rail_bit(values[f"{output}_end"], vdd, f"{what} {output.upper()} end") != bits["A"]:
                raise BenchError(f"{what}: {output.upper()} disagrees with A at the end")
    return bits["A"]


def swing(values, node):
    """Largest move of a node away from its voltage before the event."""
    key = node.lower()
    before = values[f"{key}_before"]
    return max(values[f"{key}_max"] - before, before - values[f"{key}_min"])


def check_charge(values, site, what):
    for node in site:
        charge = abs(values[f"charge_{node.lower()}"])
        if abs(charge - CHARGE) > CHARGE_TOLERANCE * CHARGE:
            raise BenchError(f"{what}: pulse on {node} carried {charge * 1e12:.4f} pC, not {CHARGE * 1e12:g} pC")


def judge_hit(values, site, bit, corner, senses):
    """Flip of one hit; every struck node must start at its rail and swing MIN_SWING."""
    what = f"{corner.name} stored {bit} hit {site}"
    if cell_bit(values, corner.vdd, "before", what) != bit:
        raise BenchError(f"{what}: the cell does not hold {bit} before the pulse")
    for node in site:
        if hit_sense(values[f"{node.lower()}_before"], corner.vdd, f"{what} {node}") != senses[node]:
            raise BenchError(f"{what}: {node} is not at the rail it sat at in the hold run")
    check_charge(values, site, what)
    swings = {node: swing(values, node) for node in NODES}
    least = min(site, key=lambda node: swings[node])
    if swings[least] < MIN_SWING:
        raise BenchError(f"{what}: struck node {least} moved {swings[least]:.3f} V, less than {MIN_SWING} V")
    flipped = cell_bit(values, corner.vdd, "end", what) != bit
    return {"flip": flipped, "swings": swings}


def judge_write(values, start_bit, written, corner, what):
    """Whether the cell took the new value, and how far each node moved toward it."""
    if cell_bit(values, corner.vdd, "before", what) != start_bit:
        raise BenchError(f"{what}: the cell does not hold {start_bit} before the write")
    start = state_nodes(start_bit)
    extremes = {node: values[f"{node.lower()}_{'max' if start[node] == 0 else 'min'}"] for node in NODES}
    moves = {node: abs(extremes[node] - values[f"{node.lower()}_before"]) for node in NODES}
    others = [node for node in NODES if node not in written]
    worst = max(others, key=lambda node: moves[node])
    return {
        "flip": cell_bit(values, corner.vdd, "end", what) != start_bit,
        "extremes": extremes,
        "moves": moves,
        "worst_other": worst,
    }


def search_width(writes, low, high, steps, tolerance):
    """Shortest pulse that writes, by bisection between a failing and a writing end."""
    if not low < high:
        raise BenchError(f"search range {low:g} .. {high:g} is empty")
    low_writes, high_writes = writes(low), writes(high)
    if low_writes == high_writes:
        raise SearchError(f"search ends agree: {'both' if low_writes else 'neither'} {low * 1e12:g} ps "
                         f"{'and' if low_writes else 'nor'} {high * 1e12:g} ps write{'' if low_writes else 's'}")
    if low_writes:
        raise SearchError("search range is inverted: the short end writes and the long end does not")
    for _ in range(steps):
        middle = (low + high) / 2
        if writes(middle):
            high = middle
        else:
            low = middle
    if high - low > tolerance:
        raise SearchError(f"search ends {high - low:.3g} apart after {steps} steps, wider than {tolerance:.3g}")
    return low, high


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Runner:
    def __init__(self, run_dir, pdk_root):
        self.run_dir = Path(run_dir)
        self.pdk_root = Path(pdk_root)
        self.netlist = convert_cdl(CDL.read_text())
        self.transients = 0
        self.lock = threading.Lock()
        for osdi in OSDI:
            if not (self.pdk_root / osdi).is_file():
                raise BenchError(f"missing {self.pdk_root / osdi}")
        if shutil.which(NGSPICE) is None:
            raise BenchError(f"{NGSPICE} is not on PATH")

    def run(self, job, corner, bit, cases):
        folder = self.run_dir / job
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / f"{CELL}.sp").write_text(self.netlist)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\n" + "".join(f"osdi {self.pdk_root / osdi}\n" for osdi in OSDI))
        (folder / "bench.sp").write_text(write_deck(corner, bit, cases, self.pdk_root))
        try:
            done = subprocess.run([NGSPICE, "-b", "bench.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=NGSPICE_LIMIT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{job}: ngspice ran past {NGSPICE_LIMIT} s")
        output = done.stdout + done.stderr
        (folder / "output.txt").write_text(output)
        with self.lock:
            self.transients += len(cases)
        if done.returncode != 0:
            raise BenchError(f"{job}: ngspice exited with {done.returncode}, see {folder / 'output.txt'}")
        try:
            return read_results(output, [case.name for case in cases])
        except BenchError as error:
            raise BenchError(f"{job}: {error}")


def hold_job(runner, corner, bit):
    """Node voltages with no pulse, which set the sense of each hit."""
    case = hit_case("", {}, "hold")
    values = runner.run(f"hold_{corner.name}_{bit}", corner, bit, [case])["hold"]
    what = f"{corner.name} stored {bit} hold"
    if cell_bit(values, corner.vdd, "before", what) != bit or cell_bit(values, corner.vdd, "end", what) != bit:
        raise BenchError(f"{what}: the cell does not keep {bit} without a pulse")
    return {node: hit_sense(values[f"{node.lower()}_before"], corner.vdd, f"{what} {node}") for node in NODES}


def hit_job(runner, corner, bit, senses):
    cases = [hit_case(site, senses) for site in SITES]
    results = runner.run(f"hits_{corner.name}_{bit}", corner, bit, cases)
    return {site: {**judge_hit(results[site], site, bit, corner, senses), "values": results[site]}
            for site in SITES}


WRITES = (("both", (0, 1)), ("copy0", (0,)), ("copy1", (1,)))
WRITTEN = {0: "A", 1: "C"}


def write_job(runner, target):
    cases = [gate_case(name, target, copies, WRITE_WIDTH) for name, copies in WRITES]
    results = runner.run(f"write_{SLOW.name}_to{target}", SLOW, 1 - target, cases)
    judged = {}
    for name, copies in WRITES:
        written = "".join(WRITTEN[copy] for copy in copies)
        judged[name] = judge_write(results[name], 1 - target, written, SLOW, f"{SLOW.name} {name} to {target}")
        judged[name]["written"] = written
    return judged


def search_job(runner, target):
    count = 0

    def writes(width):
        nonlocal count
        count += 1
        case = gate_case("search", target, (0, 1), width)
        values = runner.run(f"search_{SLOW.name}_to{target}_{count}", SLOW, 1 - target, [case])["search"]
        what = f"{SLOW.name} {width * 1e12:.2f} ps pulse to {target}"
        return judge_write(values, 1 - target, "AC", SLOW, what)["flip"]

    # A search that cannot close is a result of the cell, so it is kept for the
    # report and the run still exits non-zero. Any other error stops the run.
    try:
        return search_width(writes, SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS, SEARCH_TOLERANCE)
    except SearchError as error:
        return str(error)


def run_all(runner):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        holds = {(corner.name, bit): pool.submit(hold_job, runner, corner, bit) for corner in CORNERS for bit in BITS}
        holds = {key: future.result() for key, future in holds.items()}
        hits = {(corner.name, bit): pool.submit(hit_job, runner, corner, bit, holds[(corner.name, bit)])
                for corner in CORNERS for bit in BITS}
        writes = {target: pool.submit(write_job, runner, target) for target in BITS}
        searches = {target: pool.submit(search_job, runner, target) for target in BITS}
        return ({key: future.result() for key, future in hits.items()},
                {key: future.result() for key, future in writes.items()},
                {key: future.result() for key, future in searches.items()})


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def summarize(hits, writes, searches):
    figures = {}
    for corner in CORNERS:
        for bit in BITS:
            table = hits[(corner.name, bit)]
            figures[f"hit_flips_{corner.name}_stored{bit}"] = sum(table[site]["flip"] for site in SITES)
    figures["single_hit_flips"] = sum(hits[key][site]["flip"] for key in hits for site in SITES if len(site) == 1)
    figures["pair_hit_flips"] = sum(hits[key][site]["flip"] for key in hits for site in SITES if len(site) == 2)
    for target in BITS:
        for name, _ in WRITES:
            result = writes[target][name]
            prefix = f"write_{name}_to{target}"
            figures[f"{prefix}_flip"] = int(result["flip"])
            if name != "both":
                written = result["written"]
                figures[f"{prefix}_{written.lower()}_extreme_v"] = result["extremes"][written]
                figures[f"{prefix}_other_move_v"] = result["moves"][result["worst_other"]]
    figures["one_copy_writes"] = sum(writes[target][name]["flip"] for target in BITS for name in ("copy0", "copy1"))
    figures["both_copies_fail"] = sum(not writes[target]["both"]["flip"] for target in BITS)
    found = [target for target in BITS if not isinstance(searches[target], str)]
    for target in found:
        figures[f"write_pulse_to{target}_ps"] = searches[target][1] * 1e12
    if len(found) == len(BITS):
        figures["write_pulse_ps"] = max(searches[target][1] for target in BITS) * 1e12
    return figures


def hit_rows(hits):
    rows = []
    for corner in CORNERS:
        for bit in BITS:
            for site in SITES:
                result = hits[(corner.name, bit)][site]
                values = result["values"]
                rows.append((site, bit, corner.name, "yes" if result["flip"] else "no",
                             " ".join(f"{node}{'*' if node in site else ' '}"
                                      f"{values[node.lower() + '_before']:6.3f}/{result['swings'][node]:5.3f}"
                                      for node in NODES)))
    return rows


def flipping_sites(table, size):
    names = [site for site in SITES if len(site) == size and table[site]["flip"]]
    return ", ".join(names) if names else "none"


def schematic_digest(path=CDL):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def render_rst(hits, writes, searches, figures):
    rule = "   " + "=" * 74
    lines = ["..", rule, "   pair_table.rst  generated by seu/pair_table.py, " + COMMAND,
             f"   from cdl/{CELL}.cdl, sha256 {schematic_digest()}", rule, "",
             "=============================", f"{CELL} Pair Table", "=============================", ""]

    lines += ["1. Bench", "========", ""]
    lines += paragraph(
        f"The schematic of {CELL} (cdl/{CELL}.cdl) is simulated with ngspice. Each run starts from a "
        "stored state (A B C D at 1 0 1 0 or 0 1 0 1) with both clocks low and both data inputs at the "
        f"opposite value. A hit is a double-exponential current of {CHARGE * 1e12:g} pC with time "
        f"constants of {TAU_RISE * 1e12:g} ps and {TAU_FALL * 1e12:g} ps, which drives each struck node "
        "away from the rail it holds. The cell counts as flipped when A, Q0 and Q1 hold the other value "
        f"{SETTLE * 1e9:g} ns after the pulse.")
    lines += rst_table("The corners are listed in the following table.",
                       ("corner", "models", "VDD (V)", "temperature (C)"),
                       [(corner.name, corner.section, f"{corner.vdd:.2f}", f"{corner.temp:g}") for corner in CORNERS])

    lines += ["2. Pair Table", "=============", ""]
    header = ("site",) + tuple(f"{corner.name}, stored {bit}" for corner in CORNERS for bit in BITS)
    rows = [(site,) + tuple("flip" if hits[(corner.name, bit)][site]["flip"] else "holds"
                            for corner in CORNERS for bit in BITS) for site in SITES]
    lines += rst_table("The following table gives the result of every single and paired hit.", header, rows)
    summary = [(corner.name, str(bit), flipping_sites(hits[(corner.name, bit)], 1),
                flipping_sites(hits[(corner.name, bit)], 2)) for corner in CORNERS for bit in BITS]
    lines += rst_table("The sites that flip the cell are collected by corner and stored value below.",
                       ("corner", "stored", "single nodes that flip", "pairs that flip"), summary)
    least = min(((hits[key][site]["swings"][node], node, site, key) for key in hits for site in SITES
                 for node in site), key=lambda entry: entry[0])
    lines += paragraph(
        f"Every struck node started within {RAIL_FRACTION * 100:g} % of its rail. The least swing of a "
        f"struck node is {least[0]:.3f} V (node {least[1]} of site {least[2]}, {least[3][0]}, stored "
        f"{least[3][1]}).")

    lines += ["3. Write Margin", "===============", ""]
    rows = []
    for target in BITS:
        for name, _ in WRITES:
            result = writes[target][name]
            rows.append((f"{1 - target} to {target}", name, "yes" if result["flip"] else "no")
                        + tuple(f"{result['extremes'][node]:.3f}" for node in NODES))
    lines += rst_table(f"At {SLOW.name} the clocks of the writing copies are held high for "
                       f"{WRITE_WIDTH * 1e9:g} ns, and a copy that does not write keeps its clock low "
                       "and its data at the old value. The extreme of each node toward the new value is "
                       "given in volts.", ("write", "copies", "written", "A", "B", "C", "D"), rows)
    one_copy = [(f"{1 - target} to {target}", name, writes[target][name]["written"],
                 f"{writes[target][name]['extremes'][writes[target][name]['written']]:.3f}",
                 writes[target][name]["worst_other"],
                 f"{writes[target][name]['moves'][writes[target][name]['worst_other']]:.3f}")
                for target in BITS for name in ("copy0", "copy1")]
    lines += rst_table("For one copy alone, the following table gives the node it drives and the "
                       "largest move of the other three nodes.",
                       ("write", "copy", "node", "extreme (V)", "other node", "move (V)"), one_copy)

    lines += ["4. Shortest Write Pulse", "=======================", ""]
    rows = [(f"{1 - target} to {target}", "no result", searches[target]) if isinstance(searches[target], str) else
            (f"{1 - target} to {target}", f"{searches[target][0] * 1e12:.1f}", f"{searches[target][1] * 1e12:.1f}")
            for target in BITS]
    lines += rst_table(f"The shortest pulse on G0 and G1 together (50 % to 50 %, {EDGE * 1e12:g} ps edges) "
                       f"that writes the cell at {SLOW.name} is found by {SEARCH_STEPS} bisection steps "
                       f"between {SEARCH_LOW * 1e12:g} ps and {SEARCH_HIGH * 1e12:g} ps.",
                       ("write", "fails at (ps)", "writes at (ps)"), rows)

    lines += ["5. Plan Claims", "==============", ""]
    singles = figures["single_hit_flips"]
    one_copy_writes = figures["one_copy_writes"]
    claims = ["No single node hit flips the cell." if singles == 0 else
              f"{singles} single node hits flip the cell, against the plan.",
              "Neither copy writes the cell alone." if one_copy_writes == 0 else
              f"{one_copy_writes} one-copy writes flip the cell, against the plan."]
    for target in BITS:
        both = writes[target]["both"]
        if not both["flip"]:
            claims.append(
                f"Both copies together do not write {target} at {SLOW.name} within {WRITE_WIDTH * 1e9:g} ns, "
                f"against the plan. A and C reach only {both['extremes']['A']:.3f} V and "
                f"{both['extremes']['C']:.3f} V.")
    if figures["both_copies_fail"] == 0:
        claims.append("Both copies together write both values.")
    lines += paragraph(" ".join(claims))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="DICE latch pair table and write margin")
    parser.add_argument("--rst", default=str(RST))
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    args = parser.parse_args(argv[1:])
    started = time.monotonic()
    runner = None
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        runner = Runner(args.run_dir, pdk_root)
        hits, writes, searches = run_all(runner)
        figures = summarize(hits, writes, searches)
        text = render_rst(hits, writes, searches, figures)
    except (BenchError, OSError) as error:
        print(f"pair_table.py: {error}", file=sys.stderr)
        return 1

    print(f"{'site':4} {'stored':6} {'corner':15} {'flip':4}  node before/swing (V), * struck")
    for site, bit, corner, flip, nodes in hit_rows(hits):
        print(f"{site:4} {bit:<6} {corner:15} {flip:4}  {nodes}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    Path(args.rst).write_text(text)
    print(f"transient_runs = {runner.transients}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    failed = [target for target in BITS if isinstance(searches[target], str)]
    for target in failed:
        print(f"pair_table.py: write pulse search to {target}: {searches[target]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
