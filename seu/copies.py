#!/usr/bin/env python3
# ============================================================================
# copies.py  DICE storage cells with their input copies driven apart
# ============================================================================
"""usage: copies.py [--cell NAME] [--cases DIR] [--run-dir PATH] [--netlist PATH] [--model PATH]"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from deck_tools import CORNERS, fill_deck

REPO_DIR = Path(__file__).resolve().parents[1]
DECK     = REPO_DIR / "seu" / "decks" / "copies_bench.sp"
RUN_DIR  = REPO_DIR / "build" / "copies"

OUTPUTS   = ("Q0", "Q1")
UNDECIDED = "x"


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Pins in the order data copy 0, data copy 1, clock copy 0, clock copy 1.
# A latch is written while its clocks are high. A register takes its data on
# the rising edge, so its first two phases must be a low and a high clock
# with equal data.
@dataclass(frozen=True)
class CopiesCell:
    name: str
    pins: tuple
    nodes: tuple
    case_dir: Path
    edge_triggered: bool = False

    @property
    def signals(self):
        return tuple(name.lower() for name in OUTPUTS + self.nodes)

    @property
    def netlist(self):
        return REPO_DIR / "build" / "extracted" / f"{self.name}.spice"

    @property
    def model(self):
        return REPO_DIR / "verilog" / f"{self.name}.v"


CELLS = {
    "jt_dicelatch_1": CopiesCell("jt_dicelatch_1", ("D0", "D1", "G0", "G1"), ("A", "B", "C", "D"),
                                 REPO_DIR / "tests" / "cases" / "copies"),
    "jt_dicedff_1":   CopiesCell("jt_dicedff_1", ("D0", "D1", "CK0", "CK1"),
                                 ("MA", "MB", "MC", "MD", "SA", "SB", "SC", "SD"),
                                 REPO_DIR / "tests" / "cases" / "copies_dff", edge_triggered=True),
}
LATCH    = CELLS["jt_dicelatch_1"]
CELL     = LATCH.name
NETLIST  = LATCH.netlist
MODEL    = LATCH.model
CASE_DIR = LATCH.case_dir
PINS     = LATCH.pins
NODES    = LATCH.nodes
SIGNALS  = LATCH.signals


def cell_row(name):
    if name not in CELLS:
        raise CopiesError(f"no copies row for cell {name}")
    return CELLS[name]



# Stimulus and decisions, times in ps
EDGE_PS          = 50
SAMPLE_BEFORE_PS = 100
MIN_PHASE_PS     = 500
PAD_PS           = 1000
RAIL_FRACTION    = 0.10

# Simulators
TIME_STEP     = 10e-12
WORKERS       = 2
NGSPICE       = "ngspice"
IVERILOG      = "iverilog"
VVP           = "vvp"
NGSPICE_LIMIT = 300
VERILOG_LIMIT = 60
MODELS        = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI          = ("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                 "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi")

NAME        = re.compile(r"^[a-z][a-z0-9_]*$")
SPICE_LINE  = re.compile(r"^copies:\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$")
MODEL_LINE  = re.compile(r"^copies:\s+(\S+)\s+(\S+)\s*(.*)$")
MODEL_DONE  = "copies: done"


class CopiesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Phase:
    name: str
    start_ps: int
    levels: tuple


@dataclass(frozen=True)
class Case:
    name: str
    phases: tuple
    end_ps: int

    def stop_ps(self, index):
        return self.phases[index + 1].start_ps if index + 1 < len(self.phases) else self.end_ps

    def sample_ps(self, index):
        return self.stop_ps(index) - SAMPLE_BEFORE_PS

    @property
    def stored(self):
        return self.phases[0].levels[0]


def parse_time(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CopiesError(f"{where}: time {text!r} is no number")
    if not math.isfinite(value):
        raise CopiesError(f"{where}: time {text!r} is not finite")
    picoseconds = round(value * 1000)
    if abs(value * 1000 - picoseconds) > 1e-6:
        raise CopiesError(f"{where}: time {text} ns is finer than 1 ps")
    return picoseconds


def parse_case(text, name, cell=LATCH):
    """Phases of one case: start time in ns, the four pin levels, phase name, then an end row."""
    if not NAME.match(name):
        raise CopiesError(f"case name {name!r} is not lower-case letters, digits and _")
    phases = []
    end = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{name} line {number}"
        if end is not None:
            raise CopiesError(f"{where}: row after the end row")
        fields = line.split()
        if len(fields) == 2 and fields[1] == "end":
            end = parse_time(fields[0], where)
            if not phases:
                raise CopiesError(f"{where}: end row before any phase")
            if end - phases[-1].start_ps < MIN_PHASE_PS:
                raise CopiesError(f"{where}: phase {phases[-1].name} is shorter than {MIN_PHASE_PS} ps")
            continue
        if len(fields) != 6:
            raise CopiesError(f"{where}: expected time {' '.join(cell.pins)} phase, got {line!r}")
        start = parse_time(fields[0], where)
        if any(field not in ("0", "1") for field in fields[1:5]):
            raise CopiesError(f"{where}: levels {' '.join(fields[1:5])} are not all 0 or 1")
        levels = tuple(int(field) for field in fields[1:5])
        phase = fields[5]
        if not NAME.match(phase):
            raise CopiesError(f"{where}: phase name {phase!r} is not lower-case letters, digits and _")
        if any(earlier.name == phase for earlier in phases):
            raise CopiesError(f"{where}: phase {phase} given twice")
        if not phases and start != 0:
            raise CopiesError(f"{where}: the first phase starts at {start} ps, not 0")
        if phases and start - phases[-1].start_ps < MIN_PHASE_PS:
            raise CopiesError(f"{where}: phase {phases[-1].name} is shorter than {MIN_PHASE_PS} ps")
        phases.append(Phase(phase, start, levels))
    if end is None:
        raise CopiesError(f"{name}: no end row")
    # Both simulators start from an unknown state, so the first phases must set it
    d0, d1, g0, g1 = phases[0].levels
    if cell.edge_triggered:
        second = phases[1].levels if len(phases) > 1 else None
        if not (d0 == d1 and not g0 and not g1 and second == (d0, d1, 1, 1)):
            raise CopiesError(f"{name}: the first two phases are no legal write ({cell.pins[0]} = {cell.pins[1]}, "
                              f"{cell.pins[2]} = {cell.pins[3]} low, then high)")
    elif not (g0 and g1 and d0 == d1):
        raise CopiesError(f"{name}: the first phase is no legal write ({cell.pins[0]} = {cell.pins[1]}, "
                          f"{cell.pins[2]} = {cell.pins[3]} = 1)")
    return Case(name, tuple(phases), end)


def load_cases(folder=None, cell=LATCH):
    folder = cell.case_dir if folder is None else folder
    paths = sorted(Path(folder).glob("*.case"))
    if not paths:
        raise CopiesError(f"no .case files in {folder}")
    return [parse_case(path.read_text(), path.stem, cell) for path in paths]


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------
def phase_count(cases):
    return max(len(case.phases) for case in cases)


def case_params(case, count, cell=LATCH):
    """Levels and start times of every phase, the last phase repeated after the stop time."""
    params = {}
    last = len(case.phases) - 1
    for k in range(count):
        phase = case.phases[min(k, last)]
        for pin, level in zip(cell.pins, phase.levels):
            params[f"{pin.lower()}_{k}"] = level
        if k > 0:
            start = phase.start_ps if k <= last else case.end_ps + k * PAD_PS
            params[f"t{k}"] = start * 1e-12
    return params


def sources(count, cell=LATCH):
    lines = []
    for pin in cell.pins:
        key = pin.lower()
        points = [f"0 {{{key}_0*vdd}}"]
        points += [f"{{t{k}}} {{{key}_{k - 1}*vdd}} {{t{k}+edge}} {{{key}_{k}*vdd}}" for k in range(1, count)]
        lines.append(f"V{pin} {pin} 0 pwl(" + points[0])
        lines += [f"+ {point}" for point in points[1:]]
        lines[-1] += ")"
    return "\n".join(lines)


def probe(signal):
    return f"v({signal})" if signal in ("q0", "q1") else f"v(x1.{signal})"


def control_block(cases, count, cell=LATCH):
    lines = []
    for case in cases:
        lines += [f"alterparam {name}={value:.6g}" for name, value in case_params(case, count, cell).items()]
        lines += ["reset", f"tran {TIME_STEP:.4g} {case.end_ps * 1e-12:.6g}"]
        for index, phase in enumerate(case.phases):
            at = case.sample_ps(index) * 1e-12
            lines += [f"meas tran p{index}_{signal} find {probe(signal)} at={at:.6g}" for signal in cell.signals]
            lines += [f'echo "copies: {case.name} {phase.name} {signal} $&p{index}_{signal}"'
                      for signal in cell.signals]
    return "\n".join(lines)


def write_deck(corner, cases, netlist, pdk_root, cell=LATCH):
    count = phase_count(cases)
    defaults = case_params(cases[0], count, cell)
    fields = {
        "CELL":    cell.name,
        "PINS":    " ".join(cell.pins),
        "MODELS":  str(Path(pdk_root) / MODELS),
        "SECTION": corner.section,
        "NETLIST": str(netlist),
        "TEMP":    f"{corner.temp:g}",
        "VDD":     f"{corner.vdd:g}",
        "EDGE":    f"{EDGE_PS * 1e-12:.6g}",
        "PARAMS":  "\n".join(f".param {name}={value:.6g}" for name, value in defaults.items()),
        "SOURCES": sources(count, cell),
        "RUNS":    control_block(cases, count, cell),
    }
    return fill_deck(DECK, fields, CopiesError)


def read_spice(text, cases, cell=LATCH):
    """Voltages by case, phase and signal; a failed, garbled, doubled or missing measure is an error."""
    phases = {case.name: {phase.name for phase in case.phases} for case in cases}
    results = {case.name: {phase.name: {} for phase in case.phases} for case in cases}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("Error") or re.search(r"\bfailed!?$", line):
            raise CopiesError(f"ngspice output line {number}: {line}")
        match = SPICE_LINE.match(line)
        if not match:
            if line.startswith("copies:"):
                raise CopiesError(f"ngspice output line {number}: garbled {line!r}")
            continue
        case, phase, signal, value = match.groups()
        if case not in phases or phase not in phases[case] or signal not in cell.signals:
            raise CopiesError(f"ngspice output line {number}: unexpected {case} {phase} {signal}")
        try:
            voltage = float(value.strip())
        except ValueError:
            raise CopiesError(f"ngspice output line {number}: {case} {phase} {signal} is no number: {value.strip()!r}")
        if not math.isfinite(voltage):
            raise CopiesError(f"ngspice output line {number}: {case} {phase} {signal} is {value.strip()}")
        if signal in results[case][phase]:
            raise CopiesError(f"ngspice output line {number}: {case} {phase} {signal} given twice")
        results[case][phase][signal] = voltage
    for case in cases:
        for phase in case.phases:
            missing = [signal for signal in cell.signals if signal not in results[case.name][phase.name]]
            if missing:
                raise CopiesError(f"ngspice output lacks {case.name} {phase.name} {' '.join(missing)}")
    return results


def simulate(corner, cases, run_dir, netlist=None, pdk_root=None, cell=LATCH):
    netlist = Path(cell.netlist if netlist is None else netlist).resolve()
    if not netlist.is_file():
        raise CopiesError(f"missing {netlist}, run make extract")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CopiesError("PDK_ROOT is not set")
    pdk_root = Path(pdk_root)
    for osdi in OSDI:
        if not (pdk_root / osdi).is_file():
            raise CopiesError(f"missing {pdk_root / osdi}")
    if shutil.which(NGSPICE) is None:
        raise CopiesError(f"{NGSPICE} is not on PATH")
    folder = Path(run_dir) / corner.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {pdk_root / osdi}\n" for osdi in OSDI))
    (folder / "bench.sp").write_text(write_deck(corner, cases, netlist, pdk_root, cell))
    try:
        done = subprocess.run([NGSPICE, "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=NGSPICE_LIMIT)
    except subprocess.TimeoutExpired:
        raise CopiesError(f"{corner.name}: ngspice ran past {NGSPICE_LIMIT} s")
    output = done.stdout + done.stderr
    (folder / "output.txt").write_text(output)
    if done.returncode != 0:
        raise CopiesError(f"{corner.name}: ngspice exited with {done.returncode}, see {folder / 'output.txt'}")
    try:
        return read_spice(output, cases, cell)
    except CopiesError as error:
        raise CopiesError(f"{corner.name}: {error}")


def simulate_corners(cases, run_dir, netlist=None, corners=CORNERS, cell=LATCH):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner.name: pool.submit(simulate, corner, cases, run_dir, netlist, None, cell)
                   for corner in corners}
        return {name: future.result() for name, future in futures.items()}


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------
def delay(picoseconds):
    return f"#{picoseconds / 1000:.3f}"


def testbench(cases, cell=LATCH):
    lines = ["`timescale 1ns / 1ps", "", "module copies_tb;", ""]
    for k, case in enumerate(cases):
        ports = ", ".join(f".{pin}(in{k}[{3 - bit}])" for bit, pin in enumerate(cell.pins))
        lines += [
            f"    // {case.name}",
            f"    reg  [3:0] in{k};",
            f"    wire       q0_{k}, q1_{k};",
            f"    {cell.name} dut{k} ({ports},",
            f"                   .Q0(q0_{k}), .Q1(q1_{k}));",
            "",
        ]
        # All four pins change in one assignment, so the model never sees half a row
        steps, now = [], 0
        for phase in case.phases:
            levels = "".join(str(level) for level in phase.levels)
            steps.append(f"        {delay(phase.start_ps - now)} in{k} = 4'b{levels};")
            now = phase.start_ps
        lines += ["    initial begin"] + steps + ["    end", ""]
        steps, now = [], 0
        for index, phase in enumerate(case.phases):
            at = case.sample_ps(index)
            steps.append(f'        {delay(at - now)} $display("copies: {case.name} {phase.name} %b %b", '
                         f"q0_{k}, q1_{k});")
            now = at
        lines += ["    initial begin"] + steps + ["    end", ""]
    last = max(case.end_ps for case in cases)
    lines += ["    initial begin", f'        {delay(last)} $display("{MODEL_DONE}");', "        $finish;",
              "    end", "", "endmodule", ""]
    return "\n".join(lines)


def read_model(text, cases):
    """Q0 and Q1 of the model by case and phase, each 0, 1, x or z."""
    phases = {case.name: {phase.name for phase in case.phases} for case in cases}
    results = {case.name: {} for case in cases}
    done = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line == MODEL_DONE:
            done = True
            continue
        match = MODEL_LINE.match(line)
        if not match:
            if line.startswith("copies:"):
                raise CopiesError(f"vvp output line {number}: garbled {line!r}")
            continue
        case, phase, rest = match.groups()
        if case not in phases or phase not in phases[case]:
            raise CopiesError(f"vvp output line {number}: unexpected {case} {phase}")
        values = rest.split()
        if len(values) != 2 or any(value not in ("0", "1", "x", "z") for value in values):
            raise CopiesError(f"vvp output line {number}: {case} {phase} outputs {rest!r} are not two of 0 1 x z")
        if phase in results[case]:
            raise CopiesError(f"vvp output line {number}: {case} {phase} given twice")
        results[case][phase] = dict(zip(OUTPUTS, values))
    for case in cases:
        missing = [phase.name for phase in case.phases if phase.name not in results[case.name]]
        if missing:
            raise CopiesError(f"vvp output lacks {case.name} {' '.join(missing)}")
    if not done:
        raise CopiesError(f"vvp output lacks {MODEL_DONE!r}")
    return results


def replay_model(cases, run_dir, model=None, cell=LATCH):
    model = Path(cell.model if model is None else model).resolve()
    if not model.is_file():
        raise CopiesError(f"missing {model}")
    for tool in (IVERILOG, VVP):
        if shutil.which(tool) is None:
            raise CopiesError(f"{tool} is not on PATH")
    folder = Path(run_dir) / "model"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "copies_tb.v").write_text(testbench(cases, cell))
    commands = ([IVERILOG, "-g2012", "-o", "copies_tb.vvp", "copies_tb.v", str(model)],
                [VVP, "-n", "copies_tb.vvp"])
    output = ""
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, timeout=VERILOG_LIMIT)
        except subprocess.TimeoutExpired:
            raise CopiesError(f"{command[0]} ran past {VERILOG_LIMIT} s")
        output = done.stdout + done.stderr
        (folder / f"{command[0]}.txt").write_text(output)
        if done.returncode != 0:
            raise CopiesError(f"{command[0]} exited with {done.returncode}: {output.strip()[:400]}")
    return read_model(output, cases)


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------
def rail(voltage, vdd):
    """0 or 1 within RAIL_FRACTION of a rail, undecided in between."""
    band = RAIL_FRACTION * vdd
    if voltage <= band:
        return "0"
    if voltage >= vdd - band:
        return "1"
    return UNDECIDED


def agreed(answers):
    """A rail that every corner gives, else undecided."""
    answers = list(answers)
    if not answers:
        raise CopiesError("no corner to agree")
    first = answers[0]
    return first if first != UNDECIDED and all(answer == first for answer in answers) else UNDECIDED


def decide(cases, spice, corners=CORNERS, cell=LATCH):
    """Per case, phase and output: each corner's answer and the answer the model must give.

    A register's first phase shows its power-up state, which neither simulator
    fixes, so it is not judged."""
    table = {}
    for case in cases:
        for phase in case.phases[1 if cell.edge_triggered else 0:]:
            for output in OUTPUTS:
                answers = {corner.name: rail(spice[corner.name][case.name][phase.name][output.lower()], corner.vdd)
                           for corner in corners}
                table[(case.name, phase.name, output)] = {"corners": answers, "expected": agreed(answers.values())}
    return table


def compare(table, model):
    """Rows where the model's value differs from the simulated answer."""
    misses = []
    for (case, phase, output), row in table.items():
        value = model[case][phase][output]
        if value != row["expected"]:
            misses.append((case, phase, output, row["expected"], value))
    return misses


