#!/usr/bin/env python3
# =============================================================================
# vddlsteps.py    Macro state and IDDA at each VDDL step
# =============================================================================

import argparse
import math
import sys

import numpy as np

from vfcmeasure import MeasureError, read_table, rising_edges

COLUMNS = ("v(vdda)", "v(vddl)", "i(vdda)", "v(xdut.pdh)", "v(fout)")
GUARD = 20e-9


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def window_mean(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.6g} and {stop:.6g} s")
    times, values = t[inside], y[inside]
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2.0)
    return float(area / (times[-1] - times[0]))


def state(pdh, vdda):
    """Power-down state from PDH over a window: off, on or between."""
    if np.min(pdh) > 0.9 * vdda:
        return "off"
    if np.max(pdh) < 0.1 * vdda:
        return "on"
    return "between"


def measure_steps(t, columns, step, count, tail):
    vdda_wave, vddl_wave, idda_wave, pdh_wave, fout_wave = columns
    if count * step > t[-1] * (1 + 1e-9):
        raise MeasureError(f"{count} steps of {step:.6g} s need {count * step:.6g} s, "
                           f"the data ends at {t[-1]:.6g} s")

    steps = []
    for index in range(count):
        stop = (index + 1) * step - GUARD
        start = stop - tail
        inside = (t >= start) & (t <= stop)
        vdda = window_mean(t, vdda_wave, start, stop)
        vddl = window_mean(t, vddl_wave, start, stop)
        idda = -window_mean(t, idda_wave, start, stop)

        edges = rising_edges(t[inside], fout_wave[inside], vddl / 2)
        frequency = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 2 else 0.0
        steps.append({"vddl": vddl, "idda": idda, "state": state(pdh_wave[inside], vdda),
                      "frequency": frequency})

    for previous, current in zip(steps, steps[1:]):
        current["direction"] = "down" if current["vddl"] < previous["vddl"] else "up"
    steps[0]["direction"] = "start"
    return steps


def thresholds(steps):
    """VDDL of the first step down that is off, and of the first step up after it that is on."""
    off = next((k for k, s in enumerate(steps) if s["direction"] == "down" and s["state"] == "off"),
               None)
    if off is None:
        raise MeasureError("the macro never powered down on the way down")
    on = next((k for k, s in enumerate(steps) if k > off and s["direction"] == "up"
               and s["state"] == "on"), None)
    if on is None:
        raise MeasureError("the macro never came back on the way up")
    return steps[off]["vddl"], steps[on]["vddl"]


def table(steps):
    lines = ["| Step | Direction | VDDL (V) | State | IDDA (uA) | FOUT (MHz) |",
             "|---:|---|---:|---|---:|---:|"]
    for number, s in enumerate(steps, start=1):
        lines.append(f"| {number} | {s['direction']} | {s['vddl']:.3f} | {s['state']} | "
                     f"{s['idda'] * 1e6:.3f} | {s['frequency'] / 1e6:.4f} |")
    return "\n".join(lines) + "\n"


def measure(path, step, count, tail):
    names, data = read_table(path)
    index = {name.lower(): number for number, name in enumerate(names)}
    missing = [name for name in COLUMNS if name not in index]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    columns = [data[:, index[name]] for name in COLUMNS]
    return measure_steps(data[:, 0], columns, step, count, tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="State, IDDA and FOUT at each VDDL step.")
    parser.add_argument("data", help="wrdata file with v(vdda), v(vddl), i(vdda), v(xdut.pdh), v(fout)")
    parser.add_argument("--step", type=float, required=True, help="duration of each level in s")
    parser.add_argument("--count", type=int, required=True, help="number of levels")
    parser.add_argument("--tail", type=float, default=3e-6, help="last part of each level read, in s")
    parser.add_argument("--table", help="markdown table written here")
    args = parser.parse_args(argv)

    if not 0.0 < args.tail <= args.step:
        print("vddlsteps: --tail must lie within --step", file=sys.stderr)
        return 1
    try:
        steps = measure(args.data, args.step, args.count, args.tail)
        off, on = thresholds(steps)
    except MeasureError as error:
        print(f"vddlsteps: {error}", file=sys.stderr)
        return 1

    if not all(math.isfinite(s["idda"]) for s in steps):
        print("vddlsteps: an IDDA is not finite", file=sys.stderr)
        return 1
    if args.table:
        with open(args.table, "w") as handle:
            handle.write(table(steps))

    print(f"vddl_off_v = {off:.4g}")
    print(f"vddl_on_v = {on:.4g}")
    idda_between = [s["idda"] for s in steps if off < s["vddl"] < 1.08 + 1e-3]
    if idda_between:
        print(f"idda_between_max_ua = {max(idda_between) * 1e6:.4g}")
    print(f"idda_off_max_ua = {max(s['idda'] for s in steps if s['state'] == 'off') * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
