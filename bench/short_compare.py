#!/usr/bin/env python3
# ============================================================================
# short_compare.py   short decks against their long forms
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vfc.toml"
CORNERS = ["typ", "slow_cold", "fast_hot"]


class CompareError(Exception):
    pass


# ---- what is compared -------------------------------------------------------
# Each pair is the bench as signed off and its long form. signoff sim runs
# every variant of a bench that a row asks for at the corner, so each run
# names its setting: "temp" is the corner's own temperature. A tolerance is
# ("rel", fraction) for times and frequencies, or ("abs", value) in the
# figure's unit, one hundredth of the row's limit unless noted.
PAIRS = [
    {"bench": "nl", "long": "nl_long", "corners": CORNERS, "at": [],
     "figures": {"nl_pct_fs": ("abs", 0.001), "f_fs_hz": ("rel", 0.01)}},
    {"bench": "fs", "long": "fs_long", "corners": CORNERS, "at": [],
     "figures": {"f_fs_mhz": ("rel", 0.01), "f_1v2_mhz": ("rel", 0.01),
                 "f_ratio_1v2": ("abs", 0.011), "tos_ns": ("rel", 0.01),
                 "gap12_ns": ("rel", 0.01), "gap31_ns": ("rel", 0.01),
                 "vg_max_mv": ("abs", 0.5), "vg_min_mv": ("abs", 0.5),
                 "cb_min_mv": ("abs", 2.0), "vg_open_mv": ("abs", 0.5)}},
    {"bench": "transfer", "long": "transfer_long", "corners": ["typ"],
     "at": [["code=64"], ["code=0"], ["code=127"]],
     "figures": {"mid_err_pct_fs": ("abs", 0.001), "f_fs_mhz": ("rel", 0.01),
                 "f_half_mhz": ("rel", 0.01)}},
    {"bench": "testmode", "long": "testmode_long", "corners": CORNERS, "at": [],
     "figures": {"ref_err_pct_fs": ("abs", 0.001), "f_vin_mhz": ("rel", 0.01),
                 "f_ref_mhz": ("rel", 0.01), "x_gnd_mv": ("abs", 0.01),
                 "iin_gnd_na": ("abs", 0.1)}},
    {"bench": "supply", "long": "supply_long", "corners": ["typ"], "at": [],
     "figures": {"idd_ua": ("abs", 4.0), "idda_ua": ("abs", 4.0), "iddl_ua": ("abs", 4.0)}},
    {"bench": "recovery", "long": "recovery_long", "corners": CORNERS, "at": ["vdd=3.6"],
     "figures": {"t_settle_us": ("rel", 0.01), "f_settled_hz": ("rel", 0.01)}},
    {"bench": "powerup", "long": "powerup_long", "corners": CORNERS, "at": [],
     "figures": {"t_settle_us": ("rel", 0.01), "f_settled_hz": ("rel", 0.01)}},
    {"bench": "comp_tb", "long": "comp_tb_long", "corners": CORNERS, "at": [],
     "figures": {"hyst_mv": ("abs", 0.3), "tpd_ns": ("rel", 0.01), "icomp_ua": ("abs", 0.4)}},
    {"bench": "oneshot_tb", "long": "oneshot_tb_long", "corners": CORNERS, "at": "temp",
     "figures": {"tos_ns": ("rel", 0.01), "gap12_ns": ("rel", 0.01), "gap31_ns": ("rel", 0.01),
                 "lag23_ns": ("rel", 0.01), "hold_ns": ("rel", 0.01), "ph1_ns": ("rel", 0.01),
                 "fmax_mhz": ("rel", 0.01), "ios_ua": ("abs", 0.15)}},
    {"bench": "vin_unpowered", "long": "vin_unpowered_long", "corners": CORNERS, "at": [],
     "figures": {"iin_off_ua": ("abs", 0.1)}},
    {"bench": "model", "long": "model_long", "corners": CORNERS, "at": [],
     "figures": {"fs_err_pct": ("abs", 0.01), "f_fs_mhz": ("rel", 0.01),
                 "vg_open_fs_mv": ("abs", 0.5)}},
]

