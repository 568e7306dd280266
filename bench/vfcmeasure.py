#!/usr/bin/env python3
# =============================================================================
# vfcmeasure.py    Frequency and nonlinearity from ngspice waveforms
# =============================================================================

import argparse
import csv
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform input
# -----------------------------------------------------------------------------

def read_table(path):
    """Vector names and rows of an ngspice wrdata file.

    The file must have been written with wr_singlescale and wr_vecnames, so it
    holds one header line of names and rows of time followed by values.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    if len(names) < 2 or _is_number(names[0]):
        raise MeasureError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable line") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two data rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0.0):
        first = int(np.argmax(np.diff(time) <= 0.0)) + 3
        raise MeasureError(f"{path}:{first}: time does not increase")
    return names, data


def read_waveform(path, column=1):
    """Time and one value column from an ngspice wrdata file."""
    if column < 1:
        raise MeasureError(f"value column must be 1 or more, not {column}")
    names, data = read_table(path)
    if len(names) < column + 1:
        raise MeasureError(f"{path} has {len(names) - 1} value columns, column {column} asked")
    return data[:, 0], data[:, column]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# -----------------------------------------------------------------------------
# Edges and frequency
# -----------------------------------------------------------------------------

def rising_edges(t, v, threshold):
    """Times at which v rises through threshold, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    below = v[:-1] < threshold
    above = v[1:] >= threshold
    index = np.nonzero(below & above)[0]

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges, t_start, t_stop, periods=3):
    """Mean frequency over the whole periods between settled edges.

    The first edge inside the window is dropped because the loop may still be
    settling from the previous input level when it arrives.
    """
    if not t_stop > t_start:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty")
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_start) & (edges <= t_stop)][1:]

    whole_periods = len(inside) - 1
    if whole_periods < periods:
        raise MeasureError(
            f"{max(whole_periods, 0)} settled periods in {t_start:g} to {t_stop:g} s, "
            f"{periods} needed")
    return whole_periods / (inside[-1] - inside[0])


def settle_time(edges, t_change, tol, tail=5):
    """First edge after t_change from which every period stays within tol.

    The settled period is the mean of the last `tail` periods. Returns the time
    of the first edge after t_change, the time of the edge that opens the
    settled run, and the settled frequency. The settled run must reach back
    before those last periods, or the waveform does not show settling at all.
    """
    if not tol > 0.0:
        raise MeasureError(f"tolerance {tol:g} is not positive")
    if tail < 2:
        raise MeasureError(f"tail must be 2 periods or more, not {tail}")
    edges = np.asarray(edges, dtype=float)
    after = edges[edges > t_change]
    if len(after) < 2 * tail + 1:
        raise MeasureError(
            f"{len(after)} edges after {t_change:g} s, {2 * tail + 1} needed")

    periods = np.diff(after)
    settled = float(np.mean(periods[-tail:]))
    off = np.abs(periods / settled - 1.0) > tol
    first = int(np.nonzero(off)[0][-1]) + 1 if np.any(off) else 0
    if first > len(periods) - 2 * tail:
        raise MeasureError(
            f"periods stay within {tol:g} only from {after[first]:g} s, "
            f"too close to the end of the waveform to call settled")
    return float(after[0]), float(after[first]), 1.0 / settled


# -----------------------------------------------------------------------------
# Best-fit nonlinearity
# -----------------------------------------------------------------------------

def best_fit_residuals(vin, f):
    """Residuals of f about its least-squares line f = a + b*vin."""
    vin = np.asarray(vin, dtype=float)
    f = np.asarray(f, dtype=float)
    if vin.shape != f.shape or vin.ndim != 1:
        raise MeasureError("vin and f must be lists of equal length")
    if len(vin) < 3:
        raise MeasureError(f"{len(vin)} points, a best-fit error needs 3 or more")
    if np.ptp(vin) <= 0.0:
        raise MeasureError("every point has the same vin")

    design = np.column_stack([np.ones_like(vin), vin])
    (offset, slope), *_ = np.linalg.lstsq(design, f, rcond=None)
    return f - (offset + slope * vin)


