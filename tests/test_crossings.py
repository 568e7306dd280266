# =============================================================================
# test_crossings.py    crossing configuration and figure table
# =============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"

sys.path.insert(0, str(ROOT / "bench"))
import crossings_table  # noqa: E402
import make_crossings  # noqa: E402


def write_config(tmp_path, name="vfc.toml"):
    out = tmp_path / "vfc_cross.toml"
    code = make_crossings.main([str(CASES / name), str(out), "--root", str(CASES)])
    return code, out


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def test_config_carries_benches_and_swaps_passives(tmp_path):
    code, out = write_config(tmp_path)
    assert code == 0
    written = tomllib.loads(out.read_text())
    source = tomllib.loads((CASES / "vfc.toml").read_text())

    assert written["kind"] == "models"
    assert written["kit"] == "ihp-sg13g2"
    assert written["bench"] == source["bench"]
    assert written["library"] == source["library"]
    assert written["vars"] == source["vars"]
    assert written["rebuilt"] == source["rebuilt"]
    assert written["cell"] == source["cell"]
    assert "spec" not in written and "include" not in written

    corners = {corner["name"]: corner for corner in written["corner"]}
    assert set(corners) == {"ss_bcs", "ff_wcs"}
    assert corners["ss_bcs"]["process"] == "ss"
    assert corners["ff_wcs"]["process"] == "ff"
    for key in ("res", "cap", "hbt"):
        assert corners["ss_bcs"][key] == "bcs"
        assert corners["ff_wcs"][key] == "wcs"
    assert corners["ss_bcs"]["vdd"] == 3.0
    assert corners["ff_wcs"]["vdd"] == 3.6


@pytest.mark.parametrize("name", ["missing.toml", "garbled.toml", "no_bench.toml", "bad_include.toml"])
def test_config_fails_on_bad_input(tmp_path, name):
    code, out = write_config(tmp_path, name)
    assert code != 0
    assert not out.exists()


def test_config_command_line_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "make_crossings.py"),
                             str(tmp_path / "nothing.toml"), str(tmp_path / "out.toml")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def make_table(tmp_path, folder, crossings=("slow_hot", "fast_cold")):
    out = tmp_path / "table.md"
    code = crossings_table.main([str(folder), "--crossings", *crossings, "--benches", "oneshot_tb",
                                 "--config", str(CASES / "vfc.toml"), "--root", str(CASES),
                                 "--out", str(out)])
    return code, out.read_text() if out.exists() else ""


def row(text, figure):
    lines = [line for line in text.splitlines() if f"| {figure} |" in line]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_table_places_each_crossing_in_its_column(tmp_path):
    code, text = make_table(tmp_path, CASES / "runs")
    assert code == 0
    assert row(text, "tos_ns") == ["oneshot_tb", "tos_ns", "350.5", "247.9", "≥ 240 and ≤ 400 ns (os_pulse)"]
    assert row(text, "ios_ua") == ["oneshot_tb", "ios_ua", "12.25", "11.5", "≤ 15 uA (os_current)"]
    assert "--at temp=-40 --at vdd=3.0" in text

    code, text = make_table(tmp_path, CASES / "runs", ("fast_cold", "slow_hot"))
    assert row(text, "tos_ns")[2:4] == ["247.9", "350.5"]


def test_table_fails_on_missing_run(tmp_path):
    code, text = make_table(tmp_path, CASES / "runs", ("slow_hot", "ss_bcs"))
    assert code != 0
    assert row(text, "tos_ns")[2:4] == ["350.5", "failed"]


def test_table_fails_on_garbled_run(tmp_path):
    code, text = make_table(tmp_path, CASES / "garbled_run", ("slow_hot",))
    assert code != 0
    assert "can't read 'tos_ns=3x0'" in text


def test_table_fails_on_run_without_figures(tmp_path):
    code, text = make_table(tmp_path, CASES / "failed_run", ("slow_hot",))
    assert code != 0
    assert "printed no figures (exit 1)" in text
