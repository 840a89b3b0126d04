#!/usr/bin/env python3
# ============================================================================
# pairs.py  critical charge of single and paired hits
# ============================================================================
"""usage: pairs.py --netlist FILE --header FILE --dir DIR --vdd V [--cell CELL]

Each latch of the cell holds its bit closed with the data opposite. Every
site of a memory node (the node and each diffusion joined to it through a
series device) is hit alone, and every two sites of different nodes of one
latch together. Each site is pushed away from the rail it sits nearest with
no pulse. Every case is first run at 1 pC, and the least charge that flips
is searched only where 1 pC flips; a case that holds at 1 pC reports 1000 fC.
"""
import math
import sys
import time
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import edges
import hits
from hits import BenchError, Measure


class SearchError(BenchError):
    pass


STORE_CLOSE = 0.2e-9          # clocks close on the stored bit
DATA_FLIP   = 0.35e-9         # data turns to the other bit
HIT         = 0.5e-9
AFTER_HIT   = 2e-9
RETURN      = 1.0e-9          # clocks back, for a latch that holds then
HIT_RETURN  = 1.2e-9
COPIES      = 32              # copies of the cell a deck
TIME_STEP   = edges.TIME_STEP

# Critical charge, geometric bisection of every flipping case together
QCRIT_LOW       = 1e-15
QCRIT_HIGH      = 1e-12
QCRIT_STEPS     = 9
QCRIT_TOLERANCE = 0.02
NO_FLIP_FC      = 1000.0


@dataclass(frozen=True)
class Case:
    sites: tuple
    owners: tuple
    bit: int

    @property
    def name(self):
        return "+".join(self.sites)

    @property
    def paired(self):
        return len(self.sites) == 2


def site_owners(cell, present, nodes=None):
    """Each present site of the nodes (every node when None) with the node it belongs to,
    nodes first."""
    owners = {}
    for node in cell.nodes if nodes is None else nodes:
        for site in (node,) + cell.members.get(node, ()):
            if site in present:
                owners[site] = node
    return owners


def cases_for(owners, bit):
    """Every site alone, then every two sites of different nodes."""
    sites = list(owners)
    single = [Case((site,), (owners[site],), bit) for site in sites]
    paired = [Case((first, second), (owners[first], owners[second]), bit)
              for first, second in combinations(sites, 2) if owners[first] != owners[second]]
    return single + paired


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@dataclass
class Context:
    cell: edges.EdgeCell
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    pdk_root: Path
    present: set
    transients: int = 0

    def owners(self, latch):
        return site_owners(self.cell, self.present, latch.nodes)

    def deck(self, latch, copies):
        return edges.write_deck(self.header, self.netlist, self.cell, copies, back=latch.returns)


def stimulus(stored_bit, latch=None):
    """Deck times for a hold: written with the clocks open, then closed, then the data turns.
    A latch that returns holds once the clocks are back, and is hit after that."""
    times = {"bit": 1 - stored_bit, "tedge": STORE_CLOSE, "tchange": DATA_FLIP, "thit": HIT}
    if latch is not None:
        if latch.returns:
            times.update(tback=RETURN, thit=HIT_RETURN)
        times.update(dict(latch.times))
    return times, times["thit"] + AFTER_HIT


