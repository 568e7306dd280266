#!/usr/bin/env python3
# =============================================================================
# vfc_model.py    charge-balance error and noise model of the VFC
# =============================================================================

import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from vfcmeasure import best_fit_worst  # noqa: E402

BOLTZMANN = 1.380649e-23
VINT_WORK = 1.06
VREF = 1.0
TRIM_DEFAULT = 64
LEVELS = [round(0.1 * step, 1) for step in range(1, 11)]


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Bench output
# -----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


def parse_figures(text, names, source="bench"):
    """The figures `names` from "name = number" lines of a bench's output.

    A name that is missing, printed twice, or not a finite number raises, so
    a failed measure never reads as zero.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ModelError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{source}: {name} = '{value}' is not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"{source}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    return found


def read_spectrum(path):
    """Frequency and input-referred density (V/rtHz) from an ngspice wrdata file."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or lines[0] != ["frequency", "inoise_spectrum"]:
        raise ModelError(f"{path}: not a noise spectrum with a header line")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: unparsable line") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: rows must hold two finite numbers")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise ModelError(f"{path}: frequency does not rise from above 0 Hz")
    if np.any(density <= 0):
        raise ModelError(f"{path}: density is not positive everywhere")
    return frequency, density


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@dataclass
class Parameters:
    """Measured at one corner, except where a field says it is a design value."""
    rin_volts: tuple     # voltage across Rin, V
    rin_ohms: tuple      # Rin at each voltage
    gain: float          # amplifier DC gain, V/V
    vg_work: float       # VG with VINT at VINT_WORK, V (offset and VINT/gain)
    gbw: float           # |A| at 1 MHz times 1 MHz, Hz
    cref: float          # Cref between its plates, F
    cint: float          # Cint, from the ramp of the packet bench, F
    packet_vin: float    # input level of the packet bench, V
    packet_charge: float  # charge a packet takes from VG, Rin's share included, C
    packet_vg_open: float  # VG when S4 opens in the packet bench, V
    packet_vplate: float  # Cref's plate voltage as S1 and S2 open, V
    leak: float          # current into VG, A
    comp_delay: float    # comparator delay at 10 mV overdrive, s
    vref: float = VREF   # design value, the reference pin
    vref_source: float = 50.0  # design value, the source resistance at VREF, ohm
    trim_code: int = TRIM_DEFAULT  # the code at which every deck with Rin ran


def rin_at(par, volts):
    """Rin with `volts` across it, from the DC sweep."""
    return float(np.interp(volts, par.rin_volts, par.rin_ohms))


def vg_static(par, vint):
    """VG from the offset and the DC gain, at a level of VINT."""
    return par.vg_work - (vint - VINT_WORK) / par.gain


def ramp_rate(par, vin):
    """Slope of VINT between packets, V/s."""
    return (vin / rin_at(par, vin) + par.leak) / par.cint


def velocity_error(par, vin):
    """VG above its static value while the amplifier follows the ramp."""
    return ramp_rate(par, vin) / (2.0 * math.pi * par.gbw)


def jump(par):
    """VINT's rise at each packet."""
    return par.packet_charge / par.cint


def vref_drop(par, vin):
    """Mean drop of VREF across its source as the packets draw Q x f from it.

    The drop moves the comparator's threshold. Cref itself recharges within
    PH1 through S1 and the source, with a time constant of a few ns against
    PH1's 600 ns at full scale, so the plate voltage of the packet bench is
    taken as it is at every rate.
    """
    return par.vref_source * vin / rin_at(par, vin)


def threshold(par, vin):
    return par.vref - vref_drop(par, vin)


def vg_ramp(par, vin):
    """VG between packets, over the VINT window from the threshold up by one jump."""
    return vg_static(par, threshold(par, vin) + jump(par) / 2.0) + velocity_error(par, vin)


def vg_trip(par, vin):
    """Static VG when the packet starts, the comparator delay after VINT crossed the threshold."""
    return vg_static(par, threshold(par, vin) - ramp_rate(par, vin) * par.comp_delay)


