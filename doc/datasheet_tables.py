#!/usr/bin/env python3
# =============================================================================
# datasheet_tables.py    Datasheet tables from a sign-off run
# =============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["typ", "slow_cold", "fast_hot"]

# -----------------------------------------------------------------------------
# Row groups of the datasheet
# -----------------------------------------------------------------------------

GROUPS = [
    ("Conversion", ["full_scale", "nonlinearity", "nonlinearity_stretch", "transfer_mid",
                    "ref_test", "overrange", "overrange_ratio", "supply_current", "model_agreement",
                    "noise_stretch"]),
    ("Start-up and recovery", ["ref_startup", "powerup_settle", "tsel_recovery"]),
    ("Integrator amplifier", ["amp_gain", "amp_phase_margin", "amp_offset"]),
    ("Packet in the whole circuit", ["packet_vg_high", "packet_vg_low", "packet_bottom_plate",
                                     "packet_tos", "packet_gap_12", "packet_gap_31"]),
    ("Comparator and one-shot", ["comp_hysteresis", "comp_delay", "comp_current",
                                 "comp_hysteresis_mismatch", "os_pulse", "os_gap_12",
                                 "os_gap_31", "os_s3_after_s4", "os_hold_off", "os_recharge",
                                 "os_fmax", "os_current", "os_gap_12_cold", "os_gap_31_cold",
                                 "os_pulse_mismatch", "os_gap_12_mismatch", "os_gap_31_mismatch",
                                 "os_s3_after_s4_mismatch"]),
    ("Switches, test ties and level shifter", ["vin_gate_ron", "vin_gate_ron_change",
                                               "vin_gate_ron_change_hot", "test_ground_x",
                                               "test_ground_vin_current", "ls_current"]),
    ("Power-down and unpowered input", ["standby_current", "standby_vin_current",
                                        "standby_vref_current", "counter_leakage",
                                        "vddl_loss_current", "wakeup_settle", "wakeup_long_period",
                                        "wakeup_long_vg_high", "wakeup_long_vg_low",
                                        "wakeup_low_settle", "brownout_current",
                                        "pd_release_high_vdda", "pd_release_vddl", "pd_vin_current",
                                        "pd_s4_open", "vin_current_unpowered"]),
    ("Input selection edges", ["mux_in_open_to_ground", "mux_in_open_to_ref", "mux_in_open_pd",
                               "mux_ref_open_to_in", "mux_ref_open_to_ground", "mux_ref_open_pd"]),
    ("Gain trim", ["trim_step", "trim_monotonic", "trim_gate_ron_change", "trim_leakage",
                   "trim_range_fast", "trim_range_slow", "trim_full_scale", "trim_tempco",
                   "transfer_mid_code0", "transfer_mid_code127"]),
    ("Test counter", ["counter_bench", "counter_reset", "counter_agreement",
                      "counter_setup_slack", "counter_hold_slack", "counter_routing"]),
]

# What a command bench simulates, where no deck can be read
COMMAND_SOURCE = {
    "model": "model, parameters from transistors",
    "trim_chain": "Rin chain by DC, transistors",
    "trim": "Rin chain by DC and whole circuit, transistors",
    "tempco": "Rin chain by DC and whole circuit, transistors",
    "counter_tb": "RTL and gates in Icarus",
    "counter_flow": "OpenROAD",
}


class TableError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_toml(path, root="."):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing configuration {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    for name in ([data["include"]] if isinstance(data.get("include"), str)
                 else data.get("include", [])):
        included = read_toml(Path(root) / name, root)
        for key in ("spec", "bench"):
            data[key] = included.get(key, []) + data.get(key, [])
    return data


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value {record['value']!r} "
                                 f"of row {record['row']}")
            values.setdefault(record["row"], []).append((record["where"], number))
    return values


