#!/usr/bin/env python3
# =============================================================================
# fake_ngspice.py    stand-in ngspice for the trim bench tests
# =============================================================================

import os
import re
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
R0, UNIT = 286300.0, 1709.0
DRIFT = 30e-6


def last_value(pattern, text):
    values = re.findall(pattern, text, re.MULTILINE)
    return float(values[-1]) if values else None


deck_path = Path(sys.argv[-1])
deck = deck_path.read_text()
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(deck_path.name + "\n")
if os.environ.get("FAKE_EXIT"):
    sys.exit(int(os.environ["FAKE_EXIT"]))
if os.environ.get("FAKE_STDERR"):
    print(os.environ["FAKE_STDERR"], file=sys.stderr, flush=True)

if deck.startswith("* trim_dc"):
    print((CASES / "chain_linear.log").read_text())
    sys.exit(0)

# full scale falls as 1/R(code) and drifts with the header's temperature
header = Path(re.search(r"^\.include (\S+header\S*)$", deck, re.MULTILINE).group(1))
temp = last_value(r"^\.temp\s+(\S+)", header.read_text())
code = last_value(r"^\.param code=(\S+)$", deck)
f_mhz = (R0 + 70 * UNIT) / (R0 + code * UNIT) * (1.0 + DRIFT * (temp - 27.0))
if not os.environ.get("FAKE_NO_FIGURE"):
    print(f"f_fs_mhz = {f_mhz:.9e}")