def vg_open(par, vin):
    """VG when S4 opens, moved from the packet bench's level by the ramp terms."""
    return (par.packet_vg_open
            + velocity_error(par, vin) - velocity_error(par, par.packet_vin)
            + vg_trip(par, vin) - vg_trip(par, par.packet_vin))


def packet_charge(par, vin):
    """Charge of one packet: Cref x (VREF + VG at S4 opening) plus the switches' part."""
    return par.packet_charge + par.cref * (vg_open(par, vin) - vg_open(par, par.packet_vin))


def switch_charge(par):
    """What the packet bench measured beyond Cref x (plate voltage + VG at S4 opening)."""
    return par.packet_charge - par.cref * (par.packet_vplate + par.packet_vg_open)


def frequency(par, vin):
    """Charge balance: f = (VIN - VG) / (Rin x Q), with the leakage into VG."""
    across = vin - vg_ramp(par, vin)
    current = across / rin_at(par, across) + par.leak
    return current / packet_charge(par, vin)


def transfer(par, levels=LEVELS):
    return [(vin, frequency(par, vin)) for vin in levels]


def nonlinearity(par, levels=LEVELS):
    """Best-fit nonlinearity over the nl bench's levels, % of f(1.0 V), and its level."""
    table = transfer(par, levels)
    vin = np.array([row[0] for row in table])
    f = np.array([row[1] for row in table])
    worst, signed = best_fit_worst(vin, f, frequency(par, 1.0))
    return abs(signed), float(vin[worst])


def ideal_frequency(par, vin):
    """f = VIN / (Rin x Cref x VREF) with Rin at the same voltage."""
    return vin / (rin_at(par, vin) * par.cref * par.vref)


def error_terms(par, vin=1.0):
    """Each term's share of f at `vin`, in % of the frequency without it."""
    base = frequency(par, vin)
    ideal_rin = par.rin_ohms[int(np.argmin(np.abs(np.array(par.rin_volts) - 0.5)))]
    cases = {
        "offset_and_gain": replace(par, vg_work=0.0, gain=1e30),
        "velocity": replace(par, gbw=1e30),
        "rin_voltage": replace(par, rin_volts=(0.0, 1.0), rin_ohms=(ideal_rin, ideal_rin)),
        "leakage": replace(par, leak=0.0),
        "comp_delay": replace(par, comp_delay=0.0),
        "vref_drop": replace(par, vref_source=0.0),
    }
    terms = {name: 100.0 * (base / frequency(other, vin) - 1.0) for name, other in cases.items()}
    charge = packet_charge(par, vin)
    terms["plate_voltage"] = 100.0 * par.cref * (par.vref - par.packet_vplate) / charge
    terms["vg_at_s4_opening"] = -100.0 * par.cref * vg_open(par, vin) / charge
    terms["switch_charge"] = -100.0 * switch_charge(par) / charge
    return terms


# -----------------------------------------------------------------------------
# Parameters from the benches
# -----------------------------------------------------------------------------

RIN_FIGURES = [f"rin_ohm_{index}" for index in range(1, 11)]
DC_FIGURES = ["vg_work_mv", "gain_dc", "gbw_mhz", "cref_pf", "leak_pa", "leak_85c_pa"]
PACKET_FIGURES = ["slope_v_per_us", "jump_mv", "vrin_v", "vg_ramp_mv", "vg_open_mv", "vplate_v"]
COMP_FIGURES = ["trip_mv", "tpd_ns"]
NOISE_FIGURES = ["rin_alone_nv", "inoise_total", "onoise_total"]
FS_FIGURES = ["f_fs_mhz", "vg_open_fs_mv", "vg_mean_fs_mv"]


RIN_SPREAD = 1e-3


