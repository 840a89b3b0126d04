#!/usr/bin/env python3
# ============================================================================
# hits.py  single-hit bench of the storage cells, ngspice sessions
# ============================================================================
"""usage: hits.py [--cell CELL] --netlist FILE --header FILE --dir DIR --vdd V"""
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

from alter import AlterError, AlteredDeck
from deck_tools import fill_deck

REPO_DIR = Path(__file__).resolve().parents[1]
DECK     = REPO_DIR / "seu" / "decks" / "hit_cell.sp"
BITS     = (0, 1)

# Pulse
CHARGE           = 1e-12
TAU_RISE         = 10e-12
TAU_FALL         = 200e-12
CHARGE_TOLERANCE = 0.01

# Stimulus and decisions
EDGE          = 20e-12
HIT_START     = 1.5e-9
CHECK         = 4.5e-9
BEFORE        = 10e-12
RAIL_FRACTION = 0.10
MIN_SWING     = 0.3

# Simulator. One copy a deck struck site after site is the fastest here: a
# transient of ten latch copies took 19 s, against 1.2 s for one copy.
COPIES        = 1
WORKERS       = 2
NGSPICE       = "ngspice"
COMMAND_LIMIT = 600
OSDI          = ("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                 "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi")
VALUE_LINE    = re.compile(r"^value:\s+(\S+)\s+(\S+)\s*$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Waves are (time, level) steps from time 0, each ramp EDGE long from its
# time. A data level of 1 is the stored bit and 0 its opposite; clock levels
# are absolute.
@dataclass(frozen=True)
class HitPhase:
    name: str
    data: tuple
    clocks: tuple
    follows: tuple = ()      # latches open to the data pins at the hit and the check
    hit: float = HIT_START
    check: float = CHECK

    def data_level(self, at):
        level = self.data[0][1]
        for start, next_level in self.data[1:]:
            if at >= start + EDGE:
                level = next_level
        return level


@dataclass(frozen=True)
class HitCell:
    name: str
    ports: tuple
    data: tuple
    clocks: tuple
    nodes: dict              # memory node: (latch, 1 if it holds the stored bit, 0 if its complement)
    buffers: tuple
    outputs: tuple
    phases: tuple

    @property
    def sites(self):
        return tuple(self.nodes) + self.buffers

    def expected(self, phase, bit, at):
        """Level of every node and output for a stored bit. A latch that follows the data
        pins carries their value, which is no flip."""
        levels = {}
        for node, (latch, polarity) in self.nodes.items():
            value = bit if latch not in phase.follows or phase.data_level(at) else 1 - bit
            levels[node] = value if polarity else 1 - value
        levels.update({pin: bit for pin in self.outputs})
        return levels


# The latch holds while G is low. The register's master is open while CK is
# low and its slave while CK is high. Both of its phases write the bit on a
# rising edge and turn the data while the holding latch is closed. The hit
# waits 1.3 ns after CK falls, because the open master takes about 0.55 ns
# at typ_1p20V_25C to follow the data and longer at slow_1p08V_125C.
LATCH = HitCell(
    name="jt_dicelatch_1",
    ports=("D0", "D1", "G0", "G1", "Q0", "Q1", "VDD", "VSS"),
    data=("D0", "D1"),
    clocks=("G0", "G1"),
    nodes={"A": ("latch", 1), "B": ("latch", 0), "C": ("latch", 1), "D": ("latch", 0)},
    buffers=("DB0", "DB1", "GB0", "GBB0", "GB1", "GBB1"),
    outputs=("Q0", "Q1"),
    phases=(HitPhase("closed", data=((0, 1), (0.9e-9, 0)), clocks=((0, 1), (0.6e-9, 0))),
            HitPhase("open",   data=((0, 1), (3.2e-9, 0)), clocks=((0, 1), (2.9e-9, 0)))))

REGISTER = HitCell(
    name="jt_dicedff_1",
    ports=("D0", "D1", "CK0", "CK1", "Q0", "Q1", "VDD", "VSS"),
    data=("D0", "D1"),
    clocks=("CK0", "CK1"),
    nodes={"MA": ("master", 1), "MB": ("master", 0), "MC": ("master", 1), "MD": ("master", 0),
           "SA": ("slave", 1),  "SB": ("slave", 0),  "SC": ("slave", 1),  "SD": ("slave", 0)},
    buffers=("DB0", "DB1", "CKB0", "CKBB0", "CKB1", "CKBB1"),
    outputs=("Q0", "Q1"),
    phases=(HitPhase("ck_low",  data=((0, 1), (0.9e-9, 0)), clocks=((0, 0), (0.3e-9, 1), (1.2e-9, 0)),
                     follows=("master",), hit=2.5e-9, check=5.5e-9),
            HitPhase("ck_high", data=((0, 1), (0.9e-9, 0)), clocks=((0, 0), (0.3e-9, 1)),
                     hit=2.5e-9, check=5.5e-9)))

CELLS = {cell.name: cell for cell in (LATCH, REGISTER)}
CELL  = LATCH.name
PORTS = LATCH.ports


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


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------
class Session:
    """One ngspice process in pipe mode, which serves a whole sweep. Where every line that
    depends on the deck's parameters can be altered in place, a run alters them and the deck is
    parsed once; otherwise a run sets them with alterparam and parses the deck again."""

    def __init__(self, folder, deck, pdk_root):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\n" + "".join(f"osdi {Path(pdk_root) / osdi}\n" for osdi in OSDI))
        (self.folder / "bench.sp").write_text(deck)
        self.altered = AlteredDeck(deck, self.folder)
        self.mode = "alter" if self.altered.alterable else "reset"
        self.started = time.monotonic()
        self.transcript = open(self.folder / "ngspice.txt", "w")
        self.process = subprocess.Popen([NGSPICE, "-p", "bench.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.marks = 0
        self.transients = 0
        self.profile = None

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
        """One transient with the parameters given; returns the named measures."""
        if self.mode == "alter":
            try:
                lines = self.altered.commands(params)
            except AlterError as error:
                raise BenchError(f"{self.folder.name}: {error}")
        else:
            lines = [f"alterparam {name}={value:.9g}" for name, value in params.items()] + ["reset"]
        lines += [f"tran 5p {stop:.6g}" if max_step is None else f"tran {max_step / 2:.6g} {stop:.6g} 0 {max_step:.6g}"]
        lines += [measure.command() for measure in measures]
        lines += [f"echo value: {measure.name} $&{measure.name}" for measure in measures]
        lines += ["destroy all"]
        output = self.command(lines)
        self.transients += 1
        return read_values(output, [measure.name for measure in measures])

    def close(self):
        """Ends ngspice, after reading its counters for the profile. They add up over the
        runs only where no run reset the circuit."""
        try:
            if self.transients and self.mode == "alter":
                self.profile = read_usage(self.command([f"rusage {USAGE_KEYS}"]))
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired, BenchError):
            self.process.kill()
        self.transcript.close()
        wall = time.monotonic() - self.started
        words = [f"profile {self.folder.name}", f"mode {self.mode}", f"runs {self.transients}", f"wall_s {wall:.1f}"]
        if self.profile:
            words += [f"{key} {value:.6g}" for key, value in self.profile.items()]
        elif self.transients and self.mode == "alter":
            words += ["unread"]
        (self.folder / "profile.txt").write_text(" ".join(words) + "\n")


USAGE_NUMBER = re.compile(r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
USAGE_KEYS   = "trantime loadtime tranpoints rejected traniter"
USAGE_FIGURE = {"Transient analysis time": "analysis_s", "Matrix load time": "load_s",
                "Transient timepoints": "points", "Rejected timepoints": "rejected",
                "Transient iterations": "iterations"}


def read_usage(output):
    """ngspice's rusage counters; a missing, doubled or garbled figure fails."""
    usage = {}
    for raw in output:
        line = raw.strip()
        name, _, text = line.partition("=")
        name = name.strip()
        if name not in USAGE_FIGURE:
            if re.search(r"\berror\b", line, re.IGNORECASE) or " = " in line:
                raise BenchError(f"rusage: garbled {line!r}")
            continue
        key = USAGE_FIGURE[name]
        if key in usage:
            raise BenchError(f"rusage: {name} given twice")
        if not USAGE_NUMBER.fullmatch(text.strip()):
            raise BenchError(f"rusage: {name} is no number: {text.strip()!r}")
        usage[key] = float(text)
        if not math.isfinite(usage[key]) or usage[key] < 0:
            raise BenchError(f"rusage: {name} is {text.strip()}")
    missing = [name for name, key in USAGE_FIGURE.items() if key not in usage]
    if missing:
        raise BenchError(f"rusage lacks {', '.join(missing)}")
    return usage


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
# Decks
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Copy:
    """One copy of the cell in a deck: its struck sites and their charge."""
    index: int
    sites: tuple
    charge: float
    node: bool = False

    @property
    def site(self):
        return self.sites[0]

    @property
    def key(self):
        return f"k{self.index}"

    @property
    def instance(self):
        return f"x{self.index}"

    def net(self, name):
        return f"{self.instance}.{name.lower()}"

    def pin(self, name):
        return f"{name.lower()}_{self.key}"

    def sense(self, position=0):
        return f"s{self.key}_{position}"

    def source(self, position=0):
        return f"vs{self.key}_{position}"


def copy_params(copies):
    """A charge for each copy and a sense for each of its sites, for alterparam."""
    return [f".param q{copy.key}={copy.charge:.6g} " + " ".join(f"{copy.sense(j)}=0" for j in range(len(copy.sites)))
            for copy in copies]


def copy_lines(cell, copies):
    """Every copy on the shared data and clock pins with its own outputs, and one pulse
    source on each of its sites."""
    factor = 1 / (TAU_FALL - TAU_RISE)
    lines = []
    for copy in copies:
        ports = [pin if pin in cell.data or pin in cell.clocks else
                 ("VDD" if pin == "VDD" else "0" if pin == "VSS" else copy.pin(pin)) for pin in cell.ports]
        lines += [f"* {copy.key}: {' '.join(copy.sites)}",
                  f"X{copy.index} {' '.join(ports)} {cell.name}"]
        for j, site in enumerate(copy.sites):
            lines += [f"I{copy.key}_{j} 0 h{copy.key}_{j} exp(0 {{{copy.sense(j)}*q{copy.key}*{factor:.9g}}} {{thit}} "
                      f"{TAU_RISE:.6g} {{thit}} {TAU_FALL:.6g})",
                      f"V{copy.source(j)[1:]} h{copy.key}_{j} {copy.net(site)} 0"]
    return lines


def wave(steps, level):
    """pwl of (time, level) steps, each ramping over EDGE from its time."""
    points = [f"0 {level(steps[0][1])}"]
    for (at, new), (_, old) in zip(steps[1:], steps):
        points += [f"{at:.6g} {level(old)}", f"{at + EDGE:.6g} {level(new)}"]
    return "pwl(" + " ".join(points) + ")"


def write_deck(header, netlist, cell, phase, bit, copies):
    def data(level):
        return "{vdd}" if (bit if level else 1 - bit) else "0"

    def clock(level):
        return "{vdd}" if level else "0"

    sources = [f"V{pin} {pin} 0 {wave(phase.data, data)}" for pin in cell.data]
    sources += [f"V{pin} {pin} 0 {wave(phase.clocks, clock)}" for pin in cell.clocks]
    fields = {
        "HEADER":  str(header),
        "NETLIST": str(netlist),
        "CELL":    cell.name,
        "PHASE":   f"{phase.name}, stored {bit}",
        "HIT":     f"{phase.hit:.6g}",
        "SENSES":  "\n".join(copy_params(copies)),
        "SOURCES": "\n".join(sources),
        "COPIES":  "\n".join(copy_lines(cell, copies)),
    }
    return fill_deck(DECK, fields, BenchError)


def state_measures(cell, copy, when, at):
    measures = [Measure(f"{node.lower()}_{copy.key}_{when}", "at", copy.net(node), at) for node in cell.nodes]
    return measures + [Measure(f"{pin.lower()}_{copy.key}_{when}", "at", copy.pin(pin), at)
                       for pin in cell.outputs]


def hit_measures(copy, hit, stop, position=0):
    net = copy.net(copy.sites[position])
    return [Measure(f"hit_{copy.key}_before", "at", net, hit - BEFORE),
            Measure(f"hit_{copy.key}_max", "max", net, hit, stop),
            Measure(f"hit_{copy.key}_min", "min", net, hit, stop),
            Measure(f"hit_{copy.key}_charge", "charge", copy.source(position), 0.0, stop)]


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


@dataclass
class Hit:
    """One struck site of a copy: the phase, stored bit and sense of its pulse, and the run's values."""
    copy: Copy
    position: int
    phase: HitPhase
    bit: int
    sense: int
    values: dict

    @property
    def site(self):
        return self.copy.sites[self.position]

    @property
    def before(self):
        return self.values[f"hit_{self.copy.key}_before"]

    @property
    def swing(self):
        key = f"hit_{self.copy.key}"
        return max(self.values[f"{key}_max"] - self.before, self.before - self.values[f"{key}_min"])

    @property
    def charge_error(self):
        return abs(abs(self.values[f"hit_{self.copy.key}_charge"]) - self.copy.charge) / self.copy.charge


def off_levels(hit, when, levels, vdd):
    """Nodes and outputs off their rail or at the wrong one."""
    wrong = []
    for name, level in levels.items():
        found = rail(hit.values[f"{name.lower()}_{hit.copy.key}_{when}"], vdd)
        if found != level:
            wrong.append(name if found is not None else f"{name}?")
    return wrong


@dataclass
class Verdict:
    flip: bool
    sound: bool
    notes: list


def judge(cell, hit, vdd):
    """Flip and soundness of one hit. A flip is any node or output off its level before the
    pulse or at the check, undecided levels included; a site is unsound when it starts off a
    rail, on the side its pulse pushes toward, or swings too little."""
    notes = []
    sound = True
    site, phase = hit.site, hit.phase
    if rail(hit.before, vdd) is None:
        sound = False
        notes.append(f"{site} starts at {hit.before:.3f} V, off a rail")
    if sense(hit.before, vdd) != hit.sense:
        sound = False
        notes.append(f"{site} is not on the side it held with no pulse")
    if hit.copy.charge >= CHARGE and hit.swing < MIN_SWING:
        sound = False
        notes.append(f"{site} moves {hit.swing:.3f} V, under {MIN_SWING} V")
    if hit.charge_error > CHARGE_TOLERANCE:
        raise BenchError(f"{cell.name} {site}: the pulse carried "
                         f"{abs(hit.values[f'hit_{hit.copy.key}_charge']) * 1e15:.3f} fC, not "
                         f"{hit.copy.charge * 1e15:.3f} fC")
    wrong = off_levels(hit, "before", cell.expected(phase, hit.bit, phase.hit - BEFORE), vdd)
    if wrong:
        notes.append(f"does not hold {hit.bit} before the pulse ({' '.join(wrong)})")
        return Verdict(True, sound, notes)
    wrong = off_levels(hit, "end", cell.expected(phase, hit.bit, phase.check), vdd)
    if wrong:
        notes.append(f"ends off {hit.bit} ({' '.join(wrong)})")
    return Verdict(bool(wrong), sound, notes)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
@dataclass
class Context:
    cell: HitCell
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    pdk_root: Path
    sites: tuple
    missing: tuple
    transients: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)

    def count(self, session):
        with self.lock:
            self.transients += session.transients


def in_parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def phase_job(context, phase, bit):
    """One deck of copies with a pulse source on every site. A run with no pulse gives each
    site's sense, then each run strikes every copy on a site of its own."""
    cell, sites = context.cell, context.sites
    copies = [Copy(index + 1, sites, CHARGE) for index in range(min(COPIES, len(sites)))]
    deck = write_deck(context.header, context.netlist, cell, phase, bit, copies)
    session = Session(context.folder / f"{phase.name}_{bit}", deck, context.pdk_root)
    stop = phase.check + 0.1e-9
    quiet = {copy.sense(position): 0 for copy in copies for position in range(len(sites))}
    try:
        probes = [Measure(f"ref_{site.lower()}", "at", copies[0].net(site), phase.hit - BEFORE) for site in sites]
        reference = session.run(quiet, stop, probes)
        senses = [sense(reference[f"ref_{site.lower()}"], context.vdd) for site in sites]
        results = []
        for start in range(0, len(sites), len(copies)):
            struck = list(zip(copies, range(start, min(start + len(copies), len(sites)))))
            params = dict(quiet)
            measures = []
            for copy, position in struck:
                params[copy.sense(position)] = senses[position]
                measures += hit_measures(copy, phase.hit, phase.check, position)
                measures += state_measures(cell, copy, "before", phase.hit - BEFORE)
                measures += state_measures(cell, copy, "end", phase.check)
            values = session.run(params, stop, measures)
            results += [Hit(copy, position, phase, bit, senses[position], values) for copy, position in struck]
        return results
    finally:
        session.close()
        context.count(session)


def figures(cell, results, missing, vdd):
    """Print every hit and return the bench figures. A missing site counts as a bad site."""
    flips = 0
    unsound = len(missing)
    worst_charge = 0.0
    print(f"    {'site':5} {'stored':6} {'phase':7} {'before':>7} {'swing':>6} {'flip':4}  notes")
    for site in missing:
        print(f"hit {site:5} {'-':6} {'-':7} {'-':>7} {'-':>6} {'-':4}  missing from the netlist, not hit")
    for hit in results:
        verdict = judge(cell, hit, vdd)
        flips += verdict.flip
        unsound += not verdict.sound
        worst_charge = max(worst_charge, hit.charge_error)
        print(f"hit {hit.site:5} {hit.bit:<6} {hit.phase.name:7} {hit.before:7.3f} {hit.swing:6.3f} "
              f"{'yes' if verdict.flip else 'no':4}  {'; '.join(verdict.notes)}")
    return {"single_hit_flips": flips, "bad_sites": unsound, "charge_error_pct": worst_charge * 100}


def bench(context):
    jobs = [lambda phase=phase, bit=bit: phase_job(context, phase, bit)
            for phase in context.cell.phases for bit in BITS]
    results = [hit for group in in_parallel(jobs) for hit in group]
    return figures(context.cell, results, context.missing, context.vdd)


def split_sites(cell, nets):
    """Sites of the cell that are nets of the netlist, and those that are not."""
    present = tuple(site for site in cell.sites if site.lower() in nets)
    missing = tuple(site for site in cell.sites if site.lower() not in nets)
    if not present:
        raise BenchError(f"no hit site of {cell.name} is in the netlist")
    return present, missing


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
    parser = bench_arguments("single hits on a storage cell")
    parser.add_argument("--cell", default=LATCH.name)
    args = parser.parse_args(argv[1:])
    started = time.monotonic()
    try:
        if args.cell not in CELLS:
            raise BenchError(f"no hit sites for cell {args.cell}")
        cell = CELLS[args.cell]
        pdk_root = kit_and_inputs(args)
        nets = subckt_nets(Path(args.netlist).read_text(), cell.name, cell.ports)
        sites, missing = split_sites(cell, nets)
        context = Context(cell, Path(args.header).resolve(), Path(args.netlist).resolve(),
                          Path(args.dir).resolve(), args.vdd, pdk_root, sites, missing)
        values = bench(context)
    except (BenchError, OSError) as error:
        print(f"hits.py: {error}", file=sys.stderr)
        return 1
    print_figures(values, context.transients, started)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
