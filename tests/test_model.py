# =============================================================================
# test_model.py    tests of the error and noise model
# =============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import vfc_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def ideal():
    return model.Parameters(
        rin_volts=(0.0, 1.0), rin_ohms=(400e3, 400e3), gain=1e30, vg_work=0.0,
        gbw=1e30, cref=2.5e-12, cint=20e-12, packet_vin=0.5,
        packet_charge=2.5e-12, packet_vg_open=0.0, packet_vplate=1.0,
        leak=0.0, comp_delay=0.0)


def with_gbw(gbw):
    """Ideal converter with a finite GBW, packet bench at 0.5 V consistent with it."""
    par = replace(ideal(), gbw=gbw)
    vg_open = model.velocity_error(par, 0.5)
    return replace(par, packet_vg_open=vg_open, packet_charge=2.5e-12 * (1.0 + vg_open))


# ---- ideal converter -------------------------------------------------------

def test_ideal_converter_balances_exactly():
    par = ideal()
    for vin in model.LEVELS:
        assert model.frequency(par, vin) == pytest.approx(vin * 1e6, rel=1e-12)
    nl, _ = model.nonlinearity(par)
    assert nl < 1e-9
    assert model.switch_charge(par) == pytest.approx(0.0, abs=1e-24)


def test_cref_doubled_halves_full_scale():
    par = ideal()
    doubled = replace(par, cref=5e-12, packet_charge=5e-12)
    assert model.frequency(doubled, 1.0) == pytest.approx(0.5 * model.frequency(par, 1.0), rel=1e-12)


def test_rin_doubled_halves_full_scale():
    par = ideal()
    doubled = replace(par, rin_ohms=(800e3, 800e3))
    assert model.frequency(doubled, 1.0) == pytest.approx(0.5e6, rel=1e-12)


# ---- error terms and their signs -------------------------------------------

def test_velocity_error_size_and_sign():
    par = with_gbw(29e6)
    # 1 V over 400 kohm into 20 pF ramps at 0.125 V/us
    assert model.velocity_error(par, 1.0) == pytest.approx(0.125e6 / (2 * math.pi * 29e6), rel=1e-6)
    assert model.vg_ramp(par, 1.0) > 0.0
    assert model.vg_open(par, 1.0) > model.vg_open(par, 0.5)


def test_velocity_error_bows_transfer_up_in_the_middle():
    par = with_gbw(29e6)
    vin = np.array(model.LEVELS)
    f = np.array([model.frequency(par, level) for level in vin])
    fit = np.polyfit(vin, f, 1)
    residual = f - np.polyval(fit, vin)
    assert residual[4] > 0 and residual[0] < 0 and residual[-1] < 0
    nl, _ = model.nonlinearity(par)
    halved, _ = model.nonlinearity(with_gbw(14.5e6))
    assert halved == pytest.approx(2 * nl, rel=0.05)


def test_nonlinearity_takes_the_bow_of_either_sign():
    up, up_vin = model.nonlinearity(with_gbw(29e6))
    down, down_vin = model.nonlinearity(with_gbw(-29e6))
    assert up > 0.005 and down == pytest.approx(up, rel=0.05)
    assert {up_vin, down_vin} <= {0.1, 1.0}


def test_offset_moves_full_scale_by_twice_its_share():
    par = replace(ideal(), vg_work=3e-3)
    par = replace(par, packet_vg_open=3e-3, packet_charge=2.5e-12 * 1.003)
    change = model.frequency(par, 1.0) / model.frequency(ideal(), 1.0) - 1.0
    assert change == pytest.approx(-2 * 3e-3, rel=0.01)
    negative = replace(ideal(), vg_work=-3e-3, packet_vg_open=-3e-3, packet_charge=2.5e-12 * 0.997)
    assert model.frequency(negative, 1.0) > model.frequency(ideal(), 1.0)