class Group:
    """One deck of copies, each struck on the sites of one case."""

    def __init__(self, context, latch, name, cases):
        self.context = context
        self.latch = latch
        self.cases = cases
        self.copies = [edges.Copy(index + 1, case.sites, hits.CHARGE) for index, case in enumerate(cases)]
        self.session = hits.Session(context.folder / name, context.deck(latch, self.copies), context.pdk_root)

    def run(self, stored_bit, charges, senses):
        """Flip of each copy at its own charge: the latch and the outputs off the stored bit."""
        cell, vdd = self.context.cell, self.context.vdd
        params, stop = stimulus(stored_bit, self.latch)
        measures = []
        for copy, charge in zip(self.copies, charges):
            params[f"q{copy.key}"] = charge
            for position, site in enumerate(copy.sites):
                params[copy.sense(position)] = senses[site]
                measures.append(Measure(f"charge_{copy.key}_{position}", "charge", copy.source(position), 0.0, stop))
            measures += edges.state_measures(cell, copy, "end", stop)
        values = self.session.run(params, stop + edges.STOP_MARGIN, measures, max_step=TIME_STEP)
        flips = []
        for copy, charge in zip(self.copies, charges):
            for position, site in enumerate(copy.sites):
                carried = abs(values[f"charge_{copy.key}_{position}"])
                if abs(carried - charge) / charge > hits.CHARGE_TOLERANCE:
                    raise BenchError(f"{site}: the pulse carried {carried * 1e15:.4f} fC, not {charge * 1e15:.4f} fC")
            flips.append(edges.stored(cell, values, copy.key, "end", vdd, self.latch.nodes) != stored_bit)
        return flips

    def close(self):
        self.session.close()
        return self.session.transients


def reference(context, latch, stored_bit):
    """Sense of every site from its voltage just before the hit, with no pulse."""
    cell = context.cell
    owners = context.owners(latch)
    copy = edges.Copy(1, (next(iter(owners)),), hits.CHARGE)
    session = hits.Session(context.folder / f"reference_{latch.name}_{stored_bit}", context.deck(latch, [copy]),
                           context.pdk_root)
    try:
        params, stop = stimulus(stored_bit, latch)
        params[copy.sense()] = 0
        measures = [Measure(f"before_{site.lower()}", "at", copy.net(site), params["thit"] - hits.BEFORE)
                    for site in owners]
        measures += edges.state_measures(cell, copy, "end", stop)
        values = session.run(params, stop + edges.STOP_MARGIN, measures, max_step=TIME_STEP)
        if edges.stored(cell, values, copy.key, "end", context.vdd, latch.nodes) != stored_bit:
            raise BenchError(f"with no pulse the {latch.name} does not hold {stored_bit}")
        return {site: hits.sense(values[f"before_{site.lower()}"], context.vdd) for site in owners}
    finally:
        session.close()
        context.transients += session.transients


def bisect_together(flips_at, names, low=QCRIT_LOW, high=QCRIT_HIGH, steps=QCRIT_STEPS,
                    tolerance=QCRIT_TOLERANCE):
    """(highest holding, least flipping) charge of each case. flips_at takes one charge a case
    and returns one flip a case; every case must flip at the high end and hold at the low end."""
    if not 0 < low < high:
        raise BenchError(f"search range {low:g} .. {high:g} is empty")
    count = len(names)
    ends = flips_at([high] * count)
    if not all(ends):
        raise SearchError(f"{', '.join(name for name, flip in zip(names, ends) if not flip)} "
                          f"holds at {high * 1e15:g} fC, the high end of the search")
    ends = flips_at([low] * count)
    if any(ends):
        raise SearchError(f"{', '.join(name for name, flip in zip(names, ends) if flip)} "
                          f"flips at {low * 1e15:g} fC, the low end of the search")
    lows, highs = [low] * count, [high] * count
    for _ in range(steps):
        middle = [math.sqrt(a * b) for a, b in zip(lows, highs)]
        for index, flip in enumerate(flips_at(middle)):
            if flip:
                highs[index] = middle[index]
            else:
                lows[index] = middle[index]
    for name, a, b in zip(names, lows, highs):
        if b / a - 1 > tolerance:
            raise SearchError(f"{name}: search ends {a * 1e15:.3f} and {b * 1e15:.3f} fC after {steps} steps, "
                              f"wider than {tolerance:.0%}")
    return list(zip(lows, highs))


def search(group, stored_bit, senses):
    """Least flipping charge of each copy of a group whose cases all flip at 1 pC."""
    bounds = bisect_together(lambda charges: group.run(stored_bit, charges, senses),
                             [case.name for case in group.cases])
    return [(case, b * 1e15, a * 1e15) for case, (a, b) in zip(group.cases, bounds)]


