#!/usr/bin/env python3
# =============================================================================
# model_bench.py    parameter benches, model and whole-circuit check
# =============================================================================

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import vfc_model as model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
NOISE_BAND = (1.0, 10e3)
CODE_LINE = f".param code={model.TRIM_DEFAULT}"

SPICEINIT = """* written by model/model_bench.py for the model's own decks
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
"""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise model.ModelError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def code_setting(argument, environ):
    """The trim code from --code and from signoff's --at code=N.

    For --at code=N, signoff sets $SIGNOFF_CODE and a .param in the header,
    but the .param of trim_code.inc comes later and wins. The code is
    therefore taken from the variable and written into trim_code.inc, and a
    --code that differs fails.
    """
    given = environ.get("SIGNOFF_CODE", "")
    if not given:
        return model.check_code(model.TRIM_DEFAULT if argument is None else argument)
    try:
        number = float(given)
    except ValueError:
        raise model.ModelError(f"SIGNOFF_CODE = '{given}' is not a number") from None
    if not number.is_integer():
        raise model.ModelError(f"SIGNOFF_CODE = {given} is not a whole code")
    code = model.check_code(int(number))
    if argument is not None and argument != code:
        raise model.ModelError(f"--code {argument} differs from SIGNOFF_CODE = {given}")
    return code


def trim_code(text, code):
    """trim_code.inc with its code line set to `code`."""
    model.check_code(code)
    lines = text.splitlines()
    if lines.count(CODE_LINE) != 1:
        raise model.ModelError(f"trim_code.inc does not hold '{CODE_LINE}' once")
    return "\n".join(f".param code={code}" if line == CODE_LINE else line
                     for line in lines) + "\n"


