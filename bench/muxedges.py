#!/usr/bin/env python3
# =============================================================================
# muxedges.py    Charge from VIN and VREF at input-mux edges
# =============================================================================

import argparse
import sys

import numpy as np

from vfcmeasure import MeasureError, print_results, read_table

COLUMNS = ("v(tsel0)", "v(tsel1)", "v(pdb)", "i(vins)", "i(vrefs)")
SOURCES = (("vin", "i(vins)"), ("vref", "i(vrefs)"))

MERGE = 20e-9
LEAD = 20e-9
SPAN = 400e-9
BEFORE = 200e-9
AFTER = 100e-9


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(t, v, threshold):
    """Times at which v passes threshold, interpolated, and whether it rose."""
    above = v >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), above[index + 1]


def code_at(t, tsel0, tsel1, time, threshold):
    bit0 = np.interp(time, t, tsel0) >= threshold
    bit1 = np.interp(time, t, tsel1) >= threshold
    return f"{int(bit1)}{int(bit0)}"


def find_events(t, tsel0, tsel1, pdb, threshold, start):
    """Named edges after start: TSEL changes and PD edges, seen at PDB."""
    bit_times = np.sort(np.concatenate([crossings(t, tsel0, threshold)[0],
                                        crossings(t, tsel1, threshold)[0]]))
    bit_times = bit_times[bit_times >= start]

    events = []
    group = []
    for time in bit_times:
        if group and time - group[-1] > MERGE:
            events.append(tsel_event(t, tsel0, tsel1, group, threshold))
            group = []
        group.append(time)
    if group:
        events.append(tsel_event(t, tsel0, tsel1, group, threshold))

    # PDB falls when power-down is asserted
    pd_times, pd_rose = crossings(t, pdb, threshold)
    for time, rose in zip(pd_times, pd_rose):
        if time < start:
            continue
        code = code_at(t, tsel0, tsel1, time, threshold)
        events.append((time, f"pd_{'fall' if rose else 'rise'}_{code}"))

    events.sort()
    names = [name for _, name in events]
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"edge {name} occurs {names.count(name)} times")
    for (first, name), (second, other) in zip(events, events[1:]):
        if second - first < LEAD + SPAN + AFTER + BEFORE:
            raise MeasureError(f"edges {name} and {other} are {second - first:.3g} s apart, "
                               "closer than their windows")
    return events


def tsel_event(t, tsel0, tsel1, group, threshold):
    before = code_at(t, tsel0, tsel1, group[0] - MERGE, threshold)
    after = code_at(t, tsel0, tsel1, group[-1] + MERGE, threshold)
    if before == after:
        raise MeasureError(f"TSEL glitch at {group[0]:.6g} s leaves the code at {before}")
    return group[0], f"tsel_{before}_{after}"


# -----------------------------------------------------------------------------
# Charge and peak
# -----------------------------------------------------------------------------

def integral(t, y, start, stop):
    """Trapezoidal integral of a sampled y over [start, stop]."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2.0))


def edge_charge(t, drawn, time):
    """Charge and peak current drawn at one edge, above the settled currents.

    The current settled before the edge is taken off up to the edge, and the
    current settled after it from then on.
    """
    start = time - LEAD
    stop = time + SPAN
    if start - BEFORE < t[0] or stop + AFTER > t[-1]:
        raise MeasureError(f"the window of the edge at {time:.6g} s leaves the data")

    base_before = integral(t, drawn, start - BEFORE, start) / BEFORE
    base_after = integral(t, drawn, stop, stop + AFTER) / AFTER
    charge = (integral(t, drawn, start, time) - base_before * LEAD
              + integral(t, drawn, time, stop) - base_after * SPAN)

    inside = (t >= start) & (t <= stop)
    base = np.where(t[inside] < time, base_before, base_after)
    peak = float(np.max(np.abs(drawn[inside] - base))) if inside.any() else 0.0
    return charge, peak


def measure(path, start):
    names, data = read_table(path)
    index = {name.lower(): number for number, name in enumerate(names)}
    missing = [name for name in COLUMNS if name not in index]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    t = data[:, 0]
    tsel0, tsel1, pdb = (data[:, index[name]] for name in COLUMNS[:3])
    threshold = 0.5 * float(np.max(pdb))
    if threshold <= 0.0:
        raise MeasureError(f"{path}: PDB never rises")

    events = find_events(t, tsel0, tsel1, pdb, threshold, start)
    if not events:
        raise MeasureError(f"{path} holds no edge after {start:.6g} s")

    results = []
    for time, name in events:
        for source, column in SOURCES:
            drawn = -data[:, index[column]]
            charge, peak = edge_charge(t, drawn, time)
            results.append((f"{name}_{source}_pc", charge * 1e12))
            results.append((f"{name}_{source}_peak_ua", peak * 1e6))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Charge and peak current from VIN and VREF at each TSEL and PD edge.")
    parser.add_argument("data", help="wrdata file with v(tsel0), v(tsel1), v(pdb), i(vins), i(vrefs)")
    parser.add_argument("--start", type=float, required=True,
                        help="time in s before which edges are start-up and not measured")
    args = parser.parse_args(argv)

    try:
        results = measure(args.data, args.start)
    except MeasureError as error:
        print(f"muxedges: {error}", file=sys.stderr)
        return 1

    return print_results("muxedges", results, 6)


if __name__ == "__main__":
    sys.exit(main())
