#!/usr/bin/env python3
# ============================================================================
# edges.py  hits across the closing clock edge, timed from the data change
# ============================================================================
"""usage: edges.py --netlist FILE --header FILE --dir DIR --vdd V --liberty LIB [--cell CELL]

Every run writes a new bit: the data pins change from the old bit to the new
one, and the clocks close a lead later. A hit falls from 100 ps before the data
change to 300 ps after it. Leads run from the Liberty setup time to 0.4 ns in
50 ps steps (hits every 50 ps), and 0.6 and 1.0 ns (hits every 100 ps).

Memory nodes are hit with 1 pC and 100 fC, pushed toward their old value
whatever their voltage. Buffer outputs are hit with 1 pC, pushed away from the
rail they sit nearest with no pulse. A node hit after which the new bit is not
held is an error; a buffer hit may leave the old bit, but a cell that ends at
neither bit is an error too. Any hit whose outputs differ, or sit between the
rails, at the edge plus the Liberty clock-to-Q plus 200 ps is a split. Each
deck holds one copy of the cell a struck site, so one transient serves every
site of a grid point.
"""
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "char"))

import hits                                     # noqa: E402
import specify                                  # noqa: E402
from deck_tools import fill_deck                # noqa: E402
from hits import BenchError, Copy, Measure      # noqa: E402
from hits import hit_measures, state_measures   # noqa: E402

REPO_DIR = Path(__file__).resolve().parents[1]
DECK     = REPO_DIR / "seu" / "decks" / "hit_copies.sp"


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Latch:
    """Memory nodes that hold a bit together. A latch that returns holds once the clocks are
    back at the level they had before the edge, as a register's slave does. Times are
    (parameter, seconds) pairs that replace the pair bench's hold times."""
    name: str
    nodes: tuple
    returns: bool = False
    times: tuple = ()


@dataclass(frozen=True)
class EdgeCell:
    """A storage cell as the edge grid sees it."""
    name: str
    ports: tuple
    data: tuple              # data pins, driven alike
    clocks: tuple            # clock pins, driven alike
    open_level: int          # clock level while the cell takes its data
    nodes: dict              # memory node: 1 if it holds the stored bit, 0 if its complement
    buffers: tuple           # input and clock buffer outputs
    outputs: tuple           # outputs, each equal to the stored bit
    members: dict            # memory node: nets joined to it through a series device
    latches: tuple = ()      # every node in one latch when empty
    primed: bool = False     # a first clock pulse writes the old bit, as a register's slave needs

    @property
    def latch_list(self):
        return self.latches or (Latch("latch", tuple(self.nodes)),)

    @property
    def closing(self):
        """Liberty timing type of the setup check on the closing edge."""
        return "setup_falling" if self.open_level == 1 else "setup_rising"

    def node_value(self, node, bit):
        return bit if self.nodes[node] else 1 - bit