def test_leakage_into_vg_adds_to_input_current():
    par = replace(ideal(), leak=25e-9)
    assert model.frequency(par, 0.1) == pytest.approx(0.1e6 + 0.01e6, rel=1e-9)


def test_vref_drop_lowers_the_threshold_by_source_times_input_current():
    par = replace(ideal(), gain=1000.0)
    assert model.vref_drop(par, 1.0) == pytest.approx(50.0 * 1.0 / 400e3)
    without = replace(par, vref_source=0.0)
    assert model.vg_ramp(par, 1.0) - model.vg_ramp(without, 1.0) == pytest.approx(125e-6 / 1000.0)


def test_error_terms_name_the_velocity_term():
    terms = model.error_terms(with_gbw(29e6))
    assert terms["velocity"] < 0
    assert abs(terms["offset_and_gain"]) < 1e-9


# ---- parameters from bench figures -----------------------------------------

def bench_figures():
    rin = {f"rin_ohm_{index}": 400e3 for index in range(1, 11)}
    dc = dict(vg_work_mv=0.0, gain_dc=1e30, gbw_mhz=1e24, cref_pf=2.5,
              leak_pa=0.0, leak_85c_pa=0.0)
    packet = dict(slope_v_per_us=0.0625, jump_mv=125.0, vrin_v=0.5,
                  vg_ramp_mv=0.0, vg_open_mv=0.0, vplate_v=1.0)
    comp = dict(trip_mv=990.0, tpd_ns=30.0)
    return rin, dc, packet, comp


def test_parameters_from_figures_give_the_packet_and_cint():
    par = model.parameters(*bench_figures())
    assert par.cint == pytest.approx(20e-12, rel=1e-9)
    assert par.packet_charge == pytest.approx(2.5e-12, rel=1e-9)
    assert model.frequency(par, 1.0) == pytest.approx(1e6, rel=1e-9)


def test_parameters_refuse_a_negative_ramp():
    rin, dc, packet, comp = bench_figures()
    packet["slope_v_per_us"] = -0.0625
    with pytest.raises(model.ModelError):
        model.parameters(rin, dc, packet, comp)


def test_parameters_refuse_an_unconverged_rin_point():
    rin, dc, packet, comp = bench_figures()
    rin["rin_ohm_1"] = 131951.0
    with pytest.raises(model.ModelError, match="spreads"):
        model.parameters(rin, dc, packet, comp)


# ---- bench output ----------------------------------------------------------

def test_parse_reads_recorded_bench_outputs():
    rin = model.parse_figures((CASES / "model_rin.log").read_text(), model.RIN_FIGURES)
    assert rin["rin_ohm_5"] == pytest.approx(400e3, rel=0.2)
    dc = model.parse_figures((CASES / "model_dc.log").read_text(), model.DC_FIGURES)
    assert dc["cref_pf"] == pytest.approx(2.5, rel=0.2)
    packet = model.parse_figures((CASES / "model_packet.log").read_text(), model.PACKET_FIGURES)
    assert packet["jump_mv"] > 0


