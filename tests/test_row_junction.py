# ============================================================================
# test_row_junction.py  Jotile rows against kit rows, kit DRC
# ============================================================================
import os
import shutil
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

import klayout.db as db

REPO_DIR   = Path(__file__).resolve().parents[1]
GDS_DIR    = REPO_DIR / "build" / "gds"
KIT_DIR    = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
DECK       = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "ihp-sg13g2.drc")
TIMEOUT    = 300

JOTILE_HEIGHT = 5040
KIT_HEIGHT    = 3780
JOTILE_ROW    = ("jt_tap", "jt_inv_1", "jt_mux2_1", "jt_tap", "jt_inv_1", "jt_tap")
KIT_ROW       = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1", "sg13g2_dfrbp_1")


# ----------------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------------
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def boundary_width(layout, cell):
    index = layout.find_layer(189, 4)
    if index is None or cell.bbox_per_layer(index).empty():
        pytest.fail(f"{cell.name} has no prBoundary")
    return cell.bbox_per_layer(index).width()


def build_stack(path, kit_shift=0):
    """JotileRows period: Jotile N, Jotile FS, Jotile N, CoreSite FS, then Jotile N
    again, so that the kit row meets a Jotile row on its VDD and on its VSS side."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("junction")

    def load(gds, name):
        source = db.Layout()
        source.read(str(gds))
        if source.cell(name) is None:
            pytest.fail(f"{gds} holds no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        return cell

    cells = {}
    for name in set(JOTILE_ROW):
        gds = GDS_DIR / f"{name}.gds"
        if not gds.is_file():
            pytest.fail(f"{gds} missing, run make gds first")
        cells[name] = load(gds, name)
    for name in set(KIT_ROW):
        cells[name] = load(pdk_root() / KIT_DIR, name)

    def row(names, y, flipped):
        x = 0
        for name in names:
            cell = cells[name]
            if flipped:
                trans = db.Trans(db.Trans.M0, x, y + (JOTILE_HEIGHT if name.startswith("jt_") else KIT_HEIGHT))
            else:
                trans = db.Trans(db.Trans.R0, x, y)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += boundary_width(layout, cell)

    row(JOTILE_ROW, 0, False)
    row(JOTILE_ROW, JOTILE_HEIGHT, True)
    row(JOTILE_ROW, 2 * JOTILE_HEIGHT, False)
    row(KIT_ROW, 3 * JOTILE_HEIGHT - kit_shift, True)
    row(JOTILE_ROW, 3 * JOTILE_HEIGHT + KIT_HEIGHT - 2 * kit_shift, False)
    layout.write(str(path))


# ----------------------------------------------------------------------------
# Kit deck
# ----------------------------------------------------------------------------
def run_drc(folder, gds):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")
    report = folder / "junction.lyrdb"
    command = [klayout, "-b", "-r", str(pdk_root() / DECK),
               "-rd", f"input={gds}", "-rd", "topcell=junction",
               "-rd", f"report={report}", "-rd", "threads=1"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    if done.returncode != 0 or not report.is_file():
        pytest.fail(f"kit DRC did not finish ({done.returncode})\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return read_report(report)


def read_report(report):
    root = ET.parse(report).getroot()
    items = root.find("items")
    if items is None or root.find("categories") is None:
        raise ValueError(f"{report}: no items or categories section")
    found = []
    for item in items:
        category = item.find("category")
        if category is None or not category.text:
            raise ValueError(f"{report}: item without category")
        found.append(category.text.strip("'"))
    return found


def test_jotile_rows_meet_kit_rows_cleanly(tmp_path):
    gds = tmp_path / "junction.gds"
    build_stack(gds)
    violations = run_drc(tmp_path, gds)
    assert not violations, f"{len(violations)} kit DRC errors: {sorted(set(violations))}"


def test_kit_row_pushed_into_jotile_row_fails(tmp_path):
    # 50 nm of overlap on each junction: rails and tap strips meet the kit's devices.
    gds = tmp_path / "junction.gds"
    build_stack(gds, kit_shift=50)
    assert run_drc(tmp_path, gds), "an overlapping kit row passed the kit deck"


def test_report_without_items_fails(tmp_path):
    report = tmp_path / "broken.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(ValueError):
        read_report(report)
