# =============================================================================
# test_trim_bench.py    known-answer and bad-input tests of the trim benches
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"

sys.path.insert(0, str(ROOT / "bench"))
import trimcalc as trim  # noqa: E402

R0, UNIT = 286300.0, 1709.0


def chain_of(full, ron=None, leak=None):
    full = np.asarray(full, dtype=float)
    return {"r": np.vstack([full, full, full]),
            "ron": np.zeros((3, trim.CODES)) if ron is None else np.asarray(ron, dtype=float),
            "leak": np.zeros(trim.CODES) if leak is None else np.asarray(leak, dtype=float)}


def linear():
    return R0 + UNIT * np.arange(trim.CODES)


def read_case(name):
    return trim.parse_chain((CASES / name).read_text(), name)


# -----------------------------------------------------------------------------
# Chain table and its figures
# -----------------------------------------------------------------------------

def test_linear_chain():
    chain = read_case("chain_linear.log")
    assert chain["r"][0][0] == R0 + 12.0
    assert chain["r"][2][127] == R0 + 127 * UNIT
    figures = trim.chain_figures(chain)
    assert figures["step_max_pct"] == pytest.approx(100 * UNIT / R0, rel=1e-9)
    assert figures["reversals"] == 0
    assert figures["ron_change_ohm"] == pytest.approx(15.0)
    assert figures["leak_pa"] == pytest.approx(3.5)
    assert figures["r127_over_r0"] == pytest.approx((R0 + 127 * UNIT) / R0)
    assert figures["r127_over_r64"] == pytest.approx((R0 + 127 * UNIT) / (R0 + 64 * UNIT))
    assert figures["r64_over_r0"] == pytest.approx((R0 + 64 * UNIT) / R0)


def test_reversal_at_carry_into_bit_5():
    figures = trim.chain_figures(read_case("chain_reversal.log"))
    assert figures["reversals"] == 1
    r32 = R0 + 31 * UNIT - 10.0
    assert figures["step_max_pct"] == pytest.approx(100 * (2 * UNIT + 10.0) / r32, rel=1e-9)


def test_step_at_code_0():
    figures = trim.chain_figures(read_case("chain_step0.log"))
    assert figures["step_max_pct"] == pytest.approx(0.7, rel=1e-9)
    assert figures["reversals"] == 0


def test_equal_neighbours_count_as_reversal():
    full = linear()
    full[100] = full[99]
    assert trim.chain_figures(chain_of(full))["reversals"] == 1


@pytest.mark.parametrize("first, second", [(13.0, 15.0), (15.0, 13.0)])
def test_ron_change_takes_worst_code(first, second):
    ron = np.zeros((3, trim.CODES))
    ron[:, 3] = [500.0, 500.0 + first / 2, 500.0 + first]
    ron[:, 90] = [300.0 + second, 300.0 + second / 3, 300.0]
    assert trim.chain_figures(chain_of(linear(), ron=ron))["ron_change_ohm"] == pytest.approx(15.0)


@pytest.mark.parametrize("first, second", [(-3.5e-12, 2.0e-12), (2.0e-12, -3.5e-12),
                                           (3.5e-12, -2.0e-12), (-2.0e-12, 3.5e-12)])
def test_leak_takes_largest_magnitude(first, second):
    leak = np.full(trim.CODES, 1e-13)
    leak[10], leak[20] = first, second
    assert trim.chain_figures(chain_of(linear(), leak=leak))["leak_pa"] == pytest.approx(3.5)


@pytest.mark.parametrize("name", ["chain_missing.log", "chain_garbled.log",
                                  "chain_twice.log", "chain_empty.log"])
def test_bad_chain_table_raises(name):
    with pytest.raises(trim.TrimError):
        read_case(name)


@pytest.mark.parametrize("text", ["f_fs_mhz = nan", "f_fs_mhz = 1.0\nf_fs_mhz = 1.0",
                                  "f_fs_mhz = ", "f_fs_mhz = 0.99 MHz", "",
                                  "Error: measure  ta  tran : out of interval"])
def test_bad_frequency_raises(text):
    with pytest.raises(trim.TrimError):
        trim.parse_figures(text, ["f_fs_mhz"], "trim_fs")


