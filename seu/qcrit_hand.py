#!/usr/bin/env python3
# ============================================================================
# qcrit_hand.py  critical charge of sg13g2_dlhq_1 against C x swing
# ============================================================================
"""usage: qcrit_hand.py --netlist FILE --header FILE --dir DIR --vdd V"""
import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import hits
import pairs
from deck_tools import fill_deck
from hits import BenchError, Measure

DECK  = hits.REPO_DIR / "seu" / "decks" / "hit_dlhq.sp"
CELL  = "sg13g2_dlhq_1"
PORTS = ("Q", "D", "GATE", "VDD", "VSS")
NODE  = "qint"
OTHER = "qint_b"

# A pulse far shorter than the loop, which takes tens of picoseconds
TAU_RISE    = 1e-12
TAU_FALL    = 3e-12
HIT         = 50e-12
CHECK       = 1.0e-9
PEAK_WINDOW = 50e-12
MAX_STEP    = 0.2e-12
TRIP_STEP   = 1e-3

SEARCH_LOW       = 0.5e-15
SEARCH_HIGH      = 50e-15
SEARCH_STEPS     = 9
SEARCH_TOLERANCE = 0.02
LIMIT            = 0.30

# Typical values of the kit's PSP cards (sg13g2_moslv_parm.lib): oxide
# thickness, and junction capacitance per area, STI edge and gate edge.
EPSILON_OX = 3.9 * 8.854e-12


@dataclass(frozen=True)
class Card:
    tox: float
    bottom: float
    sti: float
    gate: float


CARDS = {
    "sg13_lv_nmos": Card(2.2404e-9, 9.7636e-4, 2.5279e-11, 3.0e-11),
    "sg13_lv_pmos": Card(1.9704e-9, 8.6306e-4, 3.1915e-11, 2.7474e-11),
}

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"netlist value {text!r} is no number")
    return float(match.group(1)) * SI[match.group(2).lower()]


# ----------------------------------------------------------------------------
# Node capacitance from the extracted netlist
# ----------------------------------------------------------------------------
def node_capacitance(text, node=NODE, cell=CELL):
    """Wiring, junction (zero bias) and gate capacitance on a net, in farads, by part."""
    parts = {"wiring": 0.0, "junction": 0.0, "gate": 0.0}
    for number, fields in hits.cell_body(text, cell):
        head = fields[0].lower()
        if head[0] == "c":
            if len(fields) < 4:
                raise BenchError(f"netlist line {number}: {fields[0]} has too few fields")
            if node in (fields[1].lower(), fields[2].lower()):
                parts["wiring"] += value(fields[3])
        elif head[0] in "xm":
            if len(fields) < 6 or fields[5] not in CARDS:
                raise BenchError(f"netlist line {number}: {fields[0]} is not a {' or '.join(CARDS)}")
            card = CARDS[fields[5]]
            drain, gate, source = (net.lower() for net in fields[1:4])
            keys = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            try:
                width, length = value(keys["w"]), value(keys["l"])
                if gate == node:
                    parts["gate"] += EPSILON_OX / card.tox * width * length
                for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                    if terminal == node:
                        edge = value(keys[perimeter]) - width
                        parts["junction"] += (card.bottom * value(keys[area]) + card.sti * max(edge, 0.0)
                                              + card.gate * width)
            except KeyError as missing:
                raise BenchError(f"netlist line {number}: {fields[0]} has no {missing.args[0]}")
    if parts["wiring"] == 0 and parts["gate"] == 0:
        raise BenchError(f"net {node} has no capacitance in the netlist")
    return parts


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def write_deck(header, netlist):
    fields = {"HEADER": str(header), "NETLIST": str(netlist), "HIT": f"{HIT:.6g}",
              "TAU_RISE": f"{TAU_RISE:.6g}", "TAU_FALL": f"{TAU_FALL:.6g}"}
    return fill_deck(DECK, fields, BenchError)


def trip_point(session, vdd):
    """Input of the inverter on qint where its output equals it, qint forced by a source."""
    output = session.command([f"dc vforce 0 {vdd:.6g} {TRIP_STEP * vdd:.6g}",
                              f"let crossing = v(x1.{OTHER}) - v(x1.{NODE})",
                              "meas dc trip find v(vforce_node) when crossing=0",
                              "echo value: trip $&trip"])
    return hits.read_values(output, ["trip"])["trip"]


