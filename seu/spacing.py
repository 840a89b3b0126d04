#!/usr/bin/env python3
# ============================================================================
# spacing.py  drain diffusion spacing of latch nodes and buffer copies
# ============================================================================
"""Prints spacing.min_same_latch_um and spacing.min_buffer_pair_um, traced
from the labels of each cell's GDS.

usage: spacing.py --gds PATTERN --latch CELL:NODE,NODE[,...] [--latch ...]
                  [--pair CELL:NET0,NET1 ...] [--netlist PATH]

PATTERN may hold {cell}, e.g. build/gds/{cell}.gds. With --netlist, every
traced name must also be a net of that cell's subcircuit in PATH.

A net's diffusion includes the series midpoints behind it: every piece of
diffusion without a contact that lies across one gate from the net's
diffusion, and so on through further gates.
"""
import argparse
import math
import sys
from decimal import Decimal
from fractions import Fraction
from itertools import combinations
from pathlib import Path

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
VIA1        = (19, 0)
METAL2      = (10, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)

GDS_HEADER = b"\x00\x06\x00\x02"


class SpacingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def net_group(text, least, most=None):
    cell, colon, names = text.partition(":")
    nets = names.split(",")
    if not colon or not cell or not all(nets):
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL:NET,NET")
    if len(set(nets)) != len(nets):
        raise argparse.ArgumentTypeError(f"{text!r} names a net twice")
    if len(nets) < least or (most is not None and len(nets) > most):
        count = f"{least}" if most == least else f"at least {least}"
        raise argparse.ArgumentTypeError(f"{text!r} needs {count} nets")
    return cell, nets


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="spacing.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("--gds", required=True, help="GDS path, may hold {cell}")
    parser.add_argument("--latch", action="append", default=[], metavar="CELL:NODE,NODE,...",
                        type=lambda text: net_group(text, 2), help="nodes of one latch")
    parser.add_argument("--pair", action="append", default=[], metavar="CELL:NET0,NET1",
                        type=lambda text: net_group(text, 2, 2), help="copy 0 and copy 1 of one buffer")
    parser.add_argument("--netlist", help="extracted SPICE netlist that holds the cells")
    arguments = parser.parse_args(argv)
    if not arguments.latch and not arguments.pair:
        parser.error("give at least one --latch or --pair")
    return arguments


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def point_gap2(p, a, b):
    """Squared distance from point p to segment ab, exact."""
    dx, dy = b[0] - a[0], b[1] - a[1]
    px, py = p[0] - a[0], p[1] - a[1]
    length2 = dx * dx + dy * dy
    along = px * dx + py * dy
    if length2 == 0 or along <= 0:
        return px * px + py * py
    if along >= length2:
        qx, qy = p[0] - b[0], p[1] - b[1]
        return qx * qx + qy * qy
    cross = px * dy - py * dx
    return Fraction(cross * cross, length2)


def turn(a, b, c):
    value = (b[0] - a[0]) * (c[1] - a[1]) - (b[1] - a[1]) * (c[0] - a[0])
    return (value > 0) - (value < 0)


def within(a, b, p):
    return min(a[0], b[0]) <= p[0] <= max(a[0], b[0]) and min(a[1], b[1]) <= p[1] <= max(a[1], b[1])


def segments_meet(a, b, c, d):
    t1, t2, t3, t4 = turn(a, b, c), turn(a, b, d), turn(c, d, a), turn(c, d, b)
    if t1 != t2 and t3 != t4 and 0 not in (t1, t2, t3, t4):
        return True
    return ((t1 == 0 and within(a, b, c)) or (t2 == 0 and within(a, b, d))
            or (t3 == 0 and within(c, d, a)) or (t4 == 0 and within(c, d, b)))


def segment_gap2(a, b, c, d):
    if segments_meet(a, b, c, d):
        return 0
    return min(point_gap2(a, c, d), point_gap2(b, c, d), point_gap2(c, a, b), point_gap2(d, a, b))


def region_gap(first, second):
    """Least edge-to-edge distance between two lists of polygons, in whole
    database units. It is rounded down, so that a gap just under a limit
    never prints as the limit itself."""
    edges_first = [edge for polygon in first for edge in polygon_edges(polygon)]
    edges_second = [edge for polygon in second for edge in polygon_edges(polygon)]
    least = min(segment_gap2(a, b, c, d) for a, b in edges_first for c, d in edges_second)
    return math.isqrt(math.floor(least))


