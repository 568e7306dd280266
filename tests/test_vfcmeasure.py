# =============================================================================
# test_vfcmeasure.py    Known-answer and bad-input tests of vfcmeasure
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from scriptrun import parse_results, run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vfcmeasure"
SCRIPT = ROOT / "bench" / "vfcmeasure.py"

sys.path.insert(0, str(ROOT / "bench"))
import vfcmeasure  # noqa: E402

VDDL = 1.2
LEVELS = np.arange(1, 11) / 10.0


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def pulse_rows(rises, edge=2e-9, high=50e-9):
    rows = []
    for start in rises:
        rows += [(start, 0.0), (start + edge, VDDL),
                 (start + edge + high, VDDL), (start + 2 * edge + high, 0.0)]
    return rows


def write_wrdata(path, rows, names=("time", "v(fout)")):
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_cli(*args):
    return run_script(SCRIPT, *args)


def leverage(x):
    # hat-matrix diagonal of a straight-line fit, used as an independent answer
    centred = x - x.mean()
    return 1.0 / len(x) + centred ** 2 / np.sum(centred ** 2)


def stepped_waveform(path, levels, bump_vin, bump_hz, segment=60e-6, phase=2e-6):
    """Pulse train at 1 MHz/V times each level, one segment a level."""
    rises = []
    windows = []
    for index, vin in enumerate(levels):
        start = index * segment
        frequency = 1e6 * vin + (bump_hz if np.isclose(vin, bump_vin) else 0.0)
        count = int((segment - phase - 100e-9) * frequency) + 1
        rises += [start + phase + k / frequency for k in range(count)]
        windows.append((vin, start + 1e-6, start + segment - 1e-6))

    rows = [(0.0, 0.0)] + pulse_rows(rises) + [(len(levels) * segment, 0.0)]
    write_wrdata(path, rows)
    return windows


def write_windows(path, windows):
    lines = ["vin,t_start,t_stop"] + [f"{v:.3f},{a:.12e},{b:.12e}" for v, a, b in windows]
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Edges and frequency
# -----------------------------------------------------------------------------

def test_rising_edges_at_known_times():
    t, v = vfcmeasure.read_waveform(CASES / "pulses_1mhz.dat")
    edges = vfcmeasure.rising_edges(t, v, 0.6)

    # rises start at 0.2 us + k us and cross mid-supply 1 ns later
    expected = 0.2e-6 + np.arange(6) * 1e-6 + 1e-9
    assert edges == pytest.approx(expected, abs=1e-13)


def test_rising_edges_interpolate_at_threshold():
    t = np.array([0.0, 10e-9, 14e-9, 30e-9])
    v = np.array([0.0, 0.0, 1.2, 1.2])
    assert vfcmeasure.rising_edges(t, v, 0.3) == pytest.approx([11e-9], abs=1e-15)


def test_falling_edges_are_not_counted():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([1.2, 1.2, 0.0, 0.0])
    assert len(vfcmeasure.rising_edges(t, v, 0.6)) == 0


def test_mean_frequency_drops_first_edge():
    # the first edge is off the 1 us grid, so keeping it would read 4 / 3.9 us
    edges = np.array([0.1e-6, 1.0e-6, 2.0e-6, 3.0e-6, 4.0e-6, 9.0e-6])
    assert vfcmeasure.mean_frequency(edges, 0.0, 5e-6) == pytest.approx(1e6, rel=1e-12)


def test_mean_frequency_of_pulse_file():
    t, v = vfcmeasure.read_waveform(CASES / "pulses_1mhz.dat")
    edges = vfcmeasure.rising_edges(t, v, 0.6)
    assert vfcmeasure.mean_frequency(edges, 0.0, 6.5e-6) == pytest.approx(1e6, rel=1e-9)


def test_mean_frequency_needs_whole_periods():
    edges = np.array([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6])
    with pytest.raises(vfcmeasure.MeasureError):
        vfcmeasure.mean_frequency(edges, 0.0, 4e-6, periods=3)
    assert vfcmeasure.mean_frequency(edges, 0.0, 4e-6, periods=2) == pytest.approx(1e6)