def ring(values, vdd, cell=LATCH):
    return "".join(rail(values[node.lower()], vdd) for node in cell.nodes)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def report(cases, spice, table, model, corners=CORNERS, cell=LATCH):
    nodes = "".join(node[-1] for node in cell.nodes)
    width = 18 + max(4, len(nodes))
    corner_heads = "".join(f"  {corner.name:>{width}}" for corner in corners)
    lines = [f"{'case':16} {'phase':8} {''.join(cell.pins):11}{corner_heads}  {'agreed':6}  {'model':5}",
             f"{'':16} {'':8} {'':11}" + "".join(f"  {'Q0 V   Q1 V  Q0Q1  ' + nodes:>{width}}" for _ in corners)]
    for case in cases:
        for phase in case.phases:
            levels = "".join(str(level) for level in phase.levels)
            cells = ""
            for corner in corners:
                values = spice[corner.name][case.name][phase.name]
                answers = "".join(rail(values[output.lower()], corner.vdd) for output in OUTPUTS)
                cells += f"  {values['q0']:6.3f} {values['q1']:6.3f}  {answers:>4}  {ring(values, corner.vdd, cell)}"
            judged = (case.name, phase.name, OUTPUTS[0]) in table
            expected = ("".join(table[(case.name, phase.name, output)]["expected"] for output in OUTPUTS)
                        if judged else "-")
            modelled = "".join(model[case.name][phase.name][output] for output in OUTPUTS)
            lines.append(f"{case.name:16} {phase.name:8} {levels:11}{cells}  {expected:6}  {modelled:5}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="DICE storage cell with its input copies driven apart")
    parser.add_argument("--cell", default=LATCH.name)
    parser.add_argument("--cases")
    parser.add_argument("--run-dir")
    parser.add_argument("--netlist")
    parser.add_argument("--model")
    args = parser.parse_args(argv[1:])
    started = time.monotonic()
    try:
        cell = cell_row(args.cell)
        run_dir = args.run_dir or str(RUN_DIR if cell is LATCH else RUN_DIR / cell.name)
        cases = load_cases(args.cases, cell)
        spice = simulate_corners(cases, run_dir, args.netlist, cell=cell)
        model = replay_model(cases, run_dir, args.model, cell)
    except (CopiesError, OSError) as error:
        print(f"copies.py: {error}", file=sys.stderr)
        return 1
    table = decide(cases, spice, cell=cell)
    misses = compare(table, model)
    print(report(cases, spice, table, model, cell=cell))
    for case, phase, output, expected, value in misses:
        print(f"miss: {case} {phase} {output} simulated {expected}, model {value}")
    undecided = sum(answer == UNDECIDED for row in table.values() for answer in row["corners"].values())
    split = sum(len(set(row["corners"].values())) > 1 for row in table.values())
    print(f"cases = {len(cases)}")
    print(f"samples = {len(table)}")
    print(f"transient_runs = {len(cases) * len(CORNERS)}")
    print(f"undecided_answers = {undecided}")
    print(f"corner_disagreements = {split}")
    print(f"misses = {len(misses)}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
