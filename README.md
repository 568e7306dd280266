# VFC macro for IHP SG13G2

## 1. Design

The macro is a charge-balance voltage-to-frequency converter, a hard macro on IHP
SG13G2. It turns 0 to 1.0 V at VIN into 0 to 1 MHz at FOUT, linear to 0.1% of full
scale, and has a test mode that a production tester reads with a clock and a serial
port. The analog part runs on sg13_hv devices from VDDA (3.0 to 3.6 V), the output
stage and the test counter on VDDL (1.08 to 1.32 V), over -40 to 85 C. VREF
(1.000 V) and the test clock come from the bench.

VIN drives a current through Rin (402 kohm at the default trim code) into the virtual ground VG of an
integrator with Cint (four 5 pF cap_cmim). VINT ramps down until the comparator trips
against VREF. The one-shot then dumps a packet of Cref x VREF (2.5 pF) into VG, which
lifts VINT back above the threshold. Charge balance sets
f = VIN / (Rin x Cref x VREF), so comparator delay and T_os do not enter f.

```
           TSEL[1:0]
               |
 VIN ---[vfc_switch input mux]--X--Rin, vfc_trim--+-- VG    Cint 4 x 5 pF
 VREF --+                                   |  +-----------||-----------+
        |                                   +--|- vfc_amp              |
        |   Cref 2.5 pF (in vfc_amp)           |+ (VSS)  Cc, Rz   VINT -+--> vfc_comp -- CMP
        +---[vfc_switch S1..S4, sink]----------+                           (VREF)      |
                    ^ PH1 PH2 PH3                                                       |
                    +------------------------------ vfc_oneshot <----------------------+
 vfc_bias -> bias currents                               | FOUT_HV
                                                       vfc_ls --> FOUT --> vfc_counter --> SDO, SFRM
 PD (VDDL) --[vfc_lsup]--> PDH, PDB --> vfc_bias, vfc_comp, vfc_oneshot, vfc_switch
```

Three choices set the design apart.

1. Cref's bottom plate only ever meets VSS (S2, in PH1) and VG (S4, in PH2). S4
   closes first through a slow gate ramp, a ramped 30 uA sink then discharges the
   top plate, and only then does S3 tie the top plate hard to VSS. S3 opens
   about 30 ns after S4, so the top plate is held while S4 opens.