# -----------------------------------------------------------------------------
# Best-fit error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("bump", [+1000.0, -1000.0])
def test_single_bump_is_worst(reverse, bump):
    vin = LEVELS[::-1] if reverse else LEVELS
    f = 1e6 * vin + np.where(vin == 0.1, bump, 0.0)

    worst, signed = vfcmeasure.best_fit_worst(vin, f, 1e6)

    expected = 100.0 * bump * (1.0 - leverage(LEVELS)[0]) / 1e6
    assert vin[worst] == 0.1
    assert worst == (9 if reverse else 0)
    assert signed == pytest.approx(expected, rel=1e-9)
    assert vfcmeasure.best_fit_error_pct(vin, f, 1e6) == pytest.approx(abs(expected), rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_curved_set_worst_sign_and_place(reverse):
    # concave with a cubic term: residuals run -948 ... +872 ... -1452 Hz
    vin = LEVELS[::-1] if reverse else LEVELS
    centred = vin - 0.55
    f = 1e6 * vin - 1e4 * centred ** 2 - 1e4 * centred ** 3

    worst, signed = vfcmeasure.best_fit_worst(vin, f, 1e6)

    assert vin[worst] == 1.0
    assert worst == (0 if reverse else 9)
    assert signed == pytest.approx(-0.1452, rel=1e-9)


def test_best_fit_needs_three_points():
    with pytest.raises(vfcmeasure.MeasureError):
        vfcmeasure.best_fit_error_pct([0.5, 1.0], [0.5e6, 1e6], 1e6)


# -----------------------------------------------------------------------------
# Command line, good input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("descending", [False, True])
def test_nl_command_known_answer(tmp_path, descending):
    data = tmp_path / "nl.dat"
    windows = stepped_waveform(data, LEVELS, bump_vin=0.1, bump_hz=500.0)
    if descending:
        windows = windows[::-1]
    windows_file = tmp_path / "windows.csv"
    write_windows(windows_file, windows)

    result = run_cli("nl", data, windows_file, "--threshold", 0.6)
    assert result.returncode == 0, result.stderr
    values = parse_results(result.stdout)

    for number, (vin, _, _) in enumerate(windows, start=1):
        frequency = 1e6 * vin + (500.0 if vin == 0.1 else 0.0)
        assert values[f"nlvin_{number:02d}"] == pytest.approx(vin)
        assert values[f"nlf_{number:02d}"] == pytest.approx(frequency, rel=1e-8)

    expected = 100.0 * 500.0 * (1.0 - leverage(LEVELS)[0]) / 1e6
    assert values["f_fs_hz"] == pytest.approx(1e6, rel=1e-8)
    assert values["nl_pct_fs"] == pytest.approx(expected, rel=1e-5)
    assert values["nl_worst_vin"] == pytest.approx(0.1)


def test_freq_command(tmp_path):
    result = run_cli("freq", CASES / "pulses_1mhz.dat", 0.0, 6.5e-6, "--threshold", 0.6)
    assert result.returncode == 0, result.stderr
    assert parse_results(result.stdout)["f_hz"] == pytest.approx(1e6, rel=1e-9)


def test_freq_command_second_column(tmp_path):
    rows = [(t, 0.0, v) for t, v in [(0.0, 0.0)] + pulse_rows([0.5e-6 * k for k in range(1, 9)])]
    data = tmp_path / "two.dat"
    write_wrdata(data, rows, names=("time", "v(sdo)", "v(fout)"))

    result = run_cli("freq", data, 0.0, 4.05e-6, "--threshold", 0.6, "--column", 2)
    assert result.returncode == 0, result.stderr
    assert parse_results(result.stdout)["f_hz"] == pytest.approx(2e6, rel=1e-9)


# -----------------------------------------------------------------------------
# Command line, bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat", "nan.dat",
                                  "backwards.dat", "no_header.dat", "short_row.dat"])
def test_bad_waveform_fails(name):
    result = run_cli("freq", CASES / name, 0.0, 6.5e-6, "--threshold", 0.6)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("vfcmeasure: ")


@pytest.mark.parametrize("name", ["missing.csv", "windows_no_fs.csv", "windows_two_fs.csv",
                                  "windows_bad_header.csv", "windows_garbled.csv"])
def test_bad_windows_fail(name):
    result = run_cli("nl", CASES / "pulses_1mhz.dat", CASES / name, "--threshold", 0.6)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("vfcmeasure: ")