def polygon_edges(polygon):
    return [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in polygon.each_edge()]


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
class TracedCell:
    """One flattened cell with its nets traced from diffusion to Metal3."""

    def __init__(self, gds_path, cell_name):
        import klayout.db as db

        path = Path(gds_path)
        if not path.is_file():
            raise SpacingError(f"{path}: no such file")
        with path.open("rb") as stream:
            if stream.read(len(GDS_HEADER)) != GDS_HEADER:
                raise SpacingError(f"{path}: not a GDS file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise SpacingError(f"{path}: {str(error).splitlines()[0]}") from None
        cell = layout.cell(cell_name)
        if cell is None:
            raise SpacingError(f"{path}: no cell {cell_name}")
        cell.flatten(True)

        self.name = cell_name
        self.dbu = Decimal(repr(layout.dbu))

        # Nets
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        activ = l2n.make_polygon_layer(layout.layer(*ACTIV), "activ")
        gatpoly = l2n.make_polygon_layer(layout.layer(*GATPOLY), "gatpoly")
        cont = l2n.make_polygon_layer(layout.layer(*CONT), "cont")
        metal1 = (l2n.make_polygon_layer(layout.layer(*METAL1), "metal1_drawn")
                  + l2n.make_polygon_layer(layout.layer(*METAL1_PIN), "metal1_pin"))
        via1 = l2n.make_polygon_layer(layout.layer(*VIA1), "via1")
        metal2 = l2n.make_polygon_layer(layout.layer(*METAL2), "metal2")
        via2 = l2n.make_polygon_layer(layout.layer(*VIA2), "via2")
        metal3 = l2n.make_polygon_layer(layout.layer(*METAL3), "metal3")
        diffusion = activ - gatpoly
        l2n.register(metal1, "metal1")

        # Series midpoints: diffusion pieces with no contact, and the channels
        # that join them to their neighbours
        flat_activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
        flat_gatpoly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
        flat_cont = db.Region(cell.begin_shapes_rec(layout.layer(*CONT)))
        self.channels = (flat_activ & flat_gatpoly).merged()
        self.midpoints = (flat_activ - flat_gatpoly).merged().not_interacting(flat_cont)
        l2n.register(diffusion, "diffusion")

        for layer in (diffusion, gatpoly, cont, metal1, via1, metal2, via2, metal3):
            l2n.connect(layer)
        l2n.connect(diffusion, cont)
        l2n.connect(gatpoly, cont)
        l2n.connect(cont, metal1)
        l2n.connect(metal1, via1)
        l2n.connect(via1, metal2)
        l2n.connect(metal2, via2)
        l2n.connect(via2, metal3)
        l2n.extract_netlist()
        self.l2n = l2n
        self.metal1 = metal1
        self.diffusion = diffusion

        # Labels
        self.labels = {}
        text_layer = layout.find_layer(*METAL1_TEXT)
        if text_layer is not None:
            for shape in cell.shapes(text_layer).each():
                if shape.is_text():
                    text = shape.text
                    self.labels.setdefault(text.string, []).append(text.trans.disp.to_p())
        self.nets = {}

    def where(self, point):
        return f"({point.x * self.dbu}, {point.y * self.dbu})"

    def net_at(self, label, point):
        # probe_net also answers for a point one database unit off the metal,
        # so the label must lie inside or on the edge of the net's own Metal1.
        net = self.l2n.probe_net(self.metal1, point)
        if net is None:
            raise SpacingError(f"{self.name}: label {label} at {self.where(point)} lies on no Metal1")
        metal = self.l2n.shapes_of_net(net, self.metal1, True)
        if not any(polygon.inside(point) for polygon in metal.each()):
            raise SpacingError(f"{self.name}: label {label} at {self.where(point)} lies on no Metal1")
        return net

    def node(self, label):
        """Net identity and drain diffusion polygons of a labelled node."""
        if label in self.nets:
            return self.nets[label]
        points = self.labels.get(label)
        if not points:
            raise SpacingError(f"{self.name}: no label {label} on Metal1 text {METAL1_TEXT[0]}/{METAL1_TEXT[1]}")
        nets = {}
        for point in points:
            net = self.net_at(label, point)
            nets[net.cluster_id] = net
        if len(nets) > 1:
            raise SpacingError(f"{self.name}: label {label} is placed on {len(nets)} separate nets")
        net = next(iter(nets.values()))
        region = self.l2n.shapes_of_net(net, self.diffusion, True).merged()
        if region.is_empty():
            raise SpacingError(f"{self.name}: net of label {label} reaches no diffusion")
        region = self.with_midpoints(region)
        self.nets[label] = (net.cluster_id, list(region.each()))
        return self.nets[label]

    def with_midpoints(self, region):
        """The region with every series midpoint reached from it across gates."""
        reached = region.dup()
        while True:
            gates = self.channels.interacting(reached)
            found = self.midpoints.interacting(gates).not_interacting(reached)
            if found.is_empty():
                return reached
            reached = (reached + found).merged()

    def gap(self, first, second):
        net_first, diffusion_first = self.node(first)
        net_second, diffusion_second = self.node(second)
        if net_first == net_second:
            raise SpacingError(f"{self.name}: labels {first} and {second} are one net")
        return region_gap(diffusion_first, diffusion_second) * self.dbu


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
def netlist_nets(text, cell_name):
    """Net names of one subcircuit in lower case, as the extraction writes them."""
    nets = None
    inside = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt":
            if len(fields) < 2:
                raise SpacingError(f"netlist line {number}: .subckt without a name")
            inside = fields[1] == cell_name
            if inside:
                if nets is not None:
                    raise SpacingError(f"netlist: subcircuit {cell_name} appears twice")
                nets = {name.lower() for name in fields[2:]}
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("+"):
            raise SpacingError(f"netlist line {number}: continuation lines are not read")

        # Terminals: every token before the first parameter, less the model
        plain = []
        for token in fields[1:]:
            if "=" in token:
                break
            plain.append(token)
        if key[0] in "xm" and len(plain) >= 2:
            nets.update(name.lower() for name in plain[:-1])
        elif key[0] in "cr" and len(plain) >= 2:
            nets.update(name.lower() for name in plain[:2])
        else:
            raise SpacingError(f"netlist line {number}: cannot read {fields[0]!r}")
    if nets is None:
        raise SpacingError(f"netlist: no subcircuit {cell_name}")
    return nets


def check_names(arguments):
    """Every traced name must be a net of its cell in the netlist."""
    try:
        text = Path(arguments.netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpacingError(f"netlist {arguments.netlist}: {error}") from error
    groups = {}
    for cell_name, names in arguments.latch + arguments.pair:
        groups.setdefault(cell_name, []).extend(names)
    for cell_name, names in groups.items():
        nets = netlist_nets(text, cell_name)
        for name in names:
            if name.lower() not in nets:
                raise SpacingError(f"netlist: {cell_name} has no net {name}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def measure(arguments):
    """Lines of the report and the two least distances, or SpacingError."""
    cells = {}

    def traced(cell_name):
        path = arguments.gds.replace("{cell}", cell_name)
        if (path, cell_name) not in cells:
            cells[path, cell_name] = TracedCell(path, cell_name)
        return cells[path, cell_name]

    lines = []
    same_latch = []
    for cell_name, nodes in arguments.latch:
        cell = traced(cell_name)
        for first, second in combinations(nodes, 2):
            gap = cell.gap(first, second)
            same_latch.append(gap)
            lines.append(f"latch  {cell_name:<20} {first:<6} {second:<6} {gap:>9} um")

    buffer_pair = []
    for cell_name, (copy0, copy1) in arguments.pair:
        gap = traced(cell_name).gap(copy0, copy1)
        buffer_pair.append(gap)
        lines.append(f"pair   {cell_name:<20} {copy0:<6} {copy1:<6} {gap:>9} um")

    return lines, same_latch, buffer_pair


def main(argv):
    arguments = parse_arguments(argv)
    try:
        if arguments.netlist:
            check_names(arguments)
        lines, same_latch, buffer_pair = measure(arguments)
    except (SpacingError, OSError) as error:
        print(f"spacing.py: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    if same_latch:
        print(f"min_same_latch_um = {min(same_latch)}")
    if buffer_pair:
        print(f"min_buffer_pair_um = {min(buffer_pair)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
