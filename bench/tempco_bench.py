#!/usr/bin/env python3
# =============================================================================
# tempco_bench.py    trimmed full scale at -40, 27 and 85 C
# =============================================================================

import sys

import trimcalc as trim


def main():
    bench = trim.Bench()

    # the pick, as the trim bench makes it at this corner
    chain = bench.chain()
    f64 = bench.frequency(trim.DEFAULT_CODE)
    code = trim.pick_code(f64, chain)

    # full scale at the picked code, one temperature at a time
    frequencies = {temp: bench.frequency(code, temp) for temp in trim.TEMPERATURES}

    trim.figure("code", code)
    trim.figure("f_m40_mhz", frequencies[-40.0] / 1e6)
    trim.figure("f_27_mhz", frequencies[27.0] / 1e6)
    trim.figure("f_85_mhz", frequencies[85.0] / 1e6)
    trim.figure("tempco_ppm_k", trim.box_tempco_ppm(frequencies))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.TrimError, OSError) as error:
        print(f"tempco: {error}", file=sys.stderr)
        sys.exit(1)