2. The Miller capacitor's nulling resistor places the zero on the second pole
   (Zou 2024, "Design and Analysis of Miller Compensated Two-Stage Operational
   Amplifier", section 2.2, equation 7), so each packet settles without ringing.
3. The one-shot is retriggered by the comparator level after a hold-off, so an
   input above full scale saturates FOUT at f_max instead of stopping it.

The blocks are hand-written SPICE subcircuits, one a file in design/. vfc_amp is
also drawn (datasheet, section 13).

| Block | Contents |
|---|---|
| vfc_bias | beta multiplier with an rppd resistor, start-up branch, four 5 uA outputs, power-down clamps |
| vfc_amp | PMOS pair with body at VDDA, NMOS mirror, common-source second stage, Cc 1 pF, Rz, Cref as four 0.625 pF units |
| vfc_comp | two-stage continuous-time comparator, about 20 mV of hysteresis with 2 mV sigma under mismatch |
| vfc_oneshot | rppd timer on cap_cmim and PMOS gate oxide against 0.6 and 0.35 of VREF, hold-off, PH1/PH2/PH3 drivers with gaps timed from the bias |
| vfc_switch | S1 to S4, ramped top-plate sink, S4 gate driver, 44 um VIN gate, ties to VSS and VREF with a break-before-make interlock, fail-safe wells for the VIN gate and the reference tie, Cint reset and VG clamp in power-down, held after release by a bias-timed delay |
| vfc_ls | HV inverter on VDDL followed by a thin-oxide inverter |
| vfc_lsup | power-down shifter from VDDL up to VDDA, ratioed, asserting power-down when VDDL is missing, with a held pull-up five times the released one for hysteresis |
| vfc_trim | seven binary segments of Rin with NMOS bypass gates, seven cross-coupled TRIM up-shifters |
| vfc | the leaves, Rin's fixed part, Cint and wire loads |
| vfc_counter | rtl/vfc_counter.sv, the test counter on sg13g2_stdcell |

The macro has the pins in the next table.

| Pin | Level | Function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog supply |
| VSS | 0 V | ground and substrate |
| VDDL | 1.08 to 1.32 V | output stage and power-down input supply |
| VIN | 0 to 1.0 V | input, 402 kohm to VG at code 64; up to 1.2 V keeps FOUT running |
| VREF | 1.000 V | packet reference and comparator threshold |
| TSEL[1:0] | VDDA CMOS | 00 VIN, 01 input tied to VSS, 10 input tied to VREF, 11 as 01 |
| PD | VDDL CMOS | high: power-down, every analog current off, input tied to VSS, FOUT low; a missing VDDL also powers down |
| FOUT | VDDL CMOS | one pulse per packet, high for T_os |
| TRIM[6:0] | VDDL CMOS, static | gain trim code; 64 is the untrimmed part, and a higher code gives a lower full scale |

PD high powers the macro down. vfc_bias clamps every mirror off, the input is
tied to VSS whatever TSEL is, the one-shot's divider is opened and the loop is
held idle with FOUT low. Cint is shorted and VG held at VSS, so every wake-up
starts from the same state however long the power-down, and both stay so after
release until the amplifier has restarted. vfc_lsup, which shifts PD up to
VDDA, is ratioed, so a missing VDDL also powers the macro down, and its held
pull-up is five times its released one, which gives the VDDL trip about 0.1 to
0.2 V of hysteresis. The input selection is one interlock, so that TSEL and PD
edges open one tie before they close the next. The PMOS of the VIN gate and of the
reference tie sit in wells switched to the higher of their pin and VDDA, so an
input that is driven before VDDA rises draws below 0.5 nA at 1.0 V, and at most
46 nA while VDDA ramps past it (datasheet, sections 15 and 17).

TRIM[6:0] sets the gain. Rin is a chain of rppd with an rhigh share of 6.2% of
the resistance in every part, which cancels the drift that rppd alone gave
(-152 ppm/K at typ). Its fixed part sits at X, and seven binary segments of
1.703 kohm units sit at VG, each bypassed by an NMOS gate that an up-shifter
drives from TRIMk. TRIMk high puts segment k into the chain, so Rin rises by
one unit a code, from 292.6 kohm at code 0 through 401.6 kohm at code 64 to
508.9 kohm at code 127 (typ, by DC), so that code 64 reads 1.000 MHz at typ. A
part that reads from 0.73 to 1.26 MHz at code 64 can therefore be brought to
1.000 MHz. The datasheet (section 16) gives
the tester's procedure.

## 2. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row at every
corner with its source, the plots, the error model and the noise estimate, the
test mode with the tester procedure, the layout and what is not yet done. This
section keeps the rows of the specification.

The next table comes from `.ci/run` on a clean clone of commit 0e0f0af with an
empty HOME, made on 2026-12-27 (3381 s on 8 cores). It ran `signoff run` on
signoff/vfc.toml and signoff/vfc_amp.toml. vfc_amp was simulated as its extracted
layout (capacitance only) in every bench that contains it, and the other blocks as
their SPICE netlists with estimated wire loads. signoff nevertheless labels every
row of vfc.toml "schematic". The rows ran at typ (tt, 3.3 V, 27 C), slow_cold (ss,
3.0 V, -40 C, slow passives) and fast_hot (ff, 3.6 V, 85 C, fast passives). A dash
is a corner that the row does not ask for, and amp_offset gives the mean less and
plus 3 sigma of its 50 samples at typ. Every row ran at trim code 64, the
untrimmed part, unless it names another code.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| nonlinearity | ≤ 0.1 % FS | 0.01025 | 0.01042 | 0.01022 | met |
| amp_offset | -15 to 15 mV | -3.994 to 3.163 | – | – | met |
| amp_gain | ≥ 66 dB | 86.91 | 88.33 | 85.16 | met |
| amp_phase_margin | ≥ 60 deg | 66.37 | 66.88 | 64.78 | met |
| full_scale | 0.75 to 1.35 MHz | 1.000 | 0.8177 | 1.242 | met |
| ref_startup | ≤ 20 us | 8.922 | 9.049 | 8.853 | met |
| supply_current (VIN = 1.0 V, test counter at CLK 10 MHz, WSEL 4) | ≤ 400 uA | 177.8 | – | – | met |
| transfer_mid | -0.1 to 0.1 % FS | 0.03515 | – | – | met |
| ref_test | -0.1 to 0.1 % FS | -0.02103 | -0.01867 | -0.02422 | met |
| model_agreement | -1 to 1 % | 0.02657 | 0.02307 | 0.02901 | met |
| counter_bench | ≤ 0 | 0 | – | – | met |
| counter_reset | ≤ 0 | 0 | – | – | met |
| counter_agreement | ≤ 1 counts | 0 | – | – | met |
| counter_setup_slack | ≥ 0 ns | 14.97 | – | – | met |
| counter_hold_slack | ≥ 0 ns | 0.0977 | – | – | met |
| counter_routing | ≤ 0 | 0 | – | – | met |
| nonlinearity_stretch | ≤ 0.02 % FS | 0.01025 | 0.01042 | 0.01022 | met (stretch) |
| noise_stretch | ≤ 50 uV | 15.53 | 13.78 | 16.89 | met (stretch) |

Both verdicts were SIGNOFF PASS: 82 of 82 rows were met in vfc.toml and its
six planted faults were caught, and vfc_amp.toml passed drc, lvs, pex and
amp_gain_extracted. signoff/pending lists the CI time, the drawn leaves and
the hard macro, which are not done. The run took 3381 s, of which the spec
group of vfc.toml took 2638 s and its faults 653 s. That is far above the 30
minutes that CI aims at. Three layout scripts ran beside it on the same
machine. The ngspice runs of the spec group came to about 18,100 CPU s
(sampled from /proc every 3 s, so runs shorter than that are missing), where
a 2-core machine's 120 minutes hold about 14,000 CPU seconds. On this machine
a run's CPU time grows with the load: powerup at slow_cold took 1237 CPU s
here for the same 51,747 time points that took 1050 s with fewer runs beside
it (doc/notes/155). nl took 3282 CPU s, powerup 2615, wakeup 1666, tempco
1375, testmode 1036, supply 993, recovery 993, transfer 928, fs 851 and the
model 823. The records and the maximum step of each deck are in doc/notes/152
and 154 to 156.

The power-down rows are the project's own. The next table gives them from the
same run (datasheet, section 15).

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| standby_current (IDDA plus the macro's IDDL, PD high) | ≤ 1 uA | 0.001572 | 0.001055 | 0.02005 |
| standby_vin_current | ≤ 10 nA | 0.0005286 | 1.884e-06 | 0.1117 |
| standby_vref_current | ≤ 10 nA | 0.05846 | 0.03813 | 0.2813 |
| counter_leakage (CLK stopped) | ≤ 5 uA | 0.03755 | 0.002504 | 1.877 |
| vddl_loss_current (IDDA after VDDL collapses) | ≤ 1 uA | 0.01002 | 0.007299 | 0.01575 |
| wakeup_settle (after the Cint reset) | ≤ 50 us | 7.137 | 6.904 | 6.656 |
| wakeup_long_period | -100 to 100 ppm | 2.951 | -0.6505 | -0.7498 |
| wakeup_long_vg_high | ≤ 50 mV | 18.00 | 14.80 | 15.94 |
| wakeup_long_vg_low | ≥ -50 mV | -38.16 | -26.54 | -49.51 |
| wakeup_low_settle (VIN = 0.1 V) | ≤ 50 us | 15.03 | – | – |
| brownout_current (VDDL at 0.4 V) | ≤ 1 uA | 0.006587 | 0.0141 | 0.02585 |
| pd_release_high_vdda (VDDA 3.6 V) | ≤ 1000 ns | – | 130.3 | – |
| pd_release_vddl (VDDA 3.6 V) | ≤ 1.0 V | – | 0.8619 | – |
| vin_current_unpowered (VDDA at 0 V, VIN at 1.0 V) | ≤ 10 uA | 0.0002432 | 0.001015 | 0.0007183 |

The input selection's rows give the charge drawn from the pin whose tie
opens at a TSEL or PD edge, all within ±0.35 pC: from 0.117 to 0.264 pC over
the six edges and three corners (datasheet, section 15.3).

The gain trim's rows are the project's own too. The next table gives them from
the same run (datasheet, section 16). The trim picks the code from the
whole circuit's full scale at code 64 and the chain's ratios by DC, and runs
the whole circuit again at that code. The drift is the box figure over -40,
27 and 85 C at the picked code.

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| trim_step (largest step, codes 0 to 127, by DC) | ≤ 0.6 % | 0.5836 | 0.5857 | 0.5821 |
| trim_monotonic (codes that do not step up) | ≤ 0 | 0 | 0 | 0 |
| trim_gate_ron_change (closed gates, 0 to 1.0 V) | ≤ 20 ohm | 5.090 | 5.205 | 4.944 |
| trim_leakage (chain to wells and substrate) | ≤ 100 pA | 0.019 | 0.001827 | 0.1661 |
| trim_range_slow (full scale at code 0) | ≥ 1.0 MHz | 1.373 | 1.122 | 1.705 |
| trim_range_fast (full scale at code 127) | ≤ 1.0 MHz | 0.7891 | 0.6453 | 0.9804 |
| trim_full_scale (at the picked code) | 0.995 to 1.005 MHz | 1.000 (64) | 0.9997 (21) | 1.0005 (121) |
| trim_tempco (box, -40 to 85 C) | ≤ 50 ppm/K | 14.56 | 23.71 | 23.48 |
| transfer_mid_code0 | -0.1 to 0.1 % FS | 0.04326 | – | – |
| transfer_mid_code127 | -0.1 to 0.1 % FS | 0.03059 | – | – |

The nonlinearity at codes 0 and 127 is run outside CI (`make nl-codes`). It read
0.0144, 0.0146 and 0.0143% of full scale at code 0 and 0.0081, 0.0082 and
0.0081% at code 127 at typ, slow_cold and fast_hot (design and decks of commit
c6b68b2, with Rin's former fixed part, datasheet section 16.3).

The six planted faults were caught, each by the row or check that it aims at.

| Fault | Slip | Caught by |
|---|---|---|
| bias_kick_on_nb | the start-up kick of vfc_bias wired to NB | ref_startup: no settling time at any corner |
| pulldown_size_s1_s2 | S1 and S2 drawn at the size of a weak pull-down | model_agreement: -1.53 to -55.2 % over the three corners |
| bias_pd_clamp_on_nb | the power-down clamp of PB, a PMOS to VDDA, wired to NB | standby_current: 165.2 to 370.4 uA over the three corners |
| trim_segment_short | trim segment 5 drawn at the length of segment 4 | trim_monotonic: 2 codes step down at every corner |
| mux_ground_ignores_vin | the ground tie's gate line does not wait for the VIN gate | mux_in_open_pd: 0.427 and 0.792 pC at typ and fast_hot (0.172 at slow_cold) |
| counter_window_end_drop | a pulse in a window's last cycle is dropped | counter_bench: 70 failures |

The layout fault rz_shorted (Rz bypassed by a Metal4 wire in the layout
script) is vfc_amp.toml's, and lvs caught it there.

The counter rows come from three benches. counter_tb runs the self-checking
testbench (tb/vfc_counter_tb.sv) and the reset test (tb/vfc_counter_reset_tb.sv)
in Icarus, on the RTL and on the netlist synthesised onto sg13g2_stdcell.
counter_flow takes the RTL through the stock OpenROAD flow (platform ihp-sg13g2)
at CLK 50 MHz with the Liberty corners slow_1p08V_125C and fast_1p32V_m40C and a
5% derate in flow/vfc_counter.sdc. counter_agree runs the whole macro in test mode
(TSEL = 10, VIN at 0 V) with the counter acting during the run as the RTL in
Icarus through ngspice's d_cosim (tb/vfc_counter_cosim.sv), not as kit cells. It
replays the recorded CLK, RST_N and FOUT crossings into the counter bench
(tb/vfc_counter_replay.sv) and compares the words after the two that a tester
discards. The seven words read 2, 2, 1, 2, 1, 2 and 2 in both, and each
equalled the FOUT rises in its window counted from the record.

The model row compares model/vfc_model.py, with every parameter measured at the
same corner by the decks of bench/model/, against the whole circuit at
VIN = 1.0 V. The next table sets its results beside the transistors' from the
same sign-off. The model carries the velocity error at VG but not the
input-side part of the bow, so its nonlinearity lies below the nl bench's. The
noise is an estimate from .noise of the integrator front end, because ngspice
has no periodic noise analysis.

| Figure | Source | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| Full scale (MHz) | model | 1.00029 | 0.817853 | 1.24279 |
| Full scale (MHz) | transistors, model bench | 1.00002 | 0.817665 | 1.24243 |
| Nonlinearity (% FS) | model | 0.008719 | 0.008510 | 0.008956 |
| Nonlinearity (% FS) | transistors, nl bench | 0.01025 | 0.01042 | 0.01022 |
| VG at S4 opening at full scale (mV) | model | -2.240 | -1.057 | -3.235 |
| VG at S4 opening at full scale (mV) | transistors, model bench | -2.216 | -1.038 | -3.218 |
| Input noise in 1 Hz to 10 kHz (uV rms) | model, estimate | 15.53 | 13.78 | 16.89 |

## 3. Commands

The set-up on a fresh machine is part of both commands. The main job runs the
transfer bench at the typical corner and prints f(0.5 V), f(1.0 V) and the error of
f(0.5 V) against the line from 0 Hz to f(1.0 V):

    make transfer

The tests of the measurement, model, netlist, counter and layout scripts pass with:

    make test

The sign-off of the project is `signoff`, a tool that the project needs and does
not contain. `make signoff` runs `signoff run` on signoff/vfc.toml and
signoff/vfc_amp.toml, whose last lines are the verdicts. Only SIGNOFF PASS is signed
off. What is not met or not built yet is listed with its reason in signoff/pending,
which `make pending` prints. `.ci/run` installs what it uses, runs `make test` and
the whole sign-off of every configuration in signoff/, and prints signoff/pending.

The next table lists the single benches and the runs that CI does not make.

| Command | Run |
|---|---|
| `make layout` | writes build/layout/vfc_amp.gds (also part of `make build`) |
| `make layout-plot` | draws doc/plots/vfc_amp_layout.png from the GDS |
| `make model` | the model bench at typ, with the model's transfer table and error terms |
| `make model-plot` | the model at typ, then doc/plots/noise_gate.png |
| `make counter-tb` | the counter's testbench and reset test in Icarus |
| `make counter-flow` | the counter through the stock OpenROAD flow (about 80 s on 3 threads) |
| `make counter-agree` | the whole macro's test-mode words against the counter bench at typ |
| `make vref-source` | full scale against VREF's source resistance at typ |
| `make loop-plot` | amp_ac at typ, then doc/plots/loop_gain.png |
| `make nl-tight` | nl's long form at typ with reltol ten times tighter and a 0.2 ns maximum step |
| `make nl-codes` | nl at trim codes 0 and 127 at the three corners (about half an hour of CPU a run) |
| `make chain-check` | Rin's chain and its two resistor materials alone: tempco, voltage coefficient, noise, at the three corners |
| `make trim-compare` | the short full-scale deck of the trim benches against fs at the three corners |
| `make crossings` | each block's shortest bench, fs and the trim benches at the four crossings, table in build/crossings/table.md |
| `make short-compare` | each shortened deck against its long form (bench/long/, bench/nl_long.sp) at its corners, table in build/short_compare/table.md |
| `make vddl-steps` | VDDL stepped down and up while converting at the three corners: the levels at which the macro powers down and comes back |
| `make residual` | the terms of the transfer bow at the three corners |
| `make stuck` | the loop restarted from the states where loose-tolerance runs stopped |
| `make powerup-vddl-first` | the power-up bench at typ with VDDL ahead of VDDA |
| `make plots` | the transfer and packet plots from the last sign-off |
| `make datasheet RUN="..."` | doc/characteristics.rst and doc/tester_counts.rst from the last sign-off |

## 4. Repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level vfc.spice |
| layout/ | the Magic script of vfc_amp and the EXTBlock fix-up |
| bench/ | ngspice decks, the model's parameter decks (bench/model/), the nl deck generator, the crossing configuration, the frequency measurement and the counter agreement script |
| model/ | the error and noise model and its command bench |
| rtl/, tb/ | the test counter, its testbenches, the d_cosim wrapper and the replay bench |
| flow/ | the counter's synthesis script, its kit-cell netlister, and its OpenROAD flow with SDC and script |
| signoff/ | the locked limits, vfc.toml, vfc_amp.toml and pending |
| tests/ | tests of the scripts with their cases, and the planted faults |
| doc/ | datasheet with its generated tables and their generator, design review, notes of design failures, and the plots with their generators |
