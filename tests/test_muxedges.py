# =============================================================================
# test_muxedges.py    Known-answer and bad-input tests of muxedges
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from scriptrun import parse_results, run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "muxedges"
SCRIPT = ROOT / "bench" / "muxedges.py"

sys.path.insert(0, str(ROOT / "bench"))
import muxedges  # noqa: E402

VDDA = 3.3
STEP = 0.1e-9
NAMES = ("time", "v(tsel0)", "v(tsel1)", "v(pdb)", "i(vins)", "i(vrefs)")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def ramp(t, start, rise=5e-9):
    return np.clip((t - start) / rise, 0.0, 1.0)


def triangle(t, start, width, peak):
    half = width / 2
    return peak * np.clip(1.0 - np.abs(t - start - half) / half, 0.0, None)


def waveforms(end=5e-6):
    """TSEL 10 to 00 at 2 us and PD rising at 00 at 3.5 us, with known charges.

    Drawn currents are positive out of the pin; the sources' branch currents
    written by ngspice are their negatives.
    """
    t = np.arange(0.0, end + STEP / 2, STEP)
    tsel0 = np.zeros_like(t)
    tsel1 = VDDA * (1.0 - ramp(t, 2e-6))
    pdb = VDDA * (1.0 - ramp(t, 3.5e-6, rise=2e-9))

    # VIN: Rin's 1.25 uA from the edge at 2 us until the PD edge, 1 pC pushed
    # back at 2 us and 0.4 pC drawn at 3.5 us
    vin = np.where((t >= 2e-6) & (t < 3.5e-6), 1.25e-6, 0.0)
    vin -= np.where((t >= 2e-6) & (t < 2e-6 + 2e-9), 0.5e-3, 0.0)
    vin += triangle(t, 3.5e-6, 4e-9, 0.2e-3)

    # VREF: 2.5 uA until 2 us, then 1 pC in a 1 mA triangle
    vref = np.where(t < 2e-6, 2.5e-6, 0.0) + triangle(t, 2e-6, 2e-9, 1e-3)
    return t, tsel0, tsel1, pdb, -vin, -vref


def write_wrdata(path, columns, names=NAMES):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_cli(*args):
    return run_script(SCRIPT, *args, cwd=ROOT / "bench")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_charges_and_peaks_of_known_edges(tmp_path):
    path = tmp_path / "edges.dat"
    write_wrdata(path, waveforms())
    result = run_cli(path, "--start", 0.5e-6)
    assert result.returncode == 0, result.stderr
    values = parse_results(result.stdout)

    assert set(values) == {f"{edge}_{pin}_{kind}"
                           for edge in ("tsel_10_00", "pd_rise_00")
                           for pin in ("vin", "vref") for kind in ("pc", "peak_ua")}

    # the settled currents are taken off, else VIN would read 0.5 pC more
    assert values["tsel_10_00_vref_pc"] == pytest.approx(1.0, rel=0.01)
    assert values["tsel_10_00_vref_peak_ua"] == pytest.approx(1000.0, rel=0.01)
    assert values["tsel_10_00_vin_pc"] == pytest.approx(-1.0, rel=0.01)
    assert values["tsel_10_00_vin_peak_ua"] == pytest.approx(500.0, rel=0.01)
    assert values["pd_rise_00_vin_pc"] == pytest.approx(0.4, rel=0.01)
    assert values["pd_rise_00_vin_peak_ua"] == pytest.approx(200.0, rel=0.01)
    assert values["pd_rise_00_vref_pc"] == pytest.approx(0.0, abs=1e-6)


def test_edge_names_follow_direction():
    t, tsel0, tsel1, pdb, _, _ = waveforms()
    events = muxedges.find_events(t, tsel0, tsel1, pdb, VDDA / 2, 0.5e-6)
    assert [name for _, name in events] == ["tsel_10_00", "pd_rise_00"]

    # TSEL back to 10 and PDB rising: the reverse names
    events = muxedges.find_events(t, tsel0, VDDA - tsel1, VDDA - pdb, VDDA / 2, 0.5e-6)
    assert [name for _, name in events] == ["tsel_00_10", "pd_fall_10"]
    assert events[0][0] == pytest.approx(2e-6 + 2.5e-9, abs=STEP)


def test_both_bits_together_are_one_edge():
    t = np.arange(0.0, 3e-6, STEP)
    tsel0 = VDDA * (1.0 - ramp(t, 1e-6))
    tsel1 = VDDA * ramp(t, 1e-6 + 1e-9)
    pdb = np.full_like(t, VDDA)
    events = muxedges.find_events(t, tsel0, tsel1, pdb, VDDA / 2, 0.5e-6)
    assert [name for _, name in events] == ["tsel_01_10"]


def test_startup_edges_are_skipped():
    t, tsel0, tsel1, pdb, _, _ = waveforms()
    events = muxedges.find_events(t, tsel0, tsel1, pdb, VDDA / 2, 3e-6)
    assert [name for _, name in events] == ["pd_rise_00"]


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["no_vref.dat", "garbled.dat", "empty.dat", "missing.dat"])
def test_bad_files_fail(case):
    result = run_cli(CASES / case, "--start", 0.5e-6)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "muxedges:" in result.stderr


def test_edges_closer_than_windows_fail(tmp_path):
    t, tsel0, tsel1, pdb, vin, vref = waveforms()
    pdb = VDDA * (1.0 - ramp(t, 2.3e-6, rise=2e-9))
    path = tmp_path / "close.dat"
    write_wrdata(path, (t, tsel0, tsel1, pdb, vin, vref))
    result = run_cli(path, "--start", 0.5e-6)
    assert result.returncode == 1
    assert "closer than their windows" in result.stderr


def test_window_past_end_fails(tmp_path):
    path = tmp_path / "short.dat"
    write_wrdata(path, waveforms(end=3.7e-6))
    result = run_cli(path, "--start", 0.5e-6)
    assert result.returncode == 1
    assert "leaves the data" in result.stderr


def test_no_edge_fails(tmp_path):
    t = np.arange(0.0, 2e-6, STEP)
    flat = np.zeros_like(t)
    path = tmp_path / "flat.dat"
    write_wrdata(path, (t, flat, flat, np.full_like(t, VDDA), flat, flat))
    result = run_cli(path, "--start", 0.5e-6)
    assert result.returncode == 1
    assert "no edge" in result.stderr


def test_repeated_edge_fails():
    t = np.arange(0.0, 6e-6, STEP)
    tsel0 = VDDA * (ramp(t, 1e-6) - ramp(t, 2.5e-6) + ramp(t, 4e-6))
    flat = np.full_like(t, VDDA)
    with pytest.raises(muxedges.MeasureError, match="occurs 2 times"):
        muxedges.find_events(t, tsel0, np.zeros_like(t), flat, VDDA / 2, 0.5e-6)