def best_fit_worst(vin, f, f_fs):
    """Index and signed residual (% of f_fs) of the point farthest from the line."""
    if not f_fs > 0.0:
        raise MeasureError(f"full-scale frequency {f_fs:g} Hz is not positive")
    residual_pct = 100.0 * best_fit_residuals(vin, f) / f_fs
    worst = int(np.argmax(np.abs(residual_pct)))
    return worst, float(residual_pct[worst])


def best_fit_error_pct(vin, f, f_fs):
    """Largest absolute residual about the best-fit line, in % of f_fs."""
    _, signed = best_fit_worst(vin, f, f_fs)
    return abs(signed)


# -----------------------------------------------------------------------------
# Windows file
# -----------------------------------------------------------------------------

def read_windows(path):
    """Rows of (vin, t_start, t_stop) from a CSV with that header."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            rows = [row for row in reader if any(field.strip() for field in row)]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    if not rows:
        raise MeasureError(f"{path} is empty")
    header = [field.strip() for field in rows[0]]
    if header != ["vin", "t_start", "t_stop"]:
        raise MeasureError(f"{path}: header must be vin,t_start,t_stop, not {','.join(header)}")

    windows = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, 3 needed")
        try:
            vin, t_start, t_stop = (float(field) for field in row)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable line") from None
        if not all(math.isfinite(value) for value in (vin, t_start, t_stop)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if not t_stop > t_start:
            raise MeasureError(f"{path}:{number}: t_stop is not after t_start")
        windows.append((vin, t_start, t_stop))

    if not windows:
        raise MeasureError(f"{path} has no windows")
    return windows


def staircase_windows(t, level, skip, flat=1e-6, shortest=50e-9, merge=1e-3):
    """Rows of (vin, t_start, t_stop) from a stepped input level.

    A plateau is a run of samples that move by at most `flat` from one to the
    next and that lasts at least `shortest`; plateaus within `merge` of each
    other are one level. A step's time is where the level crosses the middle
    of the two plateaus around it. Each window opens `skip` after a step (or
    after the first sample) and closes at the next step (or at the last
    sample), and its vin is the plateau's median level.
    """
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float)
    if t.shape != level.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("time and level must be lists of equal length, 2 or more")
    if not skip >= 0.0:
        raise MeasureError(f"skip {skip:g} s is negative")

    still = np.abs(np.diff(level)) <= flat
    runs, first = [], 0
    for index, joined in enumerate(still):
        if not joined:
            runs.append((first, index))
            first = index + 1
    runs.append((first, len(level) - 1))
    runs = [(first, last) for first, last in runs if t[last] - t[first] >= shortest]
    if not runs:
        raise MeasureError("the level has no plateau")

    plateaus = []
    for first, last in runs:
        value = float(np.median(level[first:last + 1]))
        if plateaus and abs(value - plateaus[-1][2]) <= merge:
            plateaus[-1] = (plateaus[-1][0], last, plateaus[-1][2])
        else:
            plateaus.append((first, last, value))

    crossings = []
    for (_, end, low), (begin, _, high) in zip(plateaus, plateaus[1:]):
        middle = 0.5 * (low + high)
        times, values = t[end:begin + 1], level[end:begin + 1]
        passed = values >= middle if high > low else values <= middle
        index = int(np.argmax(passed))
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        crossings.append(float(t0 + (middle - v0) * (t1 - t0) / (v1 - v0)))

    starts = [float(t[0])] + crossings
    stops = crossings + [float(t[-1])]
    windows = []
    for (_, _, value), t_start, t_stop in zip(plateaus, starts, stops):
        if not t_stop > t_start + skip:
            raise MeasureError(f"level {value:g} V lasts {t_stop - t_start:g} s, "
                               f"not more than the skip of {skip:g} s")
        windows.append((value, t_start + skip, t_stop))
    return windows


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------

FULL_SCALE_VIN = 1.0


def check_span(t, t_start, t_stop):
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s is outside the waveform ({t[0]:g} to {t[-1]:g} s)")


STEP_SKIP = 0.2e-6
LEVEL_DIGITS = 6


def measure_nl(data_path, windows_path, threshold, column=1, periods=3, level_column=None):
    """Best-fit nonlinearity from fixed windows, or from the input level.

    With no windows file the data must hold the input level in
    `level_column`, and each step of it opens a window.
    """
    if windows_path is None:
        if level_column is None:
            raise MeasureError("neither a windows file nor a level column is given")
        names, data = read_table(data_path)
        for wanted in (column, level_column):
            if wanted < 1 or len(names) < wanted + 1:
                raise MeasureError(f"{data_path} has {len(names) - 1} value columns, "
                                   f"column {wanted} asked")
        t, v = data[:, 0], data[:, column]
        windows = [(round(vin, LEVEL_DIGITS), start, stop) for vin, start, stop
                   in staircase_windows(t, data[:, level_column], STEP_SKIP)]
    else:
        t, v = read_waveform(data_path, column)
        windows = read_windows(windows_path)
    for _, t_start, t_stop in windows:
        check_span(t, t_start, t_stop)
    edges = rising_edges(t, v, threshold)

    vin = np.array([window[0] for window in windows])
    f = np.array([mean_frequency(edges, t_start, t_stop, periods)
                  for _, t_start, t_stop in windows])

    full_scale = np.nonzero(np.isclose(vin, FULL_SCALE_VIN, rtol=0.0, atol=1e-9))[0]
    if len(full_scale) != 1:
        raise MeasureError(f"{len(full_scale)} windows at vin = {FULL_SCALE_VIN:g} V, exactly 1 needed")
    f_fs = float(f[full_scale[0]])

    worst, signed_pct = best_fit_worst(vin, f, f_fs)

    results = []
    for number, (level, frequency) in enumerate(zip(vin, f), start=1):
        results.append((f"nlf_{number:02d}", frequency))
        results.append((f"nlvin_{number:02d}", level))
    results += [
        ("f_fs_hz",      f_fs),
        ("nl_pct_fs",    abs(signed_pct)),
        ("nl_worst_vin", vin[worst]),
    ]
    return results


def measure_freq(data_path, t_start, t_stop, threshold, column=1, periods=3):
    t, v = read_waveform(data_path, column)
    check_span(t, t_start, t_stop)
    edges = rising_edges(t, v, threshold)
    return [("f_hz", mean_frequency(edges, t_start, t_stop, periods))]


def measure_settle(data_path, t_change, threshold, tol, column=1, tail=5):
    t, v = read_waveform(data_path, column)
    check_span(t, t_change, t_change)
    edges = rising_edges(t, v, threshold)
    first, settled, f_settled = settle_time(edges, t_change, tol, tail)
    return [
        ("t_first_us",   (first - t_change) * 1e6),
        ("t_settle_us",  (settled - t_change) * 1e6),
        ("f_settled_hz", f_settled),
    ]


def measure_wakeup(data_path, t_start, threshold, tol, column=1, pd_column=2, tail=5):
    t, v = read_waveform(data_path, column)
    _, pd = read_waveform(data_path, pd_column)
    check_span(t, t_start, t_start)

    # power-down from the PD column: its first rise after t_start, then its fall
    pd_rises = rising_edges(t, pd, threshold)
    pd_rises = pd_rises[pd_rises > t_start]
    if len(pd_rises) == 0:
        raise MeasureError(f"PD does not rise after {t_start:g} s")
    t_pd = float(pd_rises[0])
    pd_falls = rising_edges(t, -pd, -threshold)
    pd_falls = pd_falls[pd_falls > t_pd]
    if len(pd_falls) == 0:
        raise MeasureError(f"PD rises at {t_pd:g} s and is not released")
    t_release = float(pd_falls[0])

    edges = rising_edges(t, v, threshold)
    if np.any((edges > t_pd) & (edges < t_release)):
        raise MeasureError(f"output rises in power-down, {t_pd:g} to {t_release:g} s")

    # the run before power-down must itself show settling
    try:
        _, _, f_before = settle_time(edges[edges < t_pd], t_start, tol, tail)
    except MeasureError as error:
        raise MeasureError(f"before power-down: {error}") from None
    first, settled, f_after = settle_time(edges, t_release, tol, tail)
    return [
        ("t_pd_us",           t_pd * 1e6),
        ("t_release_us",      t_release * 1e6),
        ("f_before_hz",       f_before),
        ("t_first_us",        (first - t_release) * 1e6),
        ("t_settle_us",       (settled - t_release) * 1e6),
        ("f_settled_hz",      f_after),
        ("period_change_ppm", (f_before / f_after - 1.0) * 1e6),
    ]


def print_results(tool, results, digits):
    """Print name = value lines; a value that is not finite prints none and fails."""
    for name, value in results:
        if not math.isfinite(value):
            print(f"{tool}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in results:
        print(f"{name} = {value:.{digits}g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure VFC output frequency and nonlinearity.")
    commands = parser.add_subparsers(dest="command", required=True)

    nl = commands.add_parser("nl", help="best-fit nonlinearity over input levels")
    nl.add_argument("data")
    nl.add_argument("windows", nargs="?",
                    help="CSV of vin,t_start,t_stop; without it the level column sets them")
    nl.add_argument("--level-column", type=int, default=2,
                    help="input level column after time, used when no windows file is given")

    freq = commands.add_parser("freq", help="mean frequency in one window")
    freq.add_argument("data")
    freq.add_argument("t_start", type=float)
    freq.add_argument("t_stop", type=float)

    settle = commands.add_parser("settle", help="time for the period to settle after a change")
    settle.add_argument("data")
    settle.add_argument("t_change", type=float)

    wakeup = commands.add_parser(
        "wakeup", help="settling after power-down, and the settled period against the one before")
    wakeup.add_argument("data")
    wakeup.add_argument("t_start", type=float, help="start of the run read before power-down")
    wakeup.add_argument("--pd-column", type=int, required=True,
                        help="column of PD, counted from 1 like --column")

    for command in (settle, wakeup):
        command.add_argument("--tol", type=float, required=True,
                             help="largest relative deviation of a settled period")
        command.add_argument("--tail", type=int, default=5,
                             help="last periods whose mean is the settled period")

    for command in (nl, freq, settle, wakeup):
        command.add_argument("--threshold", type=float, required=True)
        command.add_argument("--column", type=int, default=1,
                             help="value column after time, counted from 1")
        if command in (nl, freq):
            command.add_argument("--periods", type=int, default=3)

    args = parser.parse_args(argv)
    try:
        if args.command == "nl":
            results = measure_nl(args.data, args.windows, args.threshold, args.column,
                                 args.periods, args.level_column)
        elif args.command == "settle":
            results = measure_settle(args.data, args.t_change, args.threshold, args.tol,
                                     args.column, args.tail)
        elif args.command == "wakeup":
            results = measure_wakeup(args.data, args.t_start, args.threshold, args.tol,
                                     args.column, args.pd_column, args.tail)
        else:
            results = measure_freq(args.data, args.t_start, args.t_stop, args.threshold,
                                   args.column, args.periods)
    except MeasureError as error:
        print(f"vfcmeasure: {error}", file=sys.stderr)
        return 1

    return print_results("vfcmeasure", results, 9)


if __name__ == "__main__":
    sys.exit(main())