def read_status(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing sign-off table {path}")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise TableError(f"{path}: unreadable line {line!r}")
        status[cells[0]] = cells[7].replace(" on the schematic", "")
    if not status:
        raise TableError(f"{path} has no rows")
    return status


def read_pending(path):
    rows = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        match = re.fullmatch(r"[^:]+:spec:(\S+)", key)
        if match:
            rows.add(match.group(1))
    return rows


# -----------------------------------------------------------------------------
# Source of each figure
# -----------------------------------------------------------------------------

def bench_source(bench, root, extracted_cells):
    name = bench["name"]
    if "deck" not in bench:
        return COMMAND_SOURCE.get(name, "command")
    deck = Path(root) / bench["deck"].replace("$nl_deck", "nl")
    if not deck.is_file():
        raise TableError(f"missing deck {deck}")
    text = deck.read_text()
    whole = "fixture.inc" in text or "design/vfc.spice" in text
    if whole or any(cell in text for cell in extracted_cells):
        return "extracted vfc_amp"
    return "schematic"


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"≥ {spec['min']:g}"
    else:
        text = f"≤ {spec['max']:g}"
    return f"{text} {unit}".strip()


def cells_of(spec, records):
    cells = {corner: "–" for corner in CORNERS}
    if spec.get("samples"):
        numbers = sorted(value for _, value in records)
        if numbers:
            low, high = numbers[0], numbers[-1]
            cells["typ"] = number(low) if low == high else f"{number(low)} to {number(high)}"
        return cells
    for where, value in records:
        corner = where.split()[0].rstrip(",")
        if corner not in cells:
            raise TableError(f"row {spec['name']}: unknown corner in {where!r}")
        moved = where[len(corner):].strip(" ,")
        cells[corner] = number(value) + (f" ({moved})" if moved else "")
    return cells


def status_of(spec, status, pending):
    about = spec.get("about", spec["name"])
    if about not in status:
        raise TableError(f"row {spec['name']} is not in the sign-off table")
    text = status[about]
    if spec["name"] in pending:
        text += ", pending"
    return text


def grid(header, rows):
    widths = [max(len(str(line[i])) for line in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(),
           rule]
    for line in rows:
        out.append(" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def build(config, values, status, pending, root, run, groups=GROUPS):
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    extracted = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    grouped = {name for _, names in groups for name in names}
    missing = sorted(set(specs) - grouped)
    if missing:
        raise TableError(f"rows without a datasheet group: {', '.join(missing)}")

    lines = [".. Generated by doc/datasheet_tables.py from the sign-off run named below;",
             "   edit the generator, not this file.", "",
             f"The figures come from {run}.", ""]
    header = ["Parameter", "Limit", "typ", "slow_cold", "fast_hot", "Source", "Status"]
    for title, names in groups:
        rows = []
        for name in names:
            spec = specs.get(name)
            if spec is None:
                raise TableError(f"group {title} names an unknown row {name}")
            bench = benches.get(spec["figure"].split(".")[0])
            if bench is None and name not in pending:
                raise TableError(f"row {name} has no bench {spec['figure'].split('.')[0]}")
            cells = cells_of(spec, values.get(name, []))
            rows.append([spec.get("about", name).replace("|", "\\|"), limit(spec), cells["typ"],
                         cells["slow_cold"], cells["fast_hot"],
                         bench_source(bench, root, extracted) if bench else "not built",
                         status_of(spec, status, pending)])
        lines += [f"**{title}**", ""] + grid(header, rows) + [""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Tester's expected counts
# -----------------------------------------------------------------------------

def expected_counts(values, band_mhz, clocks_mhz=(10.0, 50.0)):
    full_scale = dict((where, value) for where, value in values.get("full_scale", []))
    ref_error = dict((where, value) for where, value in values.get("ref_test", []))
    for corner in CORNERS:
        if corner not in full_scale or corner not in ref_error:
            raise TableError(f"full_scale or ref_test has no value at {corner}")
    low = min(full_scale[c] * (1 + ref_error[c] / 100) for c in CORNERS)
    high = max(full_scale[c] * (1 + ref_error[c] / 100) for c in CORNERS)
    typical = full_scale["typ"] * (1 + ref_error["typ"] / 100)

    # A count can read one low or one high of its mean, whatever the phase.
    header = ["WSEL", "CLK (MHz)", "Window (us)", "Count at typ", "Lowest corner",
              "Highest corner", "Pass band"]
    rows = []
    for wsel in range(4, 16):
        for clock in clocks_mhz:
            window_us = (1 << wsel) / clock
            band = (math.floor(band_mhz[0] * window_us), math.ceil(band_mhz[1] * window_us))
            rows.append([wsel, f"{clock:g}", f"{window_us:.4g}", f"{typical * window_us:.1f}",
                         f"{low * window_us:.1f}", f"{high * window_us:.1f}",
                         f"{band[0]} to {band[1]}"])
    return "\n".join(grid(header, rows)), typical, low, high


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--signoff", default="build/signoff/vfc")
    parser.add_argument("--config", default="signoff/vfc.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/characteristics.rst")
    parser.add_argument("--counts", default="doc/tester_counts.rst")
    args = parser.parse_args(argv)

    try:
        run_folder = Path(args.signoff)
        values = read_values(run_folder / "spec" / "values.csv")
        text = build(read_toml(Path(args.root) / args.config, args.root), values, read_status(run_folder / "spec" / "table.md"),
                     read_pending(args.pending), args.root, args.run)
        config = read_toml(Path(args.root) / args.config, args.root)
        full_scale = next((spec for spec in config.get("spec", [])
                           if spec["name"] == "full_scale"), None)
        if full_scale is None or "min" not in full_scale or "max" not in full_scale:
            raise TableError("no full_scale row with both limits")
        counts, typical, low, high = expected_counts(
            values, (full_scale["min"], full_scale["max"]))
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    Path(args.counts).write_text(
        ".. Generated by doc/datasheet_tables.py; edit the generator, not this file.\n\n"
        + counts + "\n")
    print(f"reference tie: {typical:.6g} MHz at typ, {low:.6g} to {high:.6g} MHz over corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