def check_code(code):
    """The trim code, an integer from 0 to 127."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 127:
        raise ModelError(f"trim code {code!r} is not an integer from 0 to 127")
    return code


def parameters(rin, dc, packet, comp, packet_vin=0.5, code=TRIM_DEFAULT):
    """Parameters from the figures of model_rin, model_dc, model_packet and model_comp.

    Rin is the chain at `code`, as are the front end and the whole circuit.
    """
    volts = tuple(0.1 * index for index in range(1, 11))
    ohms = tuple(rin[f"rin_ohm_{index}"] for index in range(1, 11))
    if min(ohms) <= 0:
        raise ModelError("Rin is not positive")
    # the chain moves by tens of ppm at most: a larger spread is a point that did not converge
    if max(ohms) / min(ohms) - 1.0 > RIN_SPREAD:
        raise ModelError(f"Rin spreads from {min(ohms):.6g} to {max(ohms):.6g} ohm over the sweep")
    leak = dc["leak_pa"] * 1e-12
    slope = packet["slope_v_per_us"] * 1e6
    if slope <= 0 or packet["jump_mv"] <= 0:
        raise ModelError("the packet bench's ramp or jump is not positive")
    current = packet["vrin_v"] / float(np.interp(packet["vrin_v"], volts, ohms)) + leak
    cint = current / slope
    return Parameters(
        rin_volts=volts,
        rin_ohms=ohms,
        gain=dc["gain_dc"],
        vg_work=dc["vg_work_mv"] * 1e-3,
        gbw=dc["gbw_mhz"] * 1e6,
        cref=dc["cref_pf"] * 1e-12,
        cint=cint,
        packet_vin=packet_vin,
        packet_charge=cint * packet["jump_mv"] * 1e-3,
        packet_vg_open=packet["vg_open_mv"] * 1e-3,
        packet_vplate=packet["vplate_v"],
        leak=leak,
        comp_delay=comp["tpd_ns"] * 1e-9,
        trim_code=check_code(code),
    )


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def thermal_density(ohms, kelvin):
    return math.sqrt(4.0 * BOLTZMANN * kelvin * ohms)


NOISE_TERM = re.compile(r"^\s*inoise_total_(\S+)\s*=\s*(\S*)\s*$")


def noise_terms(lines):
    """Input-referred noise of each device (V rms) from ngspice's integrated noise.

    Only whole devices are kept: the names that extend another name with a
    suffix are that device's own parts.
    """
    devices = {}
    for line in lines:
        match = NOISE_TERM.match(line)
        if not match:
            continue
        name = match.group(1)
        try:
            devices[name] = float(match.group(2))
        except ValueError:
            raise ModelError(f"noise term {name} = '{match.group(2)}' is not a number") from None
    whole = {name: value for name, value in devices.items()
             if not any(other != name and name.startswith(other + "_") for other in devices)}
    if not whole:
        raise ModelError("no noise terms")
    for name, value in whole.items():
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"noise term {name} = {value} is negative or not finite")
    return whole


NOISE_GROUPS = [
    ("rin", re.compile(r"\.xrin\.")),
    ("gate", re.compile(r"\.xsw\.xt")),
    ("amp", re.compile(r"\.xa\.")),
]


def group_noise(terms):
    """Root-sum-square of the terms in each group, and of the rest."""
    sums = {name: 0.0 for name, _ in NOISE_GROUPS}
    sums["other"] = 0.0
    for device, value in terms.items():
        group = next((name for name, pattern in NOISE_GROUPS if pattern.search("." + device)),
                     "other")
        sums[group] += value ** 2
    return {name: math.sqrt(total) for name, total in sums.items()}


def integrate(values, grid):
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2.0))


def band_noise(frequency, density, low, high):
    """rms of the density between two frequencies, log-log interpolated."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ModelError(f"band {low:g} to {high:g} Hz is outside the spectrum")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(integrate(power, grid))


def gate_noise(frequency, density, gate):
    """rms of the input averaged over a gate of `gate` seconds: |sinc(f T)|^2 weighting."""
    grid = np.geomspace(frequency[0], frequency[-1], 20000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weight = np.sinc(grid * gate) ** 2
    return math.sqrt(integrate(power * weight, grid))


GATE_CYCLES = [2 ** exponent for exponent in range(4, 16)]
CLOCKS = [10e6, 50e6]


def gate_table(frequency, density, f_fs, full_scale=1.0):
    """Noise-limited resolution and counting quantisation, both in ppm of full scale."""
    rows = []
    for clock in CLOCKS:
        for cycles in GATE_CYCLES:
            gate = cycles / clock
            rows.append((clock, cycles, gate,
                         1e6 * gate_noise(frequency, density, gate) / full_scale,
                         1e6 / (f_fs * gate)))
    return rows