def test_missing_column_fails():
    result = run_cli("freq", CASES / "pulses_1mhz.dat", 0.0, 6.5e-6, "--threshold", 0.6,
                     "--column", 2)
    assert result.returncode != 0
    assert result.stderr.startswith("vfcmeasure: ")


def test_too_few_periods_fails():
    result = run_cli("freq", CASES / "pulses_1mhz.dat", 0.0, 3.5e-6, "--threshold", 0.6)
    assert result.returncode != 0
    assert result.stdout == ""


def test_window_outside_waveform_fails():
    result = run_cli("freq", CASES / "pulses_1mhz.dat", 0.0, 20e-6, "--threshold", 0.6)
    assert result.returncode != 0
    assert result.stderr.startswith("vfcmeasure: ")


def test_threshold_is_required():
    result = run_cli("freq", CASES / "pulses_1mhz.dat", 0.0, 6.5e-6)
    assert result.returncode != 0


# -----------------------------------------------------------------------------
# Settling after a change
# -----------------------------------------------------------------------------

def recovery_rises(t_change=2e-6, wait=20e-6, early=(0.9e-6, 0.9e-6, 0.9e-6),
                   period=1e-6, settled=20):
    """First rise `wait` after the change, then `early` periods, then settled ones."""
    rises = [t_change + wait]
    for step in list(early) + [period] * settled:
        rises.append(rises[-1] + step)
    return rises


def test_settle_known_answer():
    rises = np.array(recovery_rises())
    first, settled, f = vfcmeasure.settle_time(rises, 2e-6, 1e-3)
    assert first == pytest.approx(22e-6, abs=1e-12)
    # the fourth rise opens the first period of 1 us
    assert settled == pytest.approx(22e-6 + 2.7e-6, abs=1e-12)
    assert f == pytest.approx(1e6, rel=1e-9)


@pytest.mark.parametrize("early", [(1.2e-6, 0.9e-6), (0.9e-6, 1.2e-6)])
def test_settle_takes_last_period_off_either_way(early):
    # a long and a short period in both orders: the later one decides
    rises = np.array(recovery_rises(early=early))
    _, settled, _ = vfcmeasure.settle_time(rises, 2e-6, 1e-3)
    assert settled == pytest.approx(22e-6 + 2.1e-6, abs=1e-12)


@pytest.mark.parametrize("settled, tail, passes", [(6, 3, True), (5, 3, False), (6, 5, False)])
def test_settle_needs_twice_the_tail_in_settled_periods(settled, tail, passes):
    rises = np.array(recovery_rises(early=(1.2e-6, 0.9e-6), settled=settled))
    if not passes:
        with pytest.raises(vfcmeasure.MeasureError):
            vfcmeasure.settle_time(rises, 2e-6, 1e-3, tail)
        return
    _, start, f = vfcmeasure.settle_time(rises, 2e-6, 1e-3, tail)
    assert start == pytest.approx(22e-6 + 2.1e-6, abs=1e-12)
    assert f == pytest.approx(1e6, rel=1e-9)


def test_settle_ignores_edges_before_change():
    rises = np.array([0.5e-6, 1.0e-6, 1.5e-6] + recovery_rises())
    first, _, _ = vfcmeasure.settle_time(rises, 2e-6, 1e-3)
    assert first == pytest.approx(22e-6, abs=1e-12)


def test_settle_without_settled_run_fails():
    # the period still drifts by 0.2% a period at the end
    rises = [22e-6]
    for k in range(25):
        rises.append(rises[-1] + 1e-6 * (1.0 + 0.002 * (25 - k)))
    with pytest.raises(vfcmeasure.MeasureError):
        vfcmeasure.settle_time(np.array(rises), 2e-6, 1e-3)


def test_settle_too_few_edges_fails():
    rises = np.array(recovery_rises(settled=4))
    with pytest.raises(vfcmeasure.MeasureError):
        vfcmeasure.settle_time(rises, 2e-6, 1e-3)


def test_settle_command_reads_rising_edges(tmp_path):
    data = tmp_path / "recovery.dat"
    rises = recovery_rises()
    write_wrdata(data, [(0.0, 0.0)] + pulse_rows(rises) + [(rises[-1] + 0.5e-6, 0.0)])

    result = run_cli("settle", data, 2e-6, "--threshold", 0.6, "--tol", 1e-3)
    assert result.returncode == 0, result.stderr
    values = parse_results(result.stdout)
    # rises cross mid-supply 1 ns after they start; a falling edge would be 53 ns late
    assert values["t_first_us"] == pytest.approx(20.001, abs=1e-6)
    assert values["t_settle_us"] == pytest.approx(22.701, abs=1e-6)
    assert values["f_settled_hz"] == pytest.approx(1e6, rel=1e-9)


