# ============================================================================
# test_devices.py  device census of char/devices.py
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
CASE_DIR = REPO_DIR / "tests" / "cases" / "devices"
sys.path.insert(0, str(REPO_DIR / "char"))

import devices  # noqa: E402


def write_config(folder, cells):
    path = folder / "config.toml"
    names = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f"[library]\ncells = [{names}]\n")
    return path


def write_gds(folder, cell_name, gates):
    """A cell with Activ and GatPoly boxes; each gate is a list of GatPoly boxes in nm."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    activ = layout.layer(1, 0)
    poly = layout.layer(5, 0)
    for index, boxes in enumerate(gates):
        x = index * 3000
        cell.shapes(activ).insert(kdb.Box(x, 0, x + 1500, 1000))
        for box in boxes:
            cell.shapes(poly).insert(kdb.Box(*box).moved(x, 0))
    layout.write(str(folder / f"{cell_name}.gds"))


STRAIGHT = [(600, -180, 730, 1180)]
BENT     = [(600, -180, 730, 500), (600, 370, 1100, 500), (970, 370, 1100, 1180)]


# ----------------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------------
def test_least_width_in_both_orders(tmp_path):
    text = (CASE_DIR / "two_cells.spice").read_text()
    widths = devices.device_widths(text)
    assert min(widths["cell_a"]) == pytest.approx(0.305)
    assert min(widths["cell_b"]) == pytest.approx(0.31)
    assert sorted(widths["cell_b"]) == pytest.approx([0.31, 0.6])

    write_gds(tmp_path, "cell_a", [STRAIGHT])
    write_gds(tmp_path, "cell_b", [STRAIGHT])
    for order in (["cell_a", "cell_b"], ["cell_b", "cell_a"]):
        config = write_config(tmp_path, order)
        min_w, bent = devices.measure(CASE_DIR / "two_cells.spice", config, tmp_path)
        assert min_w == pytest.approx(0.305)
        assert bent == 0


def test_width_just_past_limit(tmp_path):
    write_gds(tmp_path, "cell_a", [STRAIGHT])
    write_gds(tmp_path, "cell_b", [STRAIGHT])
    config = write_config(tmp_path, ["cell_b", "cell_a"])
    min_w, _ = devices.measure(CASE_DIR / "narrow.spice", config, tmp_path)
    assert min_w == pytest.approx(0.300)
    assert min_w < 0.305


def test_inverter_schematic_against_hand_value():
    # jt_inv_1 is drawn with W_n = 0.74 um and W_p = 1.12 um, as sg13g2_inv_1.
    widths = devices.device_widths((REPO_DIR / "cdl" / "jt_inv_1.cdl").read_text())
    assert sorted(widths["jt_inv_1"]) == pytest.approx([0.74, 1.12])


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
def test_bent_gate_counted(tmp_path):
    write_gds(tmp_path, "cell_a", [STRAIGHT, BENT])
    write_gds(tmp_path, "cell_b", [BENT, STRAIGHT, BENT])
    assert devices.bent_gates(tmp_path / "cell_a.gds", "cell_a") == 1
    assert devices.bent_gates(tmp_path / "cell_b.gds", "cell_b") == 2


def test_bent_gates_summed_over_cells_in_both_orders(tmp_path):
    write_gds(tmp_path, "cell_a", [STRAIGHT, BENT])
    write_gds(tmp_path, "cell_b", [BENT])
    for order in (["cell_a", "cell_b"], ["cell_b", "cell_a"]):
        config = write_config(tmp_path, order)
        _, bent = devices.measure(CASE_DIR / "two_cells.spice", config, tmp_path)
        assert bent == 2, f"order {order}"


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
def test_garbled_width_fails(tmp_path):
    write_gds(tmp_path, "cell_a", [STRAIGHT])
    write_gds(tmp_path, "cell_b", [STRAIGHT])
    config = write_config(tmp_path, ["cell_a", "cell_b"])
    with pytest.raises(devices.MeasureError):
        devices.measure(CASE_DIR / "garbled.spice", config, tmp_path)


def test_cell_missing_from_netlist_fails(tmp_path):
    config = write_config(tmp_path, ["cell_a", "cell_b", "nokit_cell"])
    with pytest.raises(devices.MeasureError, match="nokit_cell"):
        devices.measure(CASE_DIR / "two_cells.spice", config, tmp_path)


def test_missing_gds_fails(tmp_path):
    write_gds(tmp_path, "cell_a", [STRAIGHT])
    config = write_config(tmp_path, ["cell_a", "cell_b"])
    with pytest.raises(devices.MeasureError, match="cell_b.gds"):
        devices.measure(CASE_DIR / "two_cells.spice", config, tmp_path)


def test_unclosed_subcircuit_fails():
    with pytest.raises(devices.MeasureError):
        devices.device_widths(".subckt cell_a A Y\nX1 Y A 0 0 sg13_lv_nmos w=1u l=0.13u\n")


def test_command_line_exit_codes(tmp_path):
    script = REPO_DIR / "char" / "devices.py"
    config = write_config(tmp_path, ["cell_a", "cell_b"])
    failed = subprocess.run([sys.executable, script, CASE_DIR / "garbled.spice", config, tmp_path],
                            capture_output=True, text=True)
    assert failed.returncode == 1 and "devices.py:" in failed.stderr
    assert "min_w_um" not in failed.stdout

    usage = subprocess.run([sys.executable, script], capture_output=True, text=True)
    assert usage.returncode == 2
