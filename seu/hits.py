#!/usr/bin/env python3
# ============================================================================
# hits.py  DICE latch single-hit bench and ngspice sessions
# ============================================================================
"""usage: hits.py latch --netlist FILE --header FILE --dir DIR --vdd V"""
import argparse
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from deck_tools import fill_deck

REPO_DIR = Path(__file__).resolve().parents[1]
DECK     = REPO_DIR / "seu" / "decks" / "hit_latch.sp"
CELL     = "jt_dicelatch_1"
PORTS    = ("D0", "D1", "G0", "G1", "Q0", "Q1", "VDD", "VSS")
NODES    = ("A", "B", "C", "D")
BUFFERS  = ("DB0", "DB1", "GB0", "GBB0", "GB1", "GBB1")
SITES    = NODES + BUFFERS
OUTPUTS  = ("Q0", "Q1")
BITS     = (0, 1)

# Pulse
CHARGE           = 1e-12
TAU_RISE         = 10e-12
TAU_FALL         = 200e-12
CHARGE_TOLERANCE = 0.01

# Stimulus, closed and open hits
EDGE           = 20e-12
DATA_START     = 0.1e-9
CLOSE_WRITE    = 0.6e-9
DATA_OPPOSITE  = 0.9e-9
HIT_START      = 1.5e-9
CLOSE_OPEN     = 2.9e-9
DATA_OPEN      = 3.2e-9
CHECK          = 4.5e-9
BEFORE         = 10e-12
RAIL_FRACTION  = 0.10
MIN_SWING      = 0.3