def bit_job(context, latch, stored_bit):
    senses = reference(context, latch, stored_bit)
    cases = cases_for(context.owners(latch), stored_bit)
    results, flipping, transients = [], [], 0
    for number, part in enumerate(chunks(cases, COPIES)):
        group = Group(context, latch, f"screen_{latch.name}_{stored_bit}_{number}", part)
        try:
            flips = group.run(stored_bit, [QCRIT_HIGH] * len(part), senses)
        finally:
            transients += group.close()
        for case, flip in zip(part, flips):
            if flip:
                flipping.append(case)
            else:
                results.append((case, NO_FLIP_FC, None))
    for number, part in enumerate(chunks(flipping, COPIES)):
        group = Group(context, latch, f"search_{latch.name}_{stored_bit}_{number}", part)
        try:
            results += search(group, stored_bit, senses)
        finally:
            transients += group.close()
    return results, transients


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(results, nodes):
    """Least critical charge of pairs, of pairs of the nodes themselves and of single sites."""
    pairs = [(found, case) for case, found, _ in results if case.paired]
    singles = [found for case, found, _ in results if not case.paired]
    node_pairs = [found for case, found, _ in results if case.paired and all(site in nodes for site in case.sites)]
    if not pairs or not singles or not node_pairs:
        raise BenchError(f"{len(pairs)} pair, {len(node_pairs)} node pair and {len(singles)} single results")
    least, case = min(pairs, key=lambda entry: entry[0])
    return {"min_pair_qcrit_fC": least, "min_node_pair_qcrit_fC": min(node_pairs),
            "min_single_qcrit_fC": min(singles)}, case


def bench(context):
    latches = context.cell.latch_list
    jobs = [lambda latch=latch, bit=bit: bit_job(context, latch, bit) for latch in latches for bit in hits.BITS]
    outcome = hits.in_parallel(jobs)
    context.transients += sum(count for _, count in outcome)
    results = [entry for group, _ in outcome for entry in group]
    expected = 2 * sum(len(cases_for(context.owners(latch), 0)) for latch in latches)
    if len(results) != expected:
        raise BenchError(f"{len(results)} results, expected {expected}")
    print(f"      {'case':12} {'nodes':5} {'stored':6} {'qcrit_fC':>9} {'holds_fC':>9}")
    for case, found, below in sorted(results, key=lambda entry: (entry[0].bit, len(entry[0].sites), entry[1])):
        print(f"qcrit {case.name:12} {''.join(case.owners):5} {case.bit:<6} {found:9.2f} "
              f"{'-' if below is None else f'{below:.2f}':>9}")
    values, case = figures(results, tuple(context.cell.nodes))
    print(f"least pair {case.name} ({''.join(case.owners)}), stored {case.bit}")
    return values


def main(argv):
    parser = hits.bench_arguments("critical charge of single and paired hits")
    parser.add_argument("--cell", default="jt_dicelatch_1")
    args = parser.parse_args(argv[1:])
    started = time.monotonic()
    try:
        if args.cell not in edges.CELLS:
            raise BenchError(f"no hit sites for cell {args.cell}")
        cell = edges.CELLS[args.cell]
        pdk_root = hits.kit_and_inputs(args)
        nets = hits.subckt_nets(Path(args.netlist).read_text(), cell.name, cell.ports)
        wanted = [site for node in cell.nodes for site in (node,) + cell.members.get(node, ())]
        missing = [site for site in wanted if site.lower() not in nets]
        if missing:
            raise BenchError(f"sites {' '.join(missing)} are missing from the netlist")
        context = Context(cell, Path(args.header).resolve(), Path(args.netlist).resolve(), Path(args.dir).resolve(),
                          args.vdd, pdk_root, set(wanted))
        values = bench(context)
    except (BenchError, OSError) as error:
        print(f"pairs.py: {error}", file=sys.stderr)
        return 1
    hits.print_figures(values, context.transients, started)
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