def test_parse_missing_figure_raises():
    text = (CASES / "model_packet.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("jump_mv"))
    with pytest.raises(model.ModelError, match="jump_mv"):
        model.parse_figures(text, model.PACKET_FIGURES)


@pytest.mark.parametrize("line", ["gain_dc = ", "gain_dc = 1.2.3", "gain_dc = nan"])
def test_parse_garbled_figure_raises(line):
    with pytest.raises(model.ModelError):
        model.parse_figures(f"{line}\n", ["gain_dc"])


def test_parse_twice_printed_figure_raises():
    with pytest.raises(model.ModelError, match="twice"):
        model.parse_figures("tpd_ns = 30\ntpd_ns = 31\n", ["tpd_ns"])


def test_parse_empty_output_raises():
    with pytest.raises(model.ModelError):
        model.parse_figures("", model.FS_FIGURES)


# ---- noise -------------------------------------------------------------------

def white(density):
    frequency = np.geomspace(0.1, 100e6, 181)
    return frequency, np.full_like(frequency, density)


def test_band_noise_of_white_density():
    frequency, density = white(81.5e-9)
    assert model.band_noise(frequency, density, 1.0, 10e3) == pytest.approx(
        81.5e-9 * math.sqrt(10e3 - 1.0), rel=1e-3)


def test_gate_noise_of_white_density_halves_with_four_times_the_gate():
    frequency, density = white(100e-9)
    short = model.gate_noise(frequency, density, 1e-5)
    assert short == pytest.approx(100e-9 / math.sqrt(2 * 1e-5), rel=0.02)
    assert model.gate_noise(frequency, density, 4e-5) == pytest.approx(short / 2, rel=0.02)


def test_gate_table_counts_one_count_per_gate():
    frequency, density = white(100e-9)
    rows = model.gate_table(frequency, density, 1e6)
    clock, cycles, gate, _, count_ppm = rows[0]
    assert (clock, cycles) == (10e6, 16)
    assert count_ppm == pytest.approx(1e6 / (1e6 * 16 / 10e6))


def test_noise_terms_keep_whole_devices_and_refuse_negative():
    lines = ["inoise_total_n.xf.xrin.nr1 = 3e-6",
             "inoise_total_n.xf.xrin.nr1_thermal = 9.9",
             "inoise_total_n.xf.xa.x1.nsg13_hv_pmos = 4e-6"]
    terms = model.noise_terms(lines)
    assert set(terms) == {"n.xf.xrin.nr1", "n.xf.xa.x1.nsg13_hv_pmos"}
    groups = model.group_noise(terms)
    assert groups["rin"] == pytest.approx(3e-6)
    assert groups["amp"] == pytest.approx(4e-6)
    with pytest.raises(model.ModelError):
        model.noise_terms(lines + ["inoise_total_n.xf.xsw.xtin.nsg13_hv_nmos = -1e-9"])
    with pytest.raises(model.ModelError):
        model.noise_terms(["inoise_total = 1e-6"])


def test_spectrum_missing_or_garbled_raises(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_spectrum(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency inoise_spectrum\n 1 2e-7\n 10 x\n 100 1e-7\n")
    with pytest.raises(model.ModelError):
        model.read_spectrum(garbled)
    good = CASES / "noise_spectrum.dat"
    frequency, density = model.read_spectrum(good)
    assert frequency[0] < 1.0 and frequency[-1] > 10e3 and np.all(density > 0)


# ---- model bench -------------------------------------------------------------

def test_model_bench_outside_signoff_fails(monkeypatch):
    import model_bench
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelError, match="SIGNOFF_DIR"):
        model_bench.main([])


def test_model_bench_failed_deck_fails(tmp_path, monkeypatch):
    import subprocess
    import model_bench
    monkeypatch.setattr(model_bench, "DECKS", tmp_path)
    monkeypatch.setattr(model_bench.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 1))
    (tmp_path / "broken.sp").write_text("* broken\n.end\n")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    with pytest.raises(model.ModelError, match="broken: ngspice exited with 1"):
        model_bench.run_deck("broken", tmp_path, env)


def test_model_bench_refuses_an_unknown_whole_circuit_deck():
    import model_bench
    with pytest.raises(SystemExit):
        model_bench.main(["--fs-deck", "model_dc"])


def test_model_bench_decks_read_three_periods_after_the_start():
    # the short deck stops 7 us in, which holds the fourth rise after 1.5 us
    # at 0.75 MHz; the long form reads the same periods from 3 us
    root = Path(__file__).resolve().parents[1] / "bench" / "model"
    short = (root / "model_fs.sp").read_text()
    long = (root / "model_fs_long.sp").read_text()
    assert "rise=4 td=1.5u" in short and "tran 0.5n 7u " in short
    assert "rise=4 td=3u" in long and "tran 0.5n 8.5u " in long
    assert 1.5e-6 + 4 / 0.75e6 < 7e-6 and 3e-6 + 4 / 0.75e6 < 8.5e-6


# ---- trim code ---------------------------------------------------------------

def test_parameters_carry_the_trim_code():
    assert model.parameters(*bench_figures()).trim_code == 64
    assert model.parameters(*bench_figures(), code=70).trim_code == 70


@pytest.mark.parametrize("code", [-1, 128, 64.0, True, "64"])
def test_parameters_refuse_a_code_outside_seven_bits(code):
    with pytest.raises(model.ModelError, match="trim code"):
        model.parameters(*bench_figures(), code=code)


def test_code_setting_takes_the_option_or_signoff():
    import model_bench
    assert model_bench.code_setting(None, {}) == 64
    assert model_bench.code_setting(70, {}) == 70
    assert model_bench.code_setting(None, {"SIGNOFF_CODE": "70.0"}) == 70
    assert model_bench.code_setting(70, {"SIGNOFF_CODE": "70.0"}) == 70
    assert model_bench.code_setting(None, {"SIGNOFF_CODE": ""}) == 64


@pytest.mark.parametrize("argument, given", [(70, "71"), (71, "70"), (64, "0")])
def test_code_setting_refuses_a_disagreement(argument, given):
    import model_bench
    with pytest.raises(model.ModelError, match="differs"):
        model_bench.code_setting(argument, {"SIGNOFF_CODE": given})


@pytest.mark.parametrize("given", ["7x", "70.5", "128", "-1", "nan"])
def test_code_setting_refuses_a_garbled_code(given):
    import model_bench
    with pytest.raises(model.ModelError):
        model_bench.code_setting(None, {"SIGNOFF_CODE": given})


def test_trim_code_rewrites_the_code_line_only():
    import model_bench
    text = (ROOT / "bench" / "model" / "trim_code.inc").read_text()
    written = model_bench.trim_code(text, 70).splitlines()
    assert ".param code=70" in written and ".param code=64" not in written
    assert len(written) == len(text.splitlines())
    assert model_bench.trim_code(text, 64).splitlines() == text.splitlines()


def test_trim_code_refuses_a_missing_or_doubled_line():
    import model_bench
    text = (ROOT / "bench" / "model" / "trim_code.inc").read_text()
    with pytest.raises(model.ModelError, match="once"):
        model_bench.trim_code(text.replace(".param code=64", ".param code=65"), 70)
    with pytest.raises(model.ModelError, match="once"):
        model_bench.trim_code(text + ".param code=64\n", 70)
    with pytest.raises(model.ModelError, match="trim code"):
        model_bench.trim_code(text, 128)


TRIM_DECK = """* trim word of trim_code.inc
.include trim_code.inc
VDDL vddl 0 1.2
XTW vddl t6 t5 t4 t3 t2 t1 t0 trim_word
{loads}
.control
op
{prints}
.endc
.end
"""


@pytest.mark.parametrize("code", [0, 1, 37, 64, 90, 127])
def test_trim_word_drives_each_bit_from_the_code(tmp_path, code):
    import subprocess
    import model_bench
    text = (ROOT / "bench" / "model" / "trim_code.inc").read_text()
    (tmp_path / "trim_code.inc").write_text(model_bench.trim_code(text, code))
    loads = "\n".join(f"R{bit} t{bit} 0 1k" for bit in range(7))
    prints = "\n".join(f'echo "bit{bit} = $&v(t{bit})"' for bit in range(7))
    (tmp_path / "trim.sp").write_text(TRIM_DECK.format(loads=loads, prints=prints))
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    names = [f"bit{bit}" for bit in range(7)]
    volts = model.parse_figures(result.stdout, names, "trim.sp")
    for bit in range(7):
        assert volts[f"bit{bit}"] == pytest.approx(1.2 * ((code >> bit) & 1), abs=1e-9)