def prepare(run_dir, env, code):
    """Model files, the leaves from signoff, and the top level without its includes.

    The decks take every leaf from $SIGNOFF_NETLIST, which holds the extracted
    vfc_amp, so design/vfc.spice is copied without the .include lines that
    would bring in the schematics.
    """
    for stale in ["noise_terms.txt", "noise_spectrum.dat", "noise_gate.csv"]:
        (run_dir / stale).unlink(missing_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (run_dir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    (run_dir / "front_end.inc").write_text((DECKS / "front_end.inc").read_text())
    (run_dir / "trim_code.inc").write_text(trim_code((DECKS / "trim_code.inc").read_text(), code))
    top = [line for line in (ROOT / "design" / "vfc.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    (run_dir / "vfc_top.spice").write_text("\n".join(top) + "\n")


def run_deck(name, run_dir, env):
    """One deck with the corner's header and cells; returns its output."""
    body = (DECKS / f"{name}.sp").read_text().splitlines()
    deck = [body[0],
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"] + body[1:]
    path = run_dir / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = run_dir / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise model.ModelError(f"{name}: ngspice exited with {status}, see {log}")
    return text


# -----------------------------------------------------------------------------
# Model bench
# -----------------------------------------------------------------------------

def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--packet-vin", type=float, default=0.5)
    parser.add_argument("--code", type=int)
    parser.add_argument("--fs-deck", default="model_fs", choices=["model_fs", "model_fs_long"],
                        help="whole-circuit deck; model_fs_long is the long form for make short-compare")
    args = parser.parse_args(argv)

    env = environment()
    code = code_setting(args.code, os.environ)
    run_dir = Path(env["SIGNOFF_DIR"])
    prepare(run_dir, env, code)

    # the whole circuit runs beside the parameter decks
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(run_deck, args.fs_deck, run_dir, env)
        outputs = {name: run_deck(name, run_dir, env)
                   for name in ["model_rin", "model_dc", "model_noise", "model_comp",
                                "model_packet"]}
        outputs["model_fs"] = whole.result()

    rin = model.parse_figures(outputs["model_rin"], model.RIN_FIGURES, "model_rin")
    dc = model.parse_figures(outputs["model_dc"], model.DC_FIGURES, "model_dc")
    packet = model.parse_figures(outputs["model_packet"], model.PACKET_FIGURES, "model_packet")
    comp = model.parse_figures(outputs["model_comp"], model.COMP_FIGURES, "model_comp")
    noise = model.parse_figures(outputs["model_noise"], model.NOISE_FIGURES, "model_noise")
    whole = model.parse_figures(outputs["model_fs"], model.FS_FIGURES, "model_fs")
    par = model.parameters(rin, dc, packet, comp, args.packet_vin, code)

    # KLU gives wrong .noise results, so the noise deck must have run on Sparse
    if "Using SPARSE" not in outputs["model_noise"] or "Using KLU" in outputs["model_noise"]:
        raise model.ModelError("model_noise did not run on the Sparse solver")

    # Rin must make its thermal noise in .noise. The deck reads it at 10 kHz
    # with no DC current through the chain, so rhigh adds no flicker.
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
    rin_thermal_nv = 1e9 * model.thermal_density(model.rin_at(par, 0.5), kelvin)
    if not 0.95 < noise["rin_alone_nv"] / rin_thermal_nv < 1.2:
        raise model.ModelError(f"Rin gives {noise['rin_alone_nv']:.4g} nV/rtHz in .noise, "
                               f"4kTR is {rin_thermal_nv:.4g}")
    terms = model.noise_terms((run_dir / "noise_terms.txt").read_text().splitlines())
    groups = model.group_noise(terms)
    # The VIN gate is about 50 ohm in series with Rin; a fully-on 5 V NMOS can
    # read negative or far off in this kit, so its share is held to 4kT x 200 ohm.
    gate_bound = model.thermal_density(200.0, kelvin) * (NOISE_BAND[1] - NOISE_BAND[0]) ** 0.5
    if not 0.0 < groups["gate"] < gate_bound:
        raise model.ModelError(f"input gate noise {groups['gate']:.3g} V is zero or above "
                               f"4kT x 200 ohm")
    frequency_axis, density = model.read_spectrum(run_dir / "noise_spectrum.dat")
    noise_band = model.band_noise(frequency_axis, density, *NOISE_BAND)

    # model against the transistors
    f_model = model.frequency(par, 1.0)
    f_transistors = whole["f_fs_mhz"] * 1e6
    nl_pct, nl_vin = model.nonlinearity(par)

    print("# transfer (model)")
    for vin, f in model.transfer(par):
        ideal = model.ideal_frequency(par, vin)
        print(f"#   vin {vin:4.2f} V  f {f / 1e6:.6f} MHz  against 1/(Rin Cref VREF) "
              f"{100 * (f / ideal - 1):+.4f} %")
    print("# error terms at 1.0 V, % of f")
    for name, value in model.error_terms(par).items():
        print(f"#   {name:16s} {value:+.4f}")

    figure("fs_err_pct", 100.0 * (f_model / f_transistors - 1.0))
    figure("f_fs_model_mhz", f_model / 1e6)
    figure("f_fs_mhz", f_transistors / 1e6)
    figure("f_fs_ideal_mhz", model.ideal_frequency(par, 1.0) / 1e6)
    figure("nl_pct_fs", nl_pct)
    figure("nl_worst_vin", nl_vin)
    figure("vg_open_fs_model_mv", 1e3 * model.vg_open(par, 1.0))
    figure("vg_open_fs_mv", whole["vg_open_fs_mv"])

    figure("trim_code", par.trim_code)
    figure("rin_kohm", model.rin_at(par, 0.5) / 1e3)
    figure("rin_change_ppm", 1e6 * (par.rin_ohms[-1] / par.rin_ohms[0] - 1.0))
    figure("gain_db", 20.0 * math.log10(par.gain))
    figure("vg_work_mv", par.vg_work * 1e3)
    figure("gbw_mhz", par.gbw / 1e6)
    figure("cref_pf", par.cref * 1e12)
    figure("cint_pf", par.cint * 1e12)
    figure("q_packet_pc", par.packet_charge * 1e12)
    figure("q_switch_fc", model.switch_charge(par) * 1e15)
    figure("vplate_v", par.packet_vplate)
    figure("packet_vg_open_mv", par.packet_vg_open * 1e3)
    figure("packet_vg_ramp_mv", packet["vg_ramp_mv"])
    figure("packet_vg_ramp_model_mv", 1e3 * model.vg_ramp(par, args.packet_vin))
    figure("leak_pa", dc["leak_pa"])
    figure("leak_85c_pa", dc["leak_85c_pa"])
    figure("comp_delay_ns", comp["tpd_ns"])
    figure("comp_trip_mv", comp["trip_mv"])

    figure("noise_uv_rms", noise_band * 1e6)
    figure("noise_band_low_hz", NOISE_BAND[0])
    figure("noise_band_high_hz", NOISE_BAND[1])
    figure("noise_spice_uv_rms", noise["inoise_total"] * 1e6)
    for name, value in groups.items():
        figure(f"noise_{name}_uv", value * 1e6)
    figure("rin_noise_nv", noise["rin_alone_nv"])
    figure("rin_4ktr_nv", rin_thermal_nv)

    rows = model.gate_table(frequency_axis, density, f_model)
    with open(run_dir / "noise_gate.csv", "w") as handle:
        handle.write("clock_hz,cycles,gate_s,noise_ppm_fs,count_ppm_fs\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