CELLS = {
    "jt_dicelatch_1": EdgeCell(
        name="jt_dicelatch_1",
        ports=("D0", "D1", "G0", "G1", "Q0", "Q1", "VDD", "VSS"),
        data=("D0", "D1"),
        clocks=("G0", "G1"),
        open_level=1,
        nodes={"A": 1, "B": 0, "C": 1, "D": 0},
        buffers=("DB0", "DB1", "GB0", "GBB0", "GB1", "GBB1"),
        outputs=("Q0", "Q1"),
        members={"A": ("HP0", "HN0", "WP0", "WN0"),
                 "B": ("PB1", "PB2", "PB3", "NB1", "NB2", "NB3"),
                 "C": ("HP1", "HN1", "WP1", "WN1"),
                 "D": ("PD1", "PD2", "PD3", "ND1", "ND2", "ND3")}),
    "jt_dicedff_1": EdgeCell(
        name="jt_dicedff_1",
        ports=("D0", "D1", "CK0", "CK1", "Q0", "Q1", "VDD", "VSS"),
        data=("D0", "D1"),
        clocks=("CK0", "CK1"),
        open_level=0,
        nodes={"MA": 1, "MB": 0, "MC": 1, "MD": 0, "SA": 1, "SB": 0, "SC": 1, "SD": 0},
        buffers=("DB0", "DB1", "CKB0", "CKBB0", "CKB1", "CKBB1"),
        outputs=("Q0", "Q1"),
        # Only the stack midpoints next to the node are sites. On the latch no
        # case with a midpoint two or more devices from its node flipped at
        # 1 pC, and the register's 24 sites a latch would take 238 cases a
        # latch and bit, against 110 with these 16.
        members={"MA": ("MHP0", "MHN0", "MWP0", "MWN0"),
                 "MB": ("MPB3", "MNB3"),
                 "MC": ("MHP1", "MHN1", "MWP1", "MWN1"),
                 "MD": ("MPD3", "MND3"),
                 "SA": ("SHP0", "SHN0", "SWP0", "SWN0"),
                 "SB": ("SPB3", "SNB3"),
                 "SC": ("SHP1", "SHN1", "SWP1", "SWN1"),
                 "SD": ("SPD3", "SND3")},
        # Held bits are hit once the register has settled. The data turn 0.3 ns
        # after the edge, when the clock chains have closed the master, and
        # the hit waits until the slave has followed or has closed again.
        latches=(Latch("master", ("MA", "MB", "MC", "MD"),
                       times=(("tchange", 0.5e-9), ("thit", 1.1e-9))),
                 Latch("slave", ("SA", "SB", "SC", "SD"), returns=True,
                       times=(("tchange", 0.5e-9), ("tback", 1.1e-9), ("thit", 1.6e-9)))),
        primed=True),
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
NODE_CHARGES   = (1e-12, 100e-15)
BUFFER_CHARGE  = 1e-12
FINE_LEAD_MAX  = 0.4e-9
LEAD_STEP      = 50e-12
COARSE_LEADS   = (0.6e-9, 1.0e-9)
FINE_OFFSETS   = tuple(step * 50e-12 for step in range(-2, 7))      # -100 .. 300 ps
COARSE_OFFSETS = tuple(step * 100e-12 for step in range(-1, 4))     # -100 .. 300 ps
SPLIT_MARGIN   = 200e-12
AFTER_EDGE     = 2e-9
STOP_MARGIN    = 20e-12          # the transient runs this far past the last reading
DATA_START     = 0.12e-9         # start of the data ramp
PRIME          = (0.1e-9, 0.9e-9)    # first clock pulse of a primed cell, middle of each ramp
PRIMED_START   = 1.2e-9          # start of its data ramp
RAMP           = hits.EDGE       # 20 ps ramps; times are taken at their middle
BEFORE         = hits.BEFORE
TIME_STEP      = 10e-12
EPSILON        = 1e-15


def copies_of(cell, sites):
    """Copies in a fixed order: each node at each charge, then each buffer."""
    copies = []
    for site in sites:
        charges = NODE_CHARGES if site in cell.nodes else (BUFFER_CHARGE,)
        for charge in charges:
            copies.append(Copy(len(copies) + 1, (site,), charge, site in cell.nodes))
    return copies


def leads(setup):
    """Fine leads from the setup time to 0.4 ns, then the coarse ones past the setup time."""
    if not setup > 0:
        raise BenchError(f"setup time {setup * 1e12:.1f} ps is not positive; the grid starts at the "
                         "Liberty setup time")
    fine = []
    lead = setup
    while lead < FINE_LEAD_MAX - EPSILON:
        fine.append(lead)
        lead += LEAD_STEP
    fine.append(max(setup, FINE_LEAD_MAX))
    coarse = [lead for lead in COARSE_LEADS if lead > fine[-1] + EPSILON]
    return [(lead, FINE_OFFSETS) for lead in fine] + [(lead, COARSE_OFFSETS) for lead in coarse]


@dataclass(frozen=True)
class Timing:
    change: float       # middle of the data ramp
    edge: float         # middle of the clock ramp
    split: float        # when the outputs are read
    stop: float

    def hit(self, offset):
        return self.change + offset


def timing(lead, clock_to_q, start=DATA_START):
    change = start + RAMP / 2
    edge = change + lead
    return Timing(change, edge, edge + clock_to_q + SPLIT_MARGIN, edge + AFTER_EDGE)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def first_entry(tables, kinds, where):
    values = []
    for kind in kinds:
        if kind not in tables:
            raise BenchError(f"{where} has no {kind} table")
        values.append(specify.entry(tables[kind], (0, 0)))
    return max(values)


def liberty_timing(text, cell):
    """(setup, clock-to-Q) in seconds at the first slew and load of the tables: the largest
    setup of any data pin to any clock pin on the closing edge, and the largest delay of an
    arc from a clock pin."""
    try:
        library = specify.parse(text)
    except specify.LibertyError as error:
        raise BenchError(f"Liberty: {error}")
    groups = [group for group in library.all("cell") if group.args and group.args[0] == cell.name]
    if len(groups) != 1:
        raise BenchError(f"Liberty has {len(groups)} cell groups named {cell.name}")
    setups, delays = [], []
    try:
        for pin in groups[0].all("pin"):
            name = pin.args[0]
            for arc in pin.all("timing"):
                related = arc.attributes.get("related_pin")
                kind = arc.attributes.get("timing_type", "combinational")
                tables = {group.kind: specify.values_of(group) for group in arc.groups}
                where = f"{cell.name}/{name} from {related} ({kind})"
                if kind == cell.closing and name in cell.data and related in cell.clocks:
                    setups.append(first_entry(tables, ("rise_constraint", "fall_constraint"), where))
                elif kind in ("rising_edge", "falling_edge") and related in cell.clocks \
                        and name in cell.outputs:
                    delays.append(first_entry(tables, ("cell_rise", "cell_fall"), where))
    except (specify.LibertyError, ValueError) as error:
        raise BenchError(f"Liberty: {error}")
    if len(setups) != len(cell.data) * len(cell.clocks):
        raise BenchError(f"Liberty has {len(setups)} {cell.closing} arcs of {cell.name}, expected "
                         f"{len(cell.data) * len(cell.clocks)}")
    if len(delays) != len(cell.outputs) * len(cell.clocks):
        raise BenchError(f"Liberty has {len(delays)} clock-to-output arcs of {cell.name}, expected "
                         f"{len(cell.outputs) * len(cell.clocks)}")
    return max(setups) * 1e-9, max(delays) * 1e-9


# ----------------------------------------------------------------------------
# Deck and runs
# ----------------------------------------------------------------------------
def write_deck(header, netlist, cell, copies, back=False, prime=False):
    """Every copy on the same inputs, with one pulse source on each of its sites. A copy's
    charge and each site's sense are parameters, so alterparam can change them. With back,
    the clocks return to their first level at tback; with prime, a first clock pulse
    (PRIME) comes before the edge."""
    data = [f"V{pin} {pin} 0 pwl(0 {{(1-bit)*vdd}} {{tchange-{RAMP / 2:.6g}}} {{(1-bit)*vdd}} "
            f"{{tchange+{RAMP / 2:.6g}}} {{bit*vdd}})" for pin in cell.data]
    before, after = ("vdd", "0") if cell.open_level else ("0", "vdd")
    ramp = f"{RAMP / 2:.6g}"
    tail = f" {{tback-{ramp}}} {after} {{tback+{ramp}}} {before}" if back else ""
    head = "".join(f" {at - RAMP / 2:.6g} {old} {at + RAMP / 2:.6g} {new}"
                   for at, old, new in zip(PRIME, (before, after), (after, before))) if prime else ""
    clocks = [f"V{pin} {pin} 0 pwl(0 {before}{head} {{tedge-{ramp}}} {before} "
              f"{{tedge+{ramp}}} {after}{tail})" for pin in cell.clocks]
    params = ([".param tback=1n"] if back else []) + hits.copy_params(copies)
    fields = {"HEADER": str(header), "NETLIST": str(netlist), "CELL": cell.name,
              "SENSES": "\n".join(params), "DATA": "\n".join(data),
              "CLOCKS": "\n".join(clocks), "COPIES": "\n".join(hits.copy_lines(cell, copies))}
    return fill_deck(DECK, fields, BenchError)


def output_measures(cell, copy, when, at):
    return [Measure(f"{pin.lower()}_{copy.key}_{when}", "at", copy.pin(pin), at) for pin in cell.outputs]


def params(bit, times, hit, senses):
    values = {"bit": bit, "tchange": times.change, "tedge": times.edge, "thit": hit}
    values.update(senses)
    return values


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------
def stored(cell, values, key, when, vdd, nodes=None):
    """The bit that every node (or every one given) and output holds at a rail, or None."""
    bits = set()
    for node in cell.nodes if nodes is None else nodes:
        level = hits.rail(values[f"{node.lower()}_{key}_{when}"], vdd)
        if level is None:
            return None
        bits.add(level if cell.nodes[node] else 1 - level)
    for pin in cell.outputs:
        level = hits.rail(values[f"{pin.lower()}_{key}_{when}"], vdd)
        if level is None:
            return None
        bits.add(level)
    return bits.pop() if len(bits) == 1 else None


def split(cell, values, key, vdd):
    """Outputs at the split time that differ or sit between the rails."""
    levels = [hits.rail(values[f"{pin.lower()}_{key}_split"], vdd) for pin in cell.outputs]
    return None in levels or len(set(levels)) > 1


@dataclass
class Verdict:
    error: bool
    split: bool
    sound: bool
    notes: list = field(default_factory=list)


def judge(cell, copy, values, bit, vdd):
    """Error, split and soundness of one struck copy that was to capture bit."""
    notes = []
    key = copy.key
    carried = abs(values[f"hit_{key}_charge"])
    if abs(carried - copy.charge) / copy.charge > hits.CHARGE_TOLERANCE:
        raise BenchError(f"{copy.site}: the pulse carried {carried * 1e15:.3f} fC, not "
                         f"{copy.charge * 1e15:.3f} fC")
    before = values[f"hit_{key}_before"]
    swing = max(values[f"hit_{key}_max"] - before, before - values[f"hit_{key}_min"])
    sound = not (copy.charge >= hits.CHARGE and swing < hits.MIN_SWING)
    if not sound:
        notes.append(f"moves {swing:.3f} V, under {hits.MIN_SWING} V")
    end = stored(cell, values, key, "end", vdd)
    if copy.node:
        error = end != bit
    else:
        error = end is None
    if end is None:
        notes.append("ends at neither bit")
    elif end != bit:
        notes.append("keeps the old bit")
    is_split = split(cell, values, key, vdd)
    if is_split:
        notes.append("outputs " + " ".join(f"{values[f'{pin.lower()}_{key}_split']:.2f}"
                                           for pin in cell.outputs) + " V")
    return Verdict(error, is_split, sound, notes)


def node_sense(cell, node, bit):
    """Toward the node's old value, the one it held before the new bit was written."""
    return 1 if cell.node_value(node, 1 - bit) else -1


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
@dataclass
class Context:
    cell: EdgeCell
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    pdk_root: Path
    copies: list
    missing: tuple
    setup: float
    clock_to_q: float
    timing_from: str = "Liberty"
    transients: int = 0

    def session(self, name):
        deck = write_deck(self.header, self.netlist, self.cell, self.copies, prime=self.cell.primed)
        return hits.Session(self.folder / name, deck, self.pdk_root)


def run(session, measures, values, stop):
    return session.run(values, stop + STOP_MARGIN, measures, max_step=TIME_STEP)


def grid_job(context, bit, lead, offsets):
    """One reference with no pulse, then one run an offset with every copy struck."""
    cell, vdd = context.cell, context.vdd
    times = timing(lead, context.clock_to_q, PRIMED_START if cell.primed else DATA_START)
    session = context.session(f"edges_{bit}_{lead * 1e12:.0f}")
    try:
        first = context.copies[0]
        buffers = sorted({copy.site for copy in context.copies if not copy.node})
        probes = {copy.site: copy for copy in context.copies if not copy.node}
        measures = [Measure(f"ref_{site.lower()}_{index}", "at", probes[site].net(site), times.hit(offset) - BEFORE)
                    for index, offset in enumerate(offsets) for site in buffers]
        measures += state_measures(cell, first, "end", times.stop)
        measures += output_measures(cell, first, "split", times.split)
        quiet = {copy.sense(): 0 for copy in context.copies}
        reference = run(session, measures, params(bit, times, times.hit(offsets[0]), quiet), times.stop)
        if stored(cell, reference, first.key, "end", vdd) != bit:
            raise BenchError(f"lead {lead * 1e12:.1f} ps: with no pulse the cell does not capture {bit}")
        if split(cell, reference, first.key, vdd):
            raise BenchError(f"lead {lead * 1e12:.1f} ps: with no pulse the outputs are apart at the split time")
        results = []
        for index, offset in enumerate(offsets):
            hit = times.hit(offset)
            senses = {copy.sense(): node_sense(cell, copy.site, bit) if copy.node else
                      hits.sense(reference[f"ref_{copy.site.lower()}_{index}"], vdd) for copy in context.copies}
            measures = []
            for copy in context.copies:
                measures += hit_measures(copy, hit, times.stop)
                measures += state_measures(cell, copy, "end", times.stop)
                measures += output_measures(cell, copy, "split", times.split)
            values = run(session, measures, params(bit, times, hit, senses), times.stop)
            for copy in context.copies:
                results.append((copy, bit, lead, offset, values, judge(cell, copy, values, bit, vdd)))
        return results, session.transients
    finally:
        session.close()


def bench(context):
    grid = leads(context.setup)
    jobs = [lambda bit=bit, lead=lead, offsets=offsets: grid_job(context, bit, lead, offsets)
            for bit in hits.BITS for lead, offsets in grid]
    outcome = hits.in_parallel(jobs)
    context.transients = sum(count for _, count in outcome)
    results = [entry for group, _ in outcome for entry in group]
    errors = splits = 0
    unsound = len(context.missing)
    print(f"setup {context.setup * 1e12:.1f} ps, clock-to-Q {context.clock_to_q * 1e12:.1f} ps ({context.timing_from})")
    print(f"     {'site':5} {'fC':>5} {'capture':7} {'lead_ps':>7} {'offset_ps':>9} {'before':>7} {'swing':>6} "
          f"{'error':5} {'split':5}  notes")
    for site in context.missing:
        print(f"edge {site:5} {'-':>5} {'-':7} {'-':>7} {'-':>9} {'-':>7} {'-':>6} {'-':5} {'-':5}  "
              "missing from the netlist, not hit")
    for copy, bit, lead, offset, values, verdict in results:
        errors += verdict.error
        splits += verdict.split
        unsound += not verdict.sound
        before = values[f"hit_{copy.key}_before"]
        swing = max(values[f"hit_{copy.key}_max"] - before, before - values[f"hit_{copy.key}_min"])
        print(f"edge {copy.site:5} {copy.charge * 1e15:5.0f} {bit:<7} {lead * 1e12:7.1f} {offset * 1e12:9.0f} "
              f"{before:7.3f} {swing:6.3f} {'yes' if verdict.error else 'no':5} "
              f"{'yes' if verdict.split else 'no':5}  {'; '.join(verdict.notes)}")
    return {"edge_hit_errors": errors, "edge_split_outputs": splits, "edge_bad_sites": unsound,
            "edge_cases": len(results), "setup_ps": context.setup * 1e12,
            "clock_to_q_ps": context.clock_to_q * 1e12}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv):
    parser = hits.bench_arguments("hits across the closing clock edge")
    parser.add_argument("--liberty")
    parser.add_argument("--setup-ps", type=float)
    parser.add_argument("--clock-to-q-ps", type=float)
    parser.add_argument("--cell", default="jt_dicelatch_1")
    args = parser.parse_args(argv[1:])
    started = time.monotonic()
    try:
        if args.cell not in CELLS:
            raise BenchError(f"no edge grid for cell {args.cell}")
        cell = CELLS[args.cell]
        fixed = (args.setup_ps, args.clock_to_q_ps)
        if (args.liberty is None and None in fixed) or (args.liberty is not None and fixed != (None, None)):
            raise BenchError("give --liberty, or --setup-ps and --clock-to-q-ps in its place")
        pdk_root = hits.kit_and_inputs(args, *([args.liberty] if args.liberty else []))
        if args.liberty:
            setup, clock_to_q = liberty_timing(Path(args.liberty).read_text(), cell)
        else:
            setup, clock_to_q = args.setup_ps * 1e-12, args.clock_to_q_ps * 1e-12
        nets = hits.subckt_nets(Path(args.netlist).read_text(), cell.name, cell.ports)
        sites = tuple(cell.nodes) + cell.buffers
        present = tuple(site for site in sites if site.lower() in nets)
        missing = tuple(site for site in sites if site.lower() not in nets)
        if not any(site in cell.nodes for site in present):
            raise BenchError(f"no memory node of {cell.name} is in the netlist")
        context = Context(cell, Path(args.header).resolve(), Path(args.netlist).resolve(),
                          Path(args.dir).resolve(), args.vdd, pdk_root, copies_of(cell, present),
                          missing, setup, clock_to_q, "Liberty" if args.liberty else "fixed")
        figures = bench(context)
    except (BenchError, OSError) as error:
        print(f"edges.py: {error}", file=sys.stderr)
        return 1
    hits.print_figures(figures, context.transients, started)
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