# -----------------------------------------------------------------------------
# Code pick, trim range and tempco
# -----------------------------------------------------------------------------

def f64_for(code):
    """The code-64 full scale that puts `code` (fractional) at 1.000 MHz."""
    return 1e6 * (R0 + code * UNIT) / (R0 + 64 * UNIT)


@pytest.mark.parametrize("exact, expected", [(70.0, 70), (70.3, 70), (70.7, 71),
                                             (57.4, 57), (57.6, 58), (64.0, 64)])
def test_pick_takes_nearest_code(exact, expected):
    assert trim.pick_code(f64_for(exact), chain_of(linear())) == expected


def test_pick_stays_at_the_ends():
    chain = chain_of(linear())
    assert trim.pick_code(f64_for(-20.0), chain) == 0
    assert trim.pick_code(f64_for(150.0), chain) == 127


def test_trim_range_scales_by_resistance():
    f_code0, f_code127 = trim.trim_range(1.0e6, chain_of(linear()))
    assert f_code0 == pytest.approx(1e6 * (R0 + 64 * UNIT) / R0)
    assert f_code127 == pytest.approx(1e6 * (R0 + 64 * UNIT) / (R0 + 127 * UNIT))
    assert f_code0 > 1e6 > f_code127


@pytest.mark.parametrize("f64", [0.0, -1e6, float("nan")])
def test_pick_refuses_bad_full_scale(f64):
    with pytest.raises(trim.TrimError):
        trim.pick_code(f64, chain_of(linear()))


@pytest.mark.parametrize("cold, hot, expected", [(0.999e6, 1.002e6, 24.0),
                                                 (1.002e6, 0.999e6, 24.0),
                                                 (1.0015e6, 0.9995e6, 16.0)])
def test_box_tempco(cold, hot, expected):
    frequencies = {-40.0: cold, 27.0: 1.0e6, 85.0: hot}
    assert trim.box_tempco_ppm(frequencies) == pytest.approx(expected)


def test_box_tempco_divides_by_f_27():
    frequencies = {-40.0: 2.0e6, 27.0: 2.5e6, 85.0: 2.005e6}
    assert trim.box_tempco_ppm(frequencies) == pytest.approx(1e6 * 0.5e6 / (2.5e6 * 125))


def test_box_tempco_needs_27_c():
    with pytest.raises(trim.TrimError):
        trim.box_tempco_ppm({-40.0: 1e6, 85.0: 1e6})


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

HEADER = "* typ\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n.param vddl=1.2\n"


def test_temperature_rewrites_the_one_temp_line():
    text = trim.with_temperature(HEADER, -40.0)
    assert ".temp -40\n" in text and ".temp 27" not in text
    with pytest.raises(trim.TrimError):
        trim.with_temperature(HEADER.replace(".temp 27\n", ""), 85.0)
    with pytest.raises(trim.TrimError):
        trim.with_temperature(HEADER + ".temp 85\n", 85.0)


def test_deck_restates_parameters_after_its_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("vdd=3.3", "vdd=3.0"))
    body = "* title\n.include ../design/vfc.spice\n.param vdd=3.3\n.param code=64\n.control\nop\n.endc\n.end\n"
    lines = trim.build_deck(body, header, tmp_path / "cells.spice", {"code": 5}).splitlines()
    assert lines[0] == "* title"
    assert ".include vfc_top.spice" in lines
    assert lines.index(".param vdd=3.0") > lines.index(".param vdd=3.3")
    assert lines.index(".param code=5") > lines.index(".param code=64")
    assert lines.index(".param code=5") < lines.index(".control")