def trip_deck(header, netlist):
    return "\n".join([
        "* sg13g2_dlhq_1 inverter on qint, input forced",
        f'.include "{header}"', f'.include "{netlist}"',
        "Vsupply VDD 0 {vdd}", "VD D 0 0", "VG GATE 0 0",
        "X1 Q D GATE VDD 0 sg13g2_dlhq_1",
        f"Vforce vforce_node 0 0", f"Rforce vforce_node x1.{NODE} 1m", ".end", ""])


def hit(session, bit, charge, vdd):
    """Flip of one pulse, and the node's largest swing; the charge is integrated again."""
    sense = -1 if bit else 1
    measures = [Measure("before", "at", f"x1.{NODE}", HIT - 1e-12),
                Measure("end", "at", f"x1.{NODE}", CHECK),
                Measure("extreme", "min" if bit else "max", f"x1.{NODE}", HIT, HIT + PEAK_WINDOW),
                Measure("charge", "charge", "v1", 0.0, CHECK)]
    values = session.run({"bit": bit, "g": 0, "q": charge, "s": sense}, CHECK + 10e-12, measures, MAX_STEP)
    if hits.rail(values["before"], vdd) != bit:
        raise BenchError(f"{NODE} is at {values['before']:.3f} V before the pulse, not at stored {bit}")
    if abs(abs(values["charge"]) - charge) > hits.CHARGE_TOLERANCE * charge:
        raise BenchError(f"the pulse carried {abs(values['charge']) * 1e15:.3f} fC, not {charge * 1e15:.3f} fC")
    return hits.rail(values["end"], vdd) != bit, abs(values["extreme"] - values["before"])


def search(session, bit, vdd):
    """Critical charge, and the swing of the node at the least charge that flips it."""
    swings = {}

    def flips(charges):
        found = []
        for charge in charges:
            flip, swings[charge] = hit(session, bit, charge, vdd)
            found.append(flip)
        return found

    [(low, high)] = pairs.bisect_together(flips, [f"qint stored {bit}"], SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS,
                                          SEARCH_TOLERANCE)
    return low, high, swings[high]


def ratio_within(measured, hand, limit=LIMIT):
    if hand <= 0:
        raise BenchError(f"hand figure {hand:g} is not positive")
    return abs(measured / hand - 1) <= limit


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="sg13g2_dlhq_1 critical charge against C x swing")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--vdd", required=True, type=float)
    args = parser.parse_args(argv[1:])
    started = time.monotonic()
    session = None
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        for path in (args.netlist, args.header):
            if not Path(path).is_file():
                raise BenchError(f"missing {path}")
        text = Path(args.netlist).read_text()
        hits.subckt_nets(text, CELL, PORTS)
        parts = node_capacitance(text)
        capacitance = sum(parts.values())
        header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
        trip_session = hits.Session(Path(args.dir) / "trip", trip_deck(header, netlist), pdk_root)
        try:
            trip = trip_point(trip_session, args.vdd)
        finally:
            trip_session.close()
        session = hits.Session(Path(args.dir) / "hand", write_deck(header, netlist), pdk_root)
        if not 0.2 * args.vdd < trip < 0.8 * args.vdd:
            raise BenchError(f"trip point {trip:.3f} V is not inside the supply")
        print(f"C({NODE}): {capacitance * 1e15:.3f} fF, wiring {parts['wiring'] * 1e15:.3f}, "
              f"junction {parts['junction'] * 1e15:.3f}, gate {parts['gate'] * 1e15:.3f}")
        print(f"trip point {trip:.4f} V")
        figures = {}
        for bit in hits.BITS:
            low, high, peak = search(session, bit, args.vdd)
            to_trip = args.vdd - trip if bit else trip
            print(f"stored {bit}: qcrit {low * 1e15:.3f} .. {high * 1e15:.3f} fC; "
                  f"C x {to_trip:.3f} V to the trip point = {capacitance * to_trip * 1e15:.3f} fC; "
                  f"C x {peak:.3f} V, the swing at qcrit = {capacitance * peak * 1e15:.3f} fC")
            figures[f"qcrit_stored{bit}_fC"] = high * 1e15
            figures[f"trip_ratio_stored{bit}"] = high / (capacitance * to_trip)
            figures[f"swing_ratio_stored{bit}"] = high / (capacitance * peak)
    except (BenchError, OSError) as error:
        print(f"qcrit_hand.py: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    for name, figure in figures.items():
        print(f"{name} = {figure:.4g}")
    print(f"transient runs {session.transients}, {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