@pytest.mark.parametrize("name", ["missing.dat", "garbled.dat", "short_row.dat"])
def test_settle_bad_waveform_fails(name):
    result = run_cli("settle", CASES / name, 2e-6, "--threshold", 0.6, "--tol", 1e-3)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("vfcmeasure: ")


def test_settle_change_outside_waveform_fails():
    result = run_cli("settle", CASES / "pulses_1mhz.dat", 20e-6, "--threshold", 0.6,
                     "--tol", 1e-3)
    assert result.returncode != 0


# -----------------------------------------------------------------------------
# Windows from a stepped input level
# -----------------------------------------------------------------------------

def staircase_rows(levels, bump_vin, bump_hz, counted=5, edge=5e-9, start=0.3e-6):
    """Pulse train whose level steps after every `counted` rises, as nl.sp does."""
    rises, level_points, t = [], [(0.0, levels[0])], start
    for index, vin in enumerate(levels):
        frequency = 1e6 * vin + (bump_hz if np.isclose(vin, bump_vin) else 0.0)
        for _ in range(counted):
            t += 1.0 / frequency
            rises.append(t)
        if index + 1 < len(levels):
            # the step starts 2.5 ns after the counted rise and takes `edge`
            level_points += [(t + 2.5e-9, vin), (t + 2.5e-9 + edge, levels[index + 1])]
    end = t + 200e-9
    level_points.append((end, levels[-1]))

    pulse = [(0.0, 0.0)] + pulse_rows(rises) + [(end, 0.0)]
    times = sorted({row[0] for row in pulse} | {row[0] for row in level_points}
                   | {point for first, _ in level_points[1:-1]
                      for point in np.linspace(first, first + edge, 11)})
    fout = np.interp(times, [row[0] for row in pulse], [row[1] for row in pulse])
    level = np.interp(times, [row[0] for row in level_points], [row[1] for row in level_points])
    return list(zip(times, fout, level)), level_points


def test_staircase_windows_known_steps():
    t = np.linspace(0.0, 10e-6, 10001)
    level = (0.1 + 0.1 * np.clip((t - 3e-6) / 5e-9, 0, 1)
             + 0.1 * np.clip((t - 6e-6) / 5e-9, 0, 1))
    windows = vfcmeasure.staircase_windows(t, level, 0.2e-6)
    assert [round(w[0], 6) for w in windows] == [0.1, 0.2, 0.3]
    assert windows[0][1:] == pytest.approx((0.2e-6, 3.0025e-6), abs=1e-12)
    assert windows[1][1:] == pytest.approx((3.2025e-6, 6.0025e-6), abs=1e-12)
    assert windows[2][1:] == pytest.approx((6.2025e-6, 10e-6), abs=1e-12)


def test_staircase_windows_falling_steps():
    t = np.linspace(0.0, 10e-6, 10001)
    level = 1.0 - 0.4 * np.clip((t - 4e-6) / 5e-9, 0, 1)
    windows = vfcmeasure.staircase_windows(t, level, 0.2e-6)
    assert [round(w[0], 6) for w in windows] == [1.0, 0.6]
    assert windows[0][2] == pytest.approx(4.0025e-6, abs=1e-12)


def test_staircase_windows_fine_samples_on_an_edge():
    # 0.05 ps samples on the edge must not read as levels of their own
    plateau_a = np.linspace(0.0, 2e-6, 201)
    ramp = np.linspace(2e-6, 2e-6 + 5e-9, 100001)[1:]
    plateau_b = np.linspace(2e-6 + 5e-9, 4e-6, 201)[1:]
    t = np.concatenate([plateau_a, ramp, plateau_b])
    level = 0.5 + 0.5 * np.clip((t - 2e-6) / 5e-9, 0, 1)
    windows = vfcmeasure.staircase_windows(t, level, 0.2e-6)
    assert [round(w[0], 6) for w in windows] == [0.5, 1.0]


