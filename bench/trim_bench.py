#!/usr/bin/env python3
# =============================================================================
# trim_bench.py    gain trim chain by DC and trimmed full scale
# =============================================================================

import argparse
import sys

import trimcalc as trim


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--chain-only", action="store_true")
    args = parser.parse_args(argv)

    bench = trim.Bench()
    chain = bench.chain()
    figures = trim.chain_figures(chain)
    if args.chain_only:
        for name, value in figures.items():
            trim.figure(name, value)
        return 0

    # code from the untrimmed full scale and the chain's ratios at 1.0 V
    f64 = bench.frequency(trim.DEFAULT_CODE)
    code = trim.pick_code(f64, chain)
    f_trim = bench.frequency(code)
    f_code0, f_code127 = trim.trim_range(f64, chain)

    trim.figure("f64_mhz", f64 / 1e6)
    trim.figure("code", code)
    trim.figure("f_trim_mhz", f_trim / 1e6)
    trim.figure("trim_err_pct", 100.0 * (f_trim / trim.TARGET_HZ - 1.0))
    trim.figure("f_code0_mhz", f_code0 / 1e6)
    trim.figure("f_code127_mhz", f_code127 / 1e6)
    for name, value in figures.items():
        trim.figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