def test_deck_refuses_other_includes_and_no_title(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    with pytest.raises(trim.TrimError):
        trim.build_deck("* t\n.lib models.lib tt\n.end\n", header, "cells.spice")
    with pytest.raises(trim.TrimError):
        trim.build_deck(".param a=1\n.end\n", header, "cells.spice")


# -----------------------------------------------------------------------------
# Whole benches on a stand-in ngspice
# -----------------------------------------------------------------------------

@pytest.fixture
def signoff_run(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    wrapper = tools / "ngspice"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    wrapper.chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "header.spice").write_text(HEADER)
    (run_dir / "cells.spice").write_text("* cells\n")
    env = dict(os.environ,
               PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(run_dir),
               SIGNOFF_HEADER=str(run_dir / "header.spice"),
               SIGNOFF_NETLIST=str(run_dir / "cells.spice"),
               SIGNOFF_TEMP="27",
               FAKE_CALLS=str(tmp_path / "calls.txt"))

    def run(script, *args, **extra):
        result = subprocess.run([sys.executable, str(ROOT / "bench" / script), *args],
                                cwd=ROOT, env=dict(env, **extra), capture_output=True,
                                text=True, timeout=60)
        calls = (tmp_path / "calls.txt").read_text().split() if (tmp_path / "calls.txt").exists() else []
        figures = dict(line.split(" = ") for line in result.stdout.splitlines()
                       if " = " in line and not line.startswith("#"))
        return result, calls, figures

    return run


def test_trim_bench_picks_and_runs_the_code(signoff_run):
    result, calls, figures = signoff_run("trim_bench.py")
    assert result.returncode == 0, result.stderr
    assert calls == ["trim_dc.sp", "trim_fs_64_+27c.sp", "trim_fs_70_+27c.sp"]
    assert int(figures["code"]) == 70
    assert float(figures["f64_mhz"]) == pytest.approx((R0 + 70 * UNIT) / (R0 + 64 * UNIT), rel=1e-6)
    assert float(figures["f_trim_mhz"]) == pytest.approx(1.0, rel=1e-6)
    assert abs(float(figures["trim_err_pct"])) < 1e-4
    assert float(figures["f_code0_mhz"]) == pytest.approx((R0 + 70 * UNIT) / R0, rel=1e-6)
    assert float(figures["step_max_pct"]) == pytest.approx(100 * UNIT / R0, rel=1e-6)


def test_chain_only_runs_no_transient(signoff_run):
    result, calls, figures = signoff_run("trim_bench.py", "--chain-only")
    assert result.returncode == 0, result.stderr
    assert calls == ["trim_dc.sp"]
    assert "f64_mhz" not in figures and int(figures["reversals"]) == 0


def test_tempco_bench_runs_three_temperatures(signoff_run):
    result, calls, figures = signoff_run("tempco_bench.py")
    assert result.returncode == 0, result.stderr
    assert calls == ["trim_dc.sp", "trim_fs_64_+27c.sp", "trim_fs_70_-40c.sp",
                     "trim_fs_70_+27c.sp", "trim_fs_70_+85c.sp"]
    assert float(figures["f_m40_mhz"]) == pytest.approx(1.0 - 30e-6 * 67, rel=1e-6)
    assert float(figures["f_85_mhz"]) == pytest.approx(1.0 + 30e-6 * 58, rel=1e-6)
    assert float(figures["tempco_ppm_k"]) == pytest.approx(30.0, rel=1e-5)


@pytest.mark.parametrize("script", ["trim_bench.py", "tempco_bench.py"])
@pytest.mark.parametrize("failure", [{"FAKE_EXIT": "1"}, {"FAKE_NO_FIGURE": "1"}])
def test_failed_simulation_fails_the_bench(signoff_run, script, failure):
    result, _, figures = signoff_run(script, **failure)
    assert result.returncode != 0
    assert "code" not in figures


def test_solver_notes_on_stderr_leave_the_figures_whole(signoff_run):
    note = "Warning: singular matrix:  check node xr.xtrim.m2"
    result, _, figures = signoff_run("trim_bench.py", FAKE_STDERR=note)
    assert result.returncode == 0, result.stderr
    assert int(figures["code"]) == 70


@pytest.mark.parametrize("script", ["trim_bench.py", "tempco_bench.py"])
def test_stopped_run_on_stderr_fails_the_bench(signoff_run, script):
    result, _, figures = signoff_run(script, FAKE_STDERR="Error: Timestep too small; time = 1e-6")
    assert result.returncode != 0
    assert "code" not in figures


def test_bench_outside_signoff_fails():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "trim_bench.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
