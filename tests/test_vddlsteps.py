# =============================================================================
# test_vddlsteps.py    Known-answer and bad-input tests of vddlsteps
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from scriptrun import parse_results, run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vddlsteps"
SCRIPT = ROOT / "bench" / "vddlsteps.py"

VDDA = 3.3
STEP = 5e-6
NAMES = ("time", "v(vdda)", "v(vddl)", "i(vdda)", "v(xdut.pdh)", "v(fout)")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def write_steps(path, levels, idda_ua, off, frequency=1e6, end=None):
    """One level a step: VDDL, IDDA and PDH constant, FOUT pulsing while on."""
    t = np.arange(0.0, (end or len(levels) * STEP) + 1e-12, 5e-9)
    index = np.minimum((t / STEP).astype(int), len(levels) - 1)
    vddl = np.asarray(levels)[index]
    idda = np.asarray(idda_ua)[index] * 1e-6
    is_off = np.asarray(off)[index]
    pdh = np.where(is_off, VDDA, 0.0)
    phase = (t * frequency) % 1.0
    fout = np.where(~is_off & (phase < 0.3), vddl, 0.0)

    rows = np.column_stack((t, np.full_like(t, VDDA), vddl, -idda, pdh, fout))
    lines = [" " + " ".join(NAMES)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_cli(*args):
    return run_script(SCRIPT, *args)


LEVELS = [1.2, 0.8, 0.5, 0.3, 0.6, 0.8, 1.2]
OFF = [False, False, True, True, True, False, False]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_thresholds_and_currents(tmp_path, swap):
    # unequal currents on each side, in both orders, so the worst is picked
    idda = [160.0, 150.0, 0.02, 0.01, 0.05, 170.0, 160.0]
    if swap:
        idda[1], idda[5] = idda[5], idda[1]
        idda[2], idda[4] = idda[4], idda[2]
    path = tmp_path / "steps.dat"
    write_steps(path, LEVELS, idda, OFF)
    table = tmp_path / "table.md"

    result = run_cli(path, "--step", STEP, "--count", len(LEVELS), "--table", table)
    assert result.returncode == 0, result.stderr
    values = parse_results(result.stdout)

    # the hysteresis: off at 0.5 V going down, still off at 0.6 V going up
    assert values["vddl_off_v"] == pytest.approx(0.5)
    assert values["vddl_on_v"] == pytest.approx(0.8)
    assert values["idda_between_max_ua"] == pytest.approx(170.0, rel=1e-6)
    assert values["idda_off_max_ua"] == pytest.approx(0.05, rel=1e-6)

    rows = table.read_text().splitlines()[2:]
    assert len(rows) == len(LEVELS)
    assert rows[1].split("|")[2].strip() == "down"
    assert rows[4].split("|")[2].strip() == "up"
    assert rows[4].split("|")[4].strip() == "off"
    assert float(rows[1].split("|")[6]) == pytest.approx(1.0, rel=1e-3)
    assert float(rows[2].split("|")[6]) == 0.0


def test_frequency_reads_each_step(tmp_path):
    path = tmp_path / "steps.dat"
    write_steps(path, LEVELS, [1.0] * len(LEVELS), OFF, frequency=2e6)
    table = tmp_path / "table.md"
    result = run_cli(path, "--step", STEP, "--count", len(LEVELS), "--table", table)
    assert result.returncode == 0, result.stderr
    row = table.read_text().splitlines()[2 + 5]
    assert float(row.split("|")[6]) == pytest.approx(2.0, rel=1e-3)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_never_off_fails(tmp_path):
    path = tmp_path / "steps.dat"
    write_steps(path, LEVELS, [1.0] * len(LEVELS), [False] * len(LEVELS))
    result = run_cli(path, "--step", STEP, "--count", len(LEVELS))
    assert result.returncode == 1
    assert "never powered down" in result.stderr


def test_never_back_fails(tmp_path):
    path = tmp_path / "steps.dat"
    write_steps(path, LEVELS, [1.0] * len(LEVELS), OFF[:2] + [True] * 5)
    result = run_cli(path, "--step", STEP, "--count", len(LEVELS))
    assert result.returncode == 1
    assert "never came back" in result.stderr


def test_short_data_fails(tmp_path):
    path = tmp_path / "steps.dat"
    write_steps(path, LEVELS, [1.0] * len(LEVELS), OFF, end=4 * STEP)
    result = run_cli(path, "--step", STEP, "--count", len(LEVELS))
    assert result.returncode == 1
    assert "the data ends" in result.stderr


@pytest.mark.parametrize("case", ["no_pdh.dat", "garbled.dat", "missing.dat"])
def test_bad_files_fail(case):
    result = run_cli(CASES / case, "--step", STEP, "--count", 2)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "vddlsteps:" in result.stderr