# long forms: the same entries as the benches in signoff/vfc.toml
LONG_BENCHES = """
[[bench]]
name = "nl_long"
deck = "bench/nl_long.sp"
minutes = 90
post = "python3 bench/vfcmeasure.py nl $SIGNOFF_DIR/nl.dat bench/nl_windows.csv --threshold 0.5"
[[bench]]
name = "fs_long"
deck = "bench/long/fs.sp"
[[bench]]
name = "transfer_long"
deck = "bench/long/transfer.sp"
[[bench]]
name = "testmode_long"
deck = "bench/long/testmode.sp"
as_printed = ["iin_gnd_na"]
[[bench]]
name = "supply_long"
deck = "bench/long/supply.sp"
minutes = 60
[[bench]]
name = "recovery_long"
deck = "bench/long/recovery.sp"
post = "python3 bench/vfcmeasure.py settle $SIGNOFF_DIR/recovery.dat 3e-6 --threshold 0.5 --tol 1e-3"
[[bench]]
name = "powerup_long"
deck = "bench/long/powerup.sp"
minutes = 40
post = "python3 bench/vfcmeasure.py settle $SIGNOFF_DIR/powerup.dat 20e-6 --threshold 0.5 --tol 1e-3"
as_printed = ["t_first_us", "t_settle_us"]
[[bench]]
name = "comp_tb_long"
deck = "bench/long/comp_tb.sp"
[[bench]]
name = "oneshot_tb_long"
deck = "bench/long/oneshot_tb.sp"
[[bench]]
name = "model_long"
command = "python3 model/model_bench.py --fs-deck model_fs_long"
cell = ["vfc_bias", "vfc_amp", "vfc_comp", "vfc_oneshot", "vfc_switch", "vfc_ls", "vfc_lsup", "vfc_trim", "sg13g2_dfrbp_1"]
minutes = 20
[[bench]]
name = "vin_unpowered_long"
deck = "bench/long/vin_unpowered.sp"
as_printed = ["iin_off_ua"]
"""


def write_config(path, config=CONFIG):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'include = "{config}"\n' + LONG_BENCHES)
    return path


# ---- runs -------------------------------------------------------------------
CORNER_TEMPS = {"typ": 27, "slow_cold": -40, "fast_hot": 85}


def runs(pairs=PAIRS):
    """(name, bench, corner, at) of every run the comparison needs."""
    listed = []
    for pair in pairs:
        settings = pair["at"] if pair["at"] and isinstance(pair["at"][0], list) else [pair["at"]]
        for corner in pair["corners"]:
            if pair["at"] == "temp":
                settings = [[f"temp={CORNER_TEMPS[corner]}"]]
            for at in settings:
                for bench in (pair["bench"], pair["long"]):
                    name = "_".join([bench, corner] + [item.replace("=", "") for item in at])
                    listed.append((name, bench, corner, tuple(at)))
    return listed


def capture_path(folder, name):
    return Path(folder) / "runs" / f"{name}.txt"


def run_one(folder, config, name, bench, corner, at):
    """One signoff sim, captured with its command, CPU seconds and exit status."""
    capture = capture_path(folder, name)
    capture.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    for item in at:
        command += ["--at", item]
    command += ["--out", str(Path(folder) / "sim" / name)]
    started = time.monotonic()
    with open(capture.with_suffix(".out"), "w+") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, text=True)
        # wait4 gives this run's own CPU, which stays apart from other runs in parallel
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        printed = output.read()
    wall = time.monotonic() - started
    cpu = usage.ru_utime + usage.ru_stime
    text = [f"$ {' '.join(command)}", printed.rstrip(),
            f"cpu {cpu:.1f}", f"wall {wall:.1f}", f"exit {process.returncode}"]
    partial = capture.with_suffix(".part")
    partial.write_text("\n".join(line for line in text if line) + "\n")
    partial.replace(capture)
    capture.with_suffix(".out").unlink(missing_ok=True)
    return capture


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(\s|$)")


def read_capture(path):
    """CPU seconds and run folder of one captured run that exited cleanly."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CompareError(f"{path}: not found") from None
    cpu, status, out = None, None, None
    for line in lines:
        if line.startswith("cpu "):
            cpu = float(line.split()[1])
        elif line.startswith("exit "):
            status = int(line.split()[1])
        elif line.startswith("$ ") and " --out " in line:
            out = line.split(" --out ", 1)[1].split()[0]
    if status is None or cpu is None or out is None:
        raise CompareError(f"{path}: no command, exit status or CPU time, the run did not finish")
    if status != 0:
        raise CompareError(f"{path}: signoff sim exited with {status}")
    return cpu, Path(out)


def read_figures(out, bench):
    """Every "name = number" of a run's deck and post-processing logs, last one kept."""
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise CompareError(f"{out}: {len(folders)} run folders of {bench}, 1 expected")
    figures = {}
    logs = [folders[0] / name for name in ("run.log", "post.log", "command.log")]
    if not any(log.is_file() for log in logs):
        raise CompareError(f"{folders[0]}: no log")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                value = float(match.group(2))
                if math.isfinite(value):
                    figures[match.group(1)] = value
    if not figures:
        raise CompareError(f"{folders[0]}: no figures")
    return figures


def read_run(folder, name, bench):
    cpu, out = read_capture(capture_path(folder, name))
    return read_figures(out if out.is_absolute() else ROOT / out, bench), cpu


