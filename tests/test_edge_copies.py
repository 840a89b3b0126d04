# ============================================================================
# test_edge_copies.py  copies in one deck against one copy a deck
# ============================================================================
import os
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "seu"))

import edges  # noqa: E402
import hits   # noqa: E402

LATCH  = edges.CELLS["jt_dicelatch_1"]
VDD    = 1.2
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"


def schematic(path):
    """The CDL as an ngspice subcircuit of X devices."""
    lines = []
    for raw in (REPO_DIR / "cdl" / "jt_dicelatch_1.cdl").read_text().splitlines():
        fields = raw.split()
        if fields and fields[0][0] in "Mm":
            fields = ["X" + fields[0]] + [field for field in fields[1:] if not field.lower().startswith(("m=", "ng="))]
            raw = " ".join(fields)
        lines.append(raw)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_point(folder, header, netlist, copies, bit, lead, offset, senses):
    deck = edges.write_deck(header, netlist, LATCH, copies)
    session = hits.Session(folder, deck, os.environ["PDK_ROOT"])
    try:
        times = edges.timing(lead, 0.3e-9)
        hit = times.hit(offset)
        measures = []
        for copy in copies:
            measures += edges.hit_measures(copy, hit, times.stop)
            measures += edges.state_measures(LATCH, copy, "end", times.stop)
            measures += edges.output_measures(LATCH, copy, "split", times.split)
        params = edges.params(bit, times, hit, {copy.sense(): senses[copy.site] for copy in copies})
        return edges.run(session, measures, params, times.stop)
    finally:
        session.close()


def test_copies_in_one_deck_match_one_copy_a_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {Path(os.environ['PDK_ROOT']) / MODELS} mos_tt\n.temp 25\n.param vdd={VDD}\n")
    netlist = schematic(tmp_path / "latch.spice")
    sites = ("A", "B", "C", "D", "DB1", "GB0")
    senses = {site: edges.node_sense(LATCH, site, 0) for site in LATCH.nodes}
    senses.update({"DB1": -1, "GB0": 1})
    copies = edges.copies_of(LATCH, sites)
    together = run_point(tmp_path / "together", header, netlist, copies, 0, 250e-12, 50e-12, senses)
    for copy in copies:
        alone_copy = edges.Copy(1, copy.sites, copy.charge, copy.node)
        alone = run_point(tmp_path / f"alone_{copy.index}", header, netlist, [alone_copy], 0, 250e-12, 50e-12, senses)
        for name in [f"{node.lower()}_{{}}_end" for node in LATCH.nodes] + \
                    [f"{pin.lower()}_{{}}_split" for pin in LATCH.outputs] + ["hit_{}_charge"]:
            assert together[name.format(copy.key)] == pytest.approx(alone[name.format(alone_copy.key)],
                                                                    abs=0.02 if "charge" not in name else 1e-16)
        verdict = edges.judge(LATCH, copy, together, 0, VDD)
        assert verdict == edges.judge(LATCH, alone_copy, alone, 0, VDD)