# Simulator
WORKERS       = 2
NGSPICE       = "ngspice"
COMMAND_LIMIT = 600
OSDI          = ("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                 "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi")
VALUE_LINE    = re.compile(r"^value:\s+(\S+)\s+(\S+)\s*$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def cell_body(text, cell=CELL, ports=None):
    """(line number, fields) of every element line of one .subckt; ports are checked when given."""
    body = []
    inside = seen = False
    for number, raw in enumerate(text.splitlines(), 1):
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) > 1 and fields[1] == cell:
                if seen:
                    raise BenchError(f"netlist line {number}: a second .subckt {cell}")
                if ports is not None and tuple(fields[2:]) != ports:
                    raise BenchError(f"netlist line {number}: ports {' '.join(fields[2:])}, "
                                     f"the bench expects {' '.join(ports)}")
                inside = seen = True
            continue
        if head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("+"):
            raise BenchError(f"netlist line {number}: continuation lines are not read")
        elif inside:
            body.append((number, fields))
    if not seen:
        raise BenchError(f"netlist has no .subckt {cell}")
    if inside:
        raise BenchError(f"netlist: .subckt {cell} has no .ends")
    return body


def subckt_nets(text, cell=CELL, ports=PORTS):
    """Nets of the cell's devices and capacitors, lower case; the ports must be as given."""
    nets = set()
    for number, fields in cell_body(text, cell, ports):
        head = fields[0].lower()
        if head[0] in "xm":
            if len(fields) < 6:
                raise BenchError(f"netlist line {number}: device {fields[0]} has too few fields")
            nets.update(net.lower() for net in fields[1:5])
        elif head[0] in "cr":
            if len(fields) < 4:
                raise BenchError(f"netlist line {number}: {fields[0]} has too few fields")
            nets.update(net.lower() for net in fields[1:3])
    return nets


def pulse_amplitude(charge=CHARGE, tau_rise=TAU_RISE, tau_fall=TAU_FALL):
    """Peak factor of Q / (tau2 - tau1) * (exp(-t/tau2) - exp(-t/tau1)), whose integral is Q."""
    if not 0 < tau_rise < tau_fall:
        raise BenchError(f"time constants {tau_rise:g} and {tau_fall:g} are not rising")
    return charge / (tau_fall - tau_rise)


def state_nodes(bit):
    """A to D, Q0 and Q1 for a stored bit."""
    return {"A": bit, "B": 1 - bit, "C": bit, "D": 1 - bit, "Q0": bit, "Q1": bit}


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------
class Session:
    """One ngspice process in pipe mode, which serves a whole sweep."""

    def __init__(self, folder, deck, pdk_root):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\n" + "".join(f"osdi {Path(pdk_root) / osdi}\n" for osdi in OSDI))
        (self.folder / "bench.sp").write_text(deck)
        self.transcript = open(self.folder / "ngspice.txt", "w")
        self.process = subprocess.Popen([NGSPICE, "-p", "bench.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.marks = 0
        self.transients = 0

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        """Send lines and collect the output up to an echoed mark."""
        self.marks += 1
        mark = f"endofcommand{self.marks}"
        text = "\n".join(lines) + f"\necho {mark}\n"
        self.transcript.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"{self.folder.name}: ngspice has exited")
        output = []
        while True:
            try:
                line = self.lines.get(timeout=COMMAND_LIMIT)
            except queue.Empty:
                raise BenchError(f"{self.folder.name}: ngspice gave no answer in {COMMAND_LIMIT} s")
            if line is None:
                raise BenchError(f"{self.folder.name}: ngspice exited: {''.join(output[-5:]).strip()}")
            self.transcript.write(line)
            if line.strip() == mark:
                return output
            output.append(line)

    def run(self, params, stop, measures, max_step=None):
        """One transient with alterparam values; returns the named measures."""
        lines = [f"alterparam {name}={value:.9g}" for name, value in params.items()]
        lines += ["reset", f"tran 5p {stop:.6g}" if max_step is None else
                  f"tran {max_step / 2:.6g} {stop:.6g} 0 {max_step:.6g}"]
        lines += [measure.command() for measure in measures]
        lines += [f"echo value: {measure.name} $&{measure.name}" for measure in measures]
        output = self.command(lines)
        self.transients += 1
        return read_values(output, [measure.name for measure in measures])

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.transcript.close()


@dataclass(frozen=True)
class Measure:
    name: str
    kind: str
    node: str
    start: float = 0.0
    stop: float = 0.0

    def command(self):
        if self.kind == "at":
            return f"meas tran {self.name} find v({self.node}) at={self.start:.6g}"
        if self.kind in ("max", "min"):
            return f"meas tran {self.name} {self.kind} v({self.node}) from={self.start:.6g} to={self.stop:.6g}"
        if self.kind == "charge":
            return f"meas tran {self.name} integ i({self.node}) from={self.start:.6g} to={self.stop:.6g}"
        raise BenchError(f"unknown measure kind {self.kind}")


def read_values(output, names):
    """Measures echoed as 'value: NAME NUMBER'; an error line, a garbled or missing value fails."""
    values = {}
    for raw in output:
        line = raw.strip()
        if re.search(r"\berror\b", line, re.IGNORECASE) or re.search(r"\bfailed\b", line):
            raise BenchError(f"ngspice: {line}")
        match = VALUE_LINE.match(line)
        if not match:
            if line.startswith("value:"):
                raise BenchError(f"ngspice: garbled {line!r}")
            continue
        name, text = match.groups()
        if name not in names:
            raise BenchError(f"ngspice: unexpected value {name}")
        if name in values:
            raise BenchError(f"ngspice: {name} given twice")
        try:
            number = float(text)
        except ValueError:
            raise BenchError(f"ngspice: {name} is no number: {text!r}")
        if not math.isfinite(number):
            raise BenchError(f"ngspice: {name} is {text}")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice output lacks {' '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
def probe(site):
    return f"x1.{site.lower()}"


def source(site):
    return f"vs{site.lower()}"


def write_deck(header, netlist, sites):
    senses = " ".join(f"s{site.lower()}=0" for site in sites)
    sources = []
    for site in sites:
        key = site.lower()
        sources += [f"I{key} 0 h{key} exp(0 {{s{key}*amp}} {{thit}} {TAU_RISE:.6g} {{thit}} {TAU_FALL:.6g})",
                    f"V{source(site)[1:]} h{key} {probe(site)} 0"]
    fields = {
        "HEADER":   str(header),
        "NETLIST":  str(netlist),
        "CELL":     CELL,
        "EDGE":     f"{EDGE:.6g}",
        "TAU_RISE": f"{TAU_RISE:.6g}",
        "TAU_FALL": f"{TAU_FALL:.6g}",
        "SENSES":   f".param {senses}" if senses else "",
        "SOURCES":  "\n".join(sources),
    }
    return fill_deck(DECK, fields, BenchError)


@dataclass
class Run:
    """One hit: stimulus, struck sites with their senses, and the result."""
    bench: str
    site: str
    bit: int
    phase: str
    charge: float
    senses: dict
    hit: float
    check: float
    expected: int
    params: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)

    @property
    def struck(self):
        return tuple(self.senses)


def stimulus(phase, bit, hit=HIT_START):
    """Parameters and check time of a closed or open run for a stored bit."""
    if phase == "closed":
        return {"d1a": bit, "d1b": bit, "d1c": 1 - bit, "t1": DATA_START, "t2": DATA_OPPOSITE,
                "g": 1, "tclose": CLOSE_WRITE, "thit": hit}, CHECK
    if phase == "open":
        return {"d1a": bit, "d1b": bit, "d1c": 1 - bit, "t1": DATA_START, "t2": DATA_OPEN,
                "g": 1, "tclose": CLOSE_OPEN, "thit": hit}, CHECK
    raise BenchError(f"unknown phase {phase}")


def state_measures(when, at):
    return [Measure(f"{node.lower()}_{when}", "at", probe(node) if node in NODES else node.lower(), at)
            for node in NODES + OUTPUTS]


def hit_measures(sites, hit, check):
    measures = []
    for site in sites:
        key = "hit_" + site.lower()
        measures += [Measure(f"{key}_before", "at", probe(site), hit - BEFORE),
                     Measure(f"{key}_max", "max", probe(site), hit, check),
                     Measure(f"{key}_min", "min", probe(site), hit, check),
                     Measure(f"{key}_charge", "charge", source(site), 0.0, check)]
    return measures


def simulate(session, run, sites):
    """Fill in run.values; every site of the deck gets its sense, zero where not struck."""
    params, check = stimulus(run.phase, run.expected, run.hit)
    params["q"] = run.charge
    for site in sites:
        params[f"s{site.lower()}"] = run.senses.get(site, 0)
    run.params = params
    measures = hit_measures(run.struck, run.hit, check) + state_measures("end", check)
    measures += state_measures("before", run.hit - BEFORE)
    run.values = session.run(params, check + 0.1e-9, measures)
    return run


def reference(session, phase, bit, sites, probes, times):
    """Voltages of the probed sites at the given times, with every pulse of the deck off."""
    params, check = stimulus(phase, bit)
    params["q"] = 0.0
    params.update({f"s{site.lower()}": 0 for site in sites})
    measures = [Measure(f"{site.lower()}_at{index}", "at", probe(site), at)
                for index, at in enumerate(times) for site in probes]
    measures += state_measures("end", check)
    values = session.run(params, check + 0.1e-9, measures)
    return {(site, index): values[f"{site.lower()}_at{index}"] for index in range(len(times)) for site in probes}, values


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------
def rail(voltage, vdd):
    """0 or 1 within RAIL_FRACTION of a rail, None in between."""
    band = RAIL_FRACTION * vdd
    if voltage <= band:
        return 0
    if voltage >= vdd - band:
        return 1
    return None


def sense(voltage, vdd):
    """+1 lifts a node that sits in the lower half, -1 pulls down one in the upper half."""
    return 1 if voltage < vdd / 2 else -1


def held(values, when, bit, vdd):
    """Nodes that are off their rail or at the wrong one, for a stored bit."""
    expected = state_nodes(bit)
    wrong = []
    for node in NODES + OUTPUTS:
        level = rail(values[f"{node.lower()}_{when}"], vdd)
        if level != expected[node]:
            wrong.append(node if level is not None else f"{node}?")
    return wrong


def swing(values, site):
    key = "hit_" + site.lower()
    before = values[f"{key}_before"]
    return max(values[f"{key}_max"] - before, before - values[f"{key}_min"])


def charge_error(values, site, charge):
    return abs(abs(values[f"hit_{site.lower()}_charge"]) - charge) / charge


@dataclass
class Verdict:
    flip: bool
    sound: bool
    notes: list


def judge(run, vdd):
    """Flip and soundness of one run. A flip is any node or output off its value at the end,
    undecided levels included; a site is unsound when it starts off a rail or swings too little."""
    notes = []
    sound = True
    for site in run.struck:
        before = run.values[f"hit_{site.lower()}_before"]
        if rail(before, vdd) is None:
            sound = False
            notes.append(f"{site} starts at {before:.3f} V, off a rail")
        if sense(before, vdd) != run.senses[site]:
            sound = False
            notes.append(f"{site} is not on the side it held with no pulse")
        if run.charge >= CHARGE and swing(run.values, site) < MIN_SWING:
            sound = False
            notes.append(f"{site} moves {swing(run.values, site):.3f} V, under {MIN_SWING} V")
        error = charge_error(run.values, site, run.charge)
        if error > CHARGE_TOLERANCE:
            raise BenchError(f"{run.bench} {site}: the pulse carried "
                             f"{abs(run.values['hit_' + site.lower() + '_charge']) * 1e15:.3f} fC, not "
                             f"{run.charge * 1e15:.3f} fC")
    if "a_before" in run.values:
        wrong = held(run.values, "before", run.bit, vdd)
        if wrong:
            notes.append(f"does not hold {run.bit} before the pulse ({' '.join(wrong)})")
            return Verdict(True, sound, notes)
    wrong = held(run.values, "end", run.expected, vdd)
    if wrong:
        notes.append(f"ends off {run.expected} ({' '.join(wrong)})")
    return Verdict(bool(wrong), sound, notes)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
@dataclass
class Context:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    pdk_root: Path
    sites: tuple
    missing: tuple
    transients: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)

    def session(self, name):
        return Session(self.folder / name, write_deck(self.header, self.netlist, self.sites), self.pdk_root)

    def count(self, session):
        with self.lock:
            self.transients += session.transients


def in_parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def hold_senses(context, session, phase, bit, probes):
    """Sense of each site from its voltage just before the pulse time, with no pulse."""
    values, _ = reference(session, phase, bit, context.sites, probes, [HIT_START - BEFORE])
    return {site: sense(values[(site, 0)], context.vdd) for site in probes}


def latch_job(context, phase, bit):
    session = context.session(f"latch_{phase}_{bit}")
    try:
        senses = hold_senses(context, session, phase, bit, context.sites)
        runs = []
        for site in context.sites:
            run = Run("seu_latch", site, bit, phase, CHARGE, {site: senses[site]}, HIT_START, CHECK, bit)
            runs.append(simulate(session, run, context.sites))
        return runs
    finally:
        session.close()
        context.count(session)


def bench_latch(context):
    jobs = [lambda phase=phase, bit=bit: latch_job(context, phase, bit)
            for phase in ("closed", "open") for bit in BITS]
    runs = [run for group in in_parallel(jobs) for run in group]
    flips = 0
    unsound = len(context.missing)
    worst_charge = 0.0
    print(f"    {'site':5} {'stored':6} {'phase':6} {'before':>7} {'swing':>6} {'flip':4}  notes")
    for site in context.missing:
        print(f"hit {site:5} {'-':6} {'-':6} {'-':>7} {'-':>6} {'-':4}  missing from the netlist, not hit")
    for run in runs:
        verdict = judge(run, context.vdd)
        flips += verdict.flip
        unsound += not verdict.sound
        worst_charge = max(worst_charge, charge_error(run.values, run.site, run.charge))
        print(f"hit {run.site:5} {run.bit:<6} {run.phase:6} {run.values['hit_' + run.site.lower() + '_before']:7.3f} "
              f"{swing(run.values, run.site):6.3f} {'yes' if verdict.flip else 'no':4}  {'; '.join(verdict.notes)}")
    return {"single_hit_flips": flips, "bad_sites": unsound, "charge_error_pct": worst_charge * 100}


BENCHES = {"latch": bench_latch}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def bench_arguments(description):
    """Command line that every hit bench shares."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--pdk-root", default=None)
    return parser


def kit_and_inputs(args, *paths):
    """The kit root with its OSDI models, after checking the supply and every input file."""
    pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    for osdi in OSDI:
        if not (Path(pdk_root) / osdi).is_file():
            raise BenchError(f"missing {Path(pdk_root) / osdi}")
    if not 0.5 < args.vdd < 2.0:
        raise BenchError(f"VDD {args.vdd} V is not a core supply")
    for path in (args.netlist, args.header) + paths:
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    return Path(pdk_root)


def print_figures(figures, transients, started):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"transient runs {transients}, {time.monotonic() - started:.1f} s")


def main(argv):
    parser = bench_arguments("DICE latch hit benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv[1:])
    started = time.monotonic()
    try:
        pdk_root = kit_and_inputs(args)
        nets = subckt_nets(Path(args.netlist).read_text())
        sites = tuple(site for site in SITES if site.lower() in nets)
        missing = tuple(site for site in SITES if site.lower() not in nets)
        context = Context(Path(args.header).resolve(), Path(args.netlist).resolve(), Path(args.dir).resolve(),
                          args.vdd, pdk_root, sites, missing)
        figures = BENCHES[args.bench](context)
    except (BenchError, OSError) as error:
        print(f"hits.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures, context.transients, started)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