# ---- comparison -------------------------------------------------------------
def within(short, long, tolerance):
    kind, amount = tolerance
    difference = short - long
    if kind == "abs":
        return difference, abs(difference) <= amount
    if kind == "rel":
        if long == 0.0:
            raise CompareError("a relative tolerance against a long-form figure of 0")
        return difference, abs(difference / long) <= amount
    raise CompareError(f"unknown tolerance kind '{kind}'")


def describe(tolerance):
    kind, amount = tolerance
    return f"{100 * amount:g} %" if kind == "rel" else f"{amount:g}"


def compare(folder, pairs=PAIRS):
    """Rows of the figure table, rows of the CPU table and the failures."""
    figure_rows, cpu_rows, failures = [], [], []
    listed = runs(pairs)
    for pair in pairs:
        for name, bench, corner, at in listed:
            if bench != pair["bench"]:
                continue
            long_name = name.replace(pair["bench"], pair["long"], 1)
            where = " ".join([corner] + list(at))
            try:
                short, short_cpu = read_run(folder, name, bench)
                long, long_cpu = read_run(folder, long_name, pair["long"])
            except CompareError as error:
                failures.append(str(error))
                continue
            cpu_rows.append((bench, where, short_cpu, long_cpu))
            for figure, tolerance in pair["figures"].items():
                if figure not in short or figure not in long:
                    failures.append(f"{bench} {where}: {figure} missing")
                    continue
                difference, same = within(short[figure], long[figure], tolerance)
                figure_rows.append((bench, where, figure, short[figure], long[figure],
                                    difference, describe(tolerance), same))
                if not same:
                    failures.append(f"{bench} {where}: {figure} differs by {difference:.6g}")
    return figure_rows, cpu_rows, failures


def table(figure_rows, cpu_rows, failures):
    lines = ["# Short decks against their long forms", "",
             "Each figure of the short deck is set against the long form at the same",
             "corner. Tolerances are relative for times and frequencies and absolute,",
             "in the figure's unit, for the rest.", "",
             "| Bench | Corner | Figure | Short | Long | Difference | Tolerance | Same |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, where, figure, short, long, difference, tolerance, same in figure_rows:
        lines.append(f"| {bench} | {where} | {figure} | {short:.7g} | {long:.7g} | "
                     f"{difference:.3g} | {tolerance} | {'yes' if same else 'NO'} |")
    lines += ["", "CPU seconds of each run, signoff sim on one thread:", "",
              "| Bench | Corner | Short | Long |", "|---|---|---|---|"]
    totals = {}
    for bench, where, short_cpu, long_cpu in cpu_rows:
        lines.append(f"| {bench} | {where} | {short_cpu:.0f} | {long_cpu:.0f} |")
        short_sum, long_sum = totals.get(bench, (0.0, 0.0))
        totals[bench] = (short_sum + short_cpu, long_sum + long_cpu)
    lines += ["", "Summed by bench:", "", "| Bench | Short | Long |", "|---|---|---|"]
    for bench, (short_sum, long_sum) in totals.items():
        lines.append(f"| {bench} | {short_sum:.0f} | {long_sum:.0f} |")
    if totals:
        lines.append(f"| all | {sum(value[0] for value in totals.values()):.0f} | "
                     f"{sum(value[1] for value in totals.values()):.0f} |")
    if failures:
        lines += ["", "Failures:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare short decks with their long forms.")
    parser.add_argument("--dir", default="build/short_compare")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="benches to run, all when left out")
    parser.add_argument("--table-only", action="store_true",
                        help="tabulate the runs already captured, start none")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    pairs = [pair for pair in PAIRS if not args.only or pair["bench"] in args.only]
    if args.only and not pairs:
        print(f"short_compare: no bench named {' '.join(args.only)}", file=sys.stderr)
        return 1
    config = write_config(folder / "vfc_long.toml")

    if not args.table_only:
        pending = [run for run in runs(pairs) if not capture_path(folder, run[0]).exists()]
        # short forms first, so that a stopped target has checked them all
        longs = {pair["long"] for pair in PAIRS}
        pending.sort(key=lambda run: (run[1] in longs, not run[1].startswith("nl")))
        with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            list(pool.map(lambda run: run_one(folder, config, *run), pending))

    try:
        figure_rows, cpu_rows, failures = compare(folder, pairs)
    except CompareError as error:
        print(f"short_compare: {error}", file=sys.stderr)
        return 1
    (folder / "table.md").write_text(table(figure_rows, cpu_rows, failures))
    print(f"short_compare: {len(figure_rows)} figures, {len(failures)} failures, "
          f"table in {folder / 'table.md'}")
    for failure in failures:
        print(f"short_compare: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
