#!/usr/bin/env python3
# =============================================================================
# trimcalc.py    trim chain figures, code pick and tempco
# =============================================================================

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
CODES = 128
DEFAULT_CODE = 64
TARGET_HZ = 1.0e6
TEMPERATURES = (-40.0, 27.0, 85.0)
CHAIN_PREFIXES = ("r1", "r2", "r3", "ron1", "ron2", "ron3", "leak")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\b", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\b", re.IGNORECASE)
FAILURES = ("timestep too small", "simulation(s) aborted", "simulation interrupted")

SPICEINIT = """* written by bench/trimcalc.py for the trim decks
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
"""


class TrimError(Exception):
    pass


# -----------------------------------------------------------------------------
# Bench output
# -----------------------------------------------------------------------------

def parse_figures(text, names, source="bench"):
    """The figures `names` from "name = number" lines of a deck's output.

    A name that is missing, printed twice, or not a finite number raises.
    """
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise TrimError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise TrimError(f"{source}: {name} = '{value}' is not a number") from None
        if not math.isfinite(number):
            raise TrimError(f"{source}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise TrimError(f"{source}: {len(missing)} figures missing ({shown})")
    return found


def parse_chain(text, source="trim_dc"):
    """The DC table of every code: resistance, closed-gate Ron and leakage.

    Returns arrays indexed [level, code] for r and ron (levels 0.05, 0.525 and
    1.0 V) and [code] for leak.
    """
    names = [f"{prefix}_{code}" for prefix in CHAIN_PREFIXES for code in range(CODES)]
    found = parse_figures(text, names, source)
    table = {prefix: np.array([found[f"{prefix}_{code}"] for code in range(CODES)])
             for prefix in CHAIN_PREFIXES}
    r = np.vstack([table["r1"], table["r2"], table["r3"]])
    if np.any(r <= 0.0):
        raise TrimError(f"{source}: a chain resistance is zero or negative")
    return {"r": r,
            "ron": np.vstack([table["ron1"], table["ron2"], table["ron3"]]),
            "leak": table["leak"]}


# -----------------------------------------------------------------------------
# Chain figures
# -----------------------------------------------------------------------------

def chain_figures(chain):
    """Steps, reversals, Ron change, leakage and range ratios at 1.0 V."""
    full = chain["r"][2]
    steps = full[1:] / full[:-1] - 1.0
    ron = chain["ron"]
    return {
        "step_max_pct": 100.0 * float(np.max(steps)),
        "reversals": int(np.count_nonzero(full[1:] <= full[:-1])),
        "ron_change_ohm": float(np.max(ron.max(axis=0) - ron.min(axis=0))),
        "leak_pa": 1e12 * float(np.max(np.abs(chain["leak"]))),
        "r127_over_r0": float(full[127] / full[0]),
        "r127_over_r64": float(full[127] / full[DEFAULT_CODE]),
        "r64_over_r0": float(full[DEFAULT_CODE] / full[0]),
    }


def predicted(f64_hz, chain):
    """Full scale at every code from the code-64 run and the DC ratios."""
    if not (math.isfinite(f64_hz) and f64_hz > 0.0):
        raise TrimError(f"full scale at code {DEFAULT_CODE} is {f64_hz}")
    full = chain["r"][2]
    return f64_hz * full[DEFAULT_CODE] / full


def pick_code(f64_hz, chain, target_hz=TARGET_HZ):
    """The code whose predicted full scale is nearest the target."""
    return int(np.argmin(np.abs(predicted(f64_hz, chain) - target_hz)))


def trim_range(f64_hz, chain):
    """Predicted full scale at codes 0 and 127."""
    scaled = predicted(f64_hz, chain)
    return float(scaled[0]), float(scaled[CODES - 1])


def box_tempco_ppm(frequencies, nominal_temp=27.0):
    """Box tempco, (max - min) over f at the nominal temperature and the span."""
    if nominal_temp not in frequencies or len(frequencies) < 2:
        raise TrimError(f"tempco needs {nominal_temp} C and one more temperature")
    values = list(frequencies.values())
    if not all(math.isfinite(value) and value > 0.0 for value in values):
        raise TrimError(f"tempco from frequencies {values}")
    span = max(frequencies) - min(frequencies)
    return 1e6 * (max(values) - min(values)) / (frequencies[nominal_temp] * span)


# -----------------------------------------------------------------------------
# Run folder and decks
# -----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def prepare(run_dir):
    """Model set-up and the top level without the includes of its leaves.

    Every leaf comes from $SIGNOFF_NETLIST, which holds the drawn blocks as
    extracted, so design/vfc.spice is copied without its .include lines.
    """
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (run_dir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    top = [line for line in (ROOT / "design" / "vfc.spice").read_text().splitlines()
           if not INCLUDE.match(line)]
    (run_dir / "vfc_top.spice").write_text("\n".join(top) + "\n")


def with_temperature(header_text, temp):
    """The corner's header with its one .temp line set to `temp`."""
    lines = header_text.splitlines()
    hits = [index for index, line in enumerate(lines) if TEMP_LINE.match(line)]
    if len(hits) != 1:
        raise TrimError(f"the header holds {len(hits)} .temp lines, not one")
    lines[hits[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def build_deck(body_text, header, netlist, params=None):
    """A bench deck on the corner's header and cells.

    The deck's include of the top level is pointed at vfc_top.spice and any
    other include is refused, because the header brings the models. The
    header's .param lines and `params` are stated again ahead of the control
    block, since ngspice keeps the last value of a parameter and the deck sets
    its own defaults.
    """
    lines = body_text.splitlines()
    if not lines or lines[0].startswith("."):
        raise TrimError("a deck must begin with its title line")
    restated = [line for line in Path(header).read_text().splitlines()
                if PARAM_LINE.match(line)]
    restated += [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    placed = False
    for line in lines[1:]:
        if INCLUDE.match(line):
            target = line.split()[-1].strip("'\"")
            if not target.endswith(("vfc.spice", "vfc_top.spice")):
                raise TrimError(f"deck includes {target}")
            deck.append(".include vfc_top.spice")
            continue
        if not placed and line.strip().lower() in (".control", ".end"):
            deck += restated
            placed = True
        deck.append(line)
    if not placed:
        raise TrimError("deck has neither .control nor .end")
    return "\n".join(deck) + "\n"


def run_deck(deck_text, name, run_dir):
    """One ngspice run in the run folder; returns its output and CPU seconds."""
    path = run_dir / f"{name}.sp"
    path.write_text(deck_text)
    log = run_dir / f"{name}.log"
    errors = run_dir / f"{name}.err"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ngspice writes its solver notes to stderr unbuffered, so sharing one
    # file with the printed figures would cut a figure's line in two
    try:
        with open(log, "w") as out, open(errors, "w") as err:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir,
                                    stdout=out, stderr=err).returncode
    except FileNotFoundError:
        raise TrimError("ngspice not found") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text()
    if status != 0:
        raise TrimError(f"{name}: ngspice exited with {status}, see {log} and {errors}")
    lowered = (text + errors.read_text()).lower()
    for failure in FAILURES:
        if failure in lowered:
            raise TrimError(f"{name}: '{failure}' in {log} or {errors}")
    return text, cpu


# -----------------------------------------------------------------------------
# Bench steps shared by trim and tempco
# -----------------------------------------------------------------------------

class Bench:
    """The run folder of one corner, with its DC table and full-scale runs."""

    def __init__(self):
        env = environment()
        self.run_dir = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.corner_temp = float(env["SIGNOFF_TEMP"])
        self.full_scale = {}
        prepare(self.run_dir)

    def chain(self):
        body = (BENCH / "trim_dc.sp").read_text()
        text, cpu = run_deck(build_deck(body, self.header, self.netlist),
                             "trim_dc", self.run_dir)
        print(f"# trim_dc: {cpu:.1f} CPU s")
        return parse_chain(text)

    def header_at(self, temp):
        if temp == self.corner_temp:
            return self.header
        path = self.run_dir / f"header_{temp:+.0f}c.spice"
        path.write_text(with_temperature(self.header.read_text(), temp))
        return path

    def frequency(self, code, temp=None):
        """Full scale in Hz from trim_fs.sp at `code` and `temp`.

        A run at a code and temperature already simulated in this folder is
        the same deck, so its figure is used again.
        """
        temp = self.corner_temp if temp is None else float(temp)
        key = (int(code), temp)
        if key in self.full_scale:
            print(f"# trim_fs code {code} at {temp:g} C: same deck as before")
            return self.full_scale[key]
        name = f"trim_fs_{code}_{temp:+.0f}c"
        body = (BENCH / "trim_fs.sp").read_text()
        deck = build_deck(body, self.header_at(temp), self.netlist, {"code": int(code)})
        text, cpu = run_deck(deck, name, self.run_dir)
        print(f"# {name}: {cpu:.1f} CPU s")
        value = 1e6 * parse_figures(text, ["f_fs_mhz"], name)["f_fs_mhz"]
        self.full_scale[key] = value
        return value


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.7g}")
