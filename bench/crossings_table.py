#!/usr/bin/env python3
# ============================================================================
# crossings_table.py   figures of the crossing runs as a Markdown table
# ============================================================================
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_crossings import ConfigError, load_with_includes  # noqa: E402


class RunError(Exception):
    pass


# ---- one run ---------------------------------------------------------------
def read_run(path, bench):
    """Command, figures in printed order, and exit status of one captured run."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise RunError(f"{path}: not found")

    command = None
    status = None
    figures = None
    for line in lines:
        if line.startswith("$ "):
            command = line[2:].strip()
        elif line.startswith("exit "):
            status = int(line.split()[1])
        elif line.startswith(bench + " ") and ": " in line and figures is None:
            figures = {}
            for pair in line.split(": ", 1)[1].split(", "):
                name, equals, text = pair.partition("=")
                try:
                    value = float(text)
                except ValueError:
                    value = None
                if not equals or not name or value is None or math.isnan(value):
                    raise RunError(f"{path}: can't read '{pair}'")
                figures[name] = value

    if command is None or status is None:
        raise RunError(f"{path}: no command or exit line")
    return command, figures, status


# ---- limits ----------------------------------------------------------------
def limits_by_figure(config, root):
    limits = {}
    for table in load_with_includes(Path(config), Path(root)):
        for row in table.get("spec", []):
            parts = []
            if "min" in row:
                parts.append(f"≥ {row['min']:g}")
            if "max" in row:
                parts.append(f"≤ {row['max']:g}")
            text = " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")
            text = f"{text} ({row['name']})"
            limits.setdefault(row["figure"], []).append(text)
    return {figure: "; ".join(texts) for figure, texts in limits.items()}


# ---- table -----------------------------------------------------------------
def number(value):
    return f"{value:.4g}"


def build_table(folder, crossings, benches, limits):
    folder = Path(folder)
    commands = {}
    figures = {}
    problems = []
    for bench in benches:
        for crossing in crossings:
            path = folder / crossing / f"{bench}.txt"
            try:
                command, found, status = read_run(path, bench)
            except RunError as error:
                problems.append(str(error))
                continue
            commands[(crossing, bench)] = (command, status)
            if found is None:
                problems.append(f"{path}: the run printed no figures (exit {status})")
                continue
            for name, value in found.items():
                figures.setdefault((bench, name), {})[crossing] = value

    lines = ["| Bench | Figure | " + " | ".join(crossings) + " | Limit |",
             "|---|---|" + "---|" * len(crossings) + "---|"]
    for bench in benches:
        names = [name for (row_bench, name) in figures if row_bench == bench]
        if not names:
            cells = ["failed"] * len(crossings)
            lines.append(f"| {bench} | – | " + " | ".join(cells) + " | – |")
            continue
        for name in names:
            values = figures[(bench, name)]
            cells = [number(values[c]) if c in values else "failed" for c in crossings]
            limit = limits.get(f"{bench}.{name}", "–")
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + f" | {limit} |")

    command_lines = ["| Crossing | Bench | Command | Exit |", "|---|---|---|---|"]
    for (crossing, bench), (command, status) in commands.items():
        command_lines.append(f"| {crossing} | {bench} | `{command}` | {status} |")

    text = "\n".join(lines) + "\n\nThe runs were made with these commands.\n\n" + "\n".join(command_lines) + "\n"
    if problems:
        text += "\nThese runs gave no figures:\n\n" + "\n".join(f"- {p}" for p in problems) + "\n"
    return text, problems


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="build/crossings, with CROSSING/BENCH.txt in it")
    parser.add_argument("--crossings", nargs="+", required=True, help="in column order")
    parser.add_argument("--benches", nargs="+", required=True, help="in row order")
    parser.add_argument("--config", default="signoff/vfc.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    crossings, benches = args.crossings, args.benches
    try:
        limits = limits_by_figure(args.config, args.root)
    except ConfigError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    text, problems = build_table(args.folder, crossings, benches, limits)
    Path(args.out).write_text(text)
    for problem in problems:
        print(f"crossings_table: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