def test_staircase_windows_too_short_level_fails():
    t = np.linspace(0.0, 1e-6, 1001)
    level = 0.1 + 0.1 * np.clip((t - 0.1e-6) / 5e-9, 0, 1)
    with pytest.raises(vfcmeasure.MeasureError):
        vfcmeasure.staircase_windows(t, level, 0.2e-6)


@pytest.mark.parametrize("descending", [False, True])
def test_nl_command_from_level_column(tmp_path, descending):
    levels = LEVELS[::-1] if descending else LEVELS
    rows, _ = staircase_rows(levels, bump_vin=0.1, bump_hz=500.0)
    data = tmp_path / "nl.dat"
    write_wrdata(data, rows, names=("time", "v(fout)", "v(vin_src)"))

    result = run_cli("nl", data, "--threshold", 0.6)
    assert result.returncode == 0, result.stderr
    values = parse_results(result.stdout)

    for number, vin in enumerate(levels, start=1):
        frequency = 1e6 * vin + (500.0 if np.isclose(vin, 0.1) else 0.0)
        assert values[f"nlvin_{number:02d}"] == pytest.approx(vin)
        assert values[f"nlf_{number:02d}"] == pytest.approx(frequency, rel=1e-8)
    expected = 100.0 * 500.0 * (1.0 - leverage(LEVELS)[0]) / 1e6
    assert values["nl_pct_fs"] == pytest.approx(expected, rel=1e-5)
    assert values["nl_worst_vin"] == pytest.approx(0.1)


def test_nl_command_four_rises_a_level_fails(tmp_path):
    # one skipped rise and two periods left: too few
    rows, _ = staircase_rows(LEVELS, bump_vin=0.1, bump_hz=0.0, counted=3)
    data = tmp_path / "nl.dat"
    write_wrdata(data, rows, names=("time", "v(fout)", "v(vin_src)"))
    result = run_cli("nl", data, "--threshold", 0.6)
    assert result.returncode != 0
    assert "settled periods" in result.stderr


def test_nl_command_without_full_scale_level_fails(tmp_path):
    rows, _ = staircase_rows(LEVELS[:-1], bump_vin=0.1, bump_hz=0.0)
    data = tmp_path / "nl.dat"
    write_wrdata(data, rows, names=("time", "v(fout)", "v(vin_src)"))
    result = run_cli("nl", data, "--threshold", 0.6)
    assert result.returncode != 0
    assert "vin = 1" in result.stderr


def test_nl_command_without_level_column_fails():
    result = run_cli("nl", CASES / "pulses_1mhz.dat", "--threshold", 0.6)
    assert result.returncode != 0
    assert "column 2" in result.stderr
# Wake-up after power-down
# -----------------------------------------------------------------------------

def wakeup_rises(before=1e-6, after=1e-6, t_pd=13.2e-6, t_release=16e-6):
    """Settled run up to the packet PD cuts, none during it, recovery_rises after it."""
    rises = list(np.arange(0.3e-6, t_pd, before))
    burst = (0.5e-6,) * 6 + (0.9e-6,)
    rises += recovery_rises(t_change=t_release, wait=0.4e-6, early=burst,
                            period=after, settled=12)
    return rises


def write_wakeup(path, rises, t_pd=13.2e-6, t_release=16e-6):
    # FOUT and PD on one time grid, PD switching in 1 ns; None leaves out that edge
    fout = [(0.0, 0.0)] + pulse_rows(rises) + [(rises[-1] + 0.5e-6, 0.0)]
    end = fout[-1][0]
    if t_pd is None:
        pd = [(0.0, 0.0), (end, 0.0)]
    elif t_release is None:
        pd = [(0.0, 0.0), (t_pd, 0.0), (t_pd + 1e-9, VDDL), (end, VDDL)]
    else:
        pd = [(0.0, 0.0), (t_pd, 0.0), (t_pd + 1e-9, VDDL),
              (t_release, VDDL), (t_release + 1e-9, 0.0), (end, 0.0)]
    time = np.unique([row[0] for row in fout + pd])
    fout_v = np.interp(time, *zip(*fout))
    pd_v = np.interp(time, *zip(*pd))
    write_wrdata(path, list(zip(time, fout_v, pd_v)), names=("time", "v(fout)", "v(pd)"))


