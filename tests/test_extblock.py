# =============================================================================
# test_extblock.py    EXTBlock fix-up of the drawn rppd resistors
# =============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extblock.py"


def write_gds(path, cells):
    """A top cell holding each named cell, each with the given pSD boxes (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    psd = layout.layer(14, 0)
    top = layout.create_cell("top")
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for box in boxes:
            cell.shapes(psd).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    layout.write(str(path))


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def extblock_area(path, name):
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(111, 0)
    assert layer is not None
    cell = layout.cell(name)
    return db.Region(cell.shapes(layer)).area() * layout.dbu ** 2


# ---- a known answer ---------------------------------------------------------

def test_copies_psd_of_each_resistor(tmp_path):
    write_gds(tmp_path / "in.gds", {
        "rppd_a": [(0, 0, 2, 10)],
        "rppd_b": [(0, 0, 1, 4), (0, 4, 1, 8)],
        "pmos_c": [(0, 0, 5, 5)],
    })
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    assert extblock_area(tmp_path / "out.gds", "rppd_a") == pytest.approx(20.0)
    assert extblock_area(tmp_path / "out.gds", "rppd_b") == pytest.approx(8.0)
    assert extblock_area(tmp_path / "out.gds", "pmos_c") == 0


# ---- inputs that must fail --------------------------------------------------

def test_fails_without_resistor(tmp_path):
    write_gds(tmp_path / "in.gds", {"pmos_c": [(0, 0, 5, 5)]})
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "no rppd cell" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_fails_on_resistor_without_psd(tmp_path):
    write_gds(tmp_path / "in.gds", {"rppd_a": [(0, 0, 2, 10)], "rppd_b": []})
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "rppd_b has no pSD" in result.stderr


def test_fails_on_missing_or_garbled_file(tmp_path):
    assert run(tmp_path / "none.gds", tmp_path / "out.gds").returncode != 0
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    assert run(tmp_path / "bad.gds", tmp_path / "out.gds").returncode != 0