def test_wakeup_known_answer(tmp_path):
    data = tmp_path / "wakeup.dat"
    write_wakeup(data, wakeup_rises(before=1e-6, after=1.0002e-6))

    result = run_cli("wakeup", data, 1e-6, "--pd-column", 2, "--threshold", 0.6,
                     "--tol", 1e-3)
    assert result.returncode == 0, result.stderr
    values = parse_results(result.stdout)
    # PD crosses the threshold halfway through its 1 ns edges
    assert values["t_pd_us"] == pytest.approx(13.2005, abs=1e-6)
    assert values["t_release_us"] == pytest.approx(16.0005, abs=1e-6)
    assert values["f_before_hz"] == pytest.approx(1e6, rel=1e-9)
    assert values["f_settled_hz"] == pytest.approx(1e6 / 1.0002, rel=1e-9)
    # first rise 0.4 us after release, then 3.9 us of burst before the first settled period
    assert values["t_first_us"] == pytest.approx(0.4005, abs=1e-6)
    assert values["t_settle_us"] == pytest.approx(4.3005, abs=1e-6)
    assert values["period_change_ppm"] == pytest.approx(200.0, rel=1e-6)


def test_wakeup_short_tail(tmp_path):
    # two-period tail: four settled periods on each side are enough
    data = tmp_path / "wakeup.dat"
    rises = [t for t in wakeup_rises() if t > 7.5e-6]
    write_wakeup(data, rises[:-8])
    values = dict(vfcmeasure.measure_wakeup(data, 7e-6, 0.6, 1e-3, tail=2))
    assert values["t_settle_us"] == pytest.approx(4.3005, abs=1e-6)
    with pytest.raises(vfcmeasure.MeasureError):
        vfcmeasure.measure_wakeup(data, 7e-6, 0.6, 1e-3, tail=3)


@pytest.mark.parametrize("before, after, sign", [(1e-6, 0.9999e-6, -1), (0.9999e-6, 1e-6, 1)])
def test_wakeup_period_change_sign(tmp_path, before, after, sign):
    # a longer period after the wake-up reads positive, a shorter one negative
    data = tmp_path / "wakeup.dat"
    write_wakeup(data, wakeup_rises(before=before, after=after))
    values = vfcmeasure.measure_wakeup(data, 1e-6, 0.6, 1e-3)
    change = dict(values)["period_change_ppm"]
    assert change == pytest.approx(sign * 100.0, rel=1e-3)


def test_wakeup_rise_in_power_down_fails(tmp_path):
    # FOUT must stay low while PD is high
    data = tmp_path / "wakeup.dat"
    write_wakeup(data, sorted(wakeup_rises() + [14.5e-6]))
    with pytest.raises(vfcmeasure.MeasureError, match="in power-down"):
        vfcmeasure.measure_wakeup(data, 1e-6, 0.6, 1e-3)


def test_wakeup_unsettled_before_fails(tmp_path):
    # four periods before power-down are too few to call the run settled
    data = tmp_path / "wakeup.dat"
    rises = [t for t in wakeup_rises() if t > 8.5e-6]
    write_wakeup(data, rises)
    with pytest.raises(vfcmeasure.MeasureError, match="before power-down"):
        vfcmeasure.measure_wakeup(data, 1e-6, 0.6, 1e-3)


@pytest.mark.parametrize("t_pd, t_release, message", [
    (None, None, "does not rise"),
    (13.2e-6, None, "not released"),
])
def test_wakeup_missing_pd_edge_fails(tmp_path, t_pd, t_release, message):
    data = tmp_path / "wakeup.dat"
    rises = [t for t in wakeup_rises() if not 13.2e-6 < t < 16e-6]
    write_wakeup(data, rises, t_pd=t_pd, t_release=t_release)
    result = run_cli("wakeup", data, 1e-6, "--pd-column", 2, "--threshold", 0.6,
                     "--tol", 1e-3)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_wakeup_without_pd_column_fails(tmp_path):
    data = tmp_path / "wakeup.dat"
    write_wrdata(data, [(0.0, 0.0)] + pulse_rows(wakeup_rises()))
    result = run_cli("wakeup", data, 1e-6, "--pd-column", 2, "--threshold", 0.6,
                     "--tol", 1e-3)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["missing.dat", "garbled.dat", "short_row.dat"])
def test_wakeup_bad_waveform_fails(name):
    result = run_cli("wakeup", CASES / name, 1e-6, "--pd-column", 2, "--threshold", 0.6,
                     "--tol", 1e-3)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("vfcmeasure: ")
