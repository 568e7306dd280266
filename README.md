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

The design has changed since the last clean-clone run that passed. A run of
commit bcd1b91 (2026-12-26), with the Cint reset, the shifter's hysteresis, the
interlocked input selection, the shorter records and Rin's longer fixed part
(code 64 now reads 1.000 MHz at typ), was stopped after its spec group, which
failed. standby stopped at slow_cold with "Timestep too small", the operating
points of amp_ac and amp_offset failed, the model bench failed at typ, and
powerup's record was too short at slow_cold. signoff/pending lists them with
what has been mended since. The spec group took 2429 s on 8 cores and about
17,200 CPU s, so CI is still far above 30 minutes. Its new rows were met at
every corner and are given in the datasheet, section 15.

The next table comes from `.ci/run` on a clean clone of commit b117964 with an
empty HOME, made on 2026-12-26 (3204 s on 8 cores), on the design before those
changes. It ran `signoff run` on
signoff/vfc.toml and signoff/vfc_amp.toml. vfc_amp was simulated as its extracted
layout (capacitance only) in every bench that contains it, and the other blocks as
their SPICE netlists with estimated wire loads. signoff nevertheless labels every
row of vfc.toml "schematic". The rows ran at typ (tt, 3.3 V, 27 C), slow_cold (ss,
3.0 V, -40 C, slow passives) and fast_hot (ff, 3.6 V, 85 C, fast passives). A dash
is a corner that the row does not ask for, and amp_offset gives the mean less and
plus 3 sigma of its 50 samples at typ. Every row ran at trim code 64, the
untrimmed part.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| nonlinearity | ≤ 0.1 % FS | 0.01043 | 0.0104 | 0.01042 | met |
| amp_offset | -15 to 15 mV | -3.329 to 3.265 | – | – | met |
| amp_gain | ≥ 66 dB | 86.91 | 88.33 | 85.16 | met |
| amp_phase_margin | ≥ 60 deg | 66.41 | 66.91 | 64.82 | met |
| full_scale | 0.75 to 1.35 MHz | 1.015 | 0.8298 | 1.261 | met |
| ref_startup | ≤ 20 us | 8.922 | 9.049 | 8.853 | met |
| supply_current | ≤ 400 uA | 178.1 | – | – | met |
| transfer_mid | -0.1 to 0.1 % FS | 0.0356 | – | – | met |
| ref_test | -0.1 to 0.1 % FS | -0.02097 | -0.01875 | -0.02404 | met |
| model_agreement | -1 to 1 % | 0.02723 | 0.02284 | 0.02938 | met |
| counter_bench | ≤ 0 | 0 | – | – | met |
| counter_reset | ≤ 0 | 0 | – | – | met |
| counter_agreement | ≤ 1 counts | 0 | – | – | met |
| counter_setup_slack | ≥ 0 ns | 14.97 | – | – | met |
| counter_hold_slack | ≥ 0 ns | 0.0977 | – | – | met |
| counter_routing | ≤ 0 | 0 | – | – | met |
| nonlinearity_stretch | ≤ 0.02 % FS | 0.01043 | 0.0104 | 0.01042 | met (stretch) |
| noise_stretch | ≤ 50 uV | 15.5 | 13.75 | 16.86 | met (stretch) |

Both verdicts were SIGNOFF PASS: 69 of 69 rows were met in vfc.toml and its
five planted faults were caught, and vfc_amp.toml passed drc, lvs, pex and
amp_gain_extracted. signoff/pending lists the repairs of the last design review,
the drawn leaves and the hard macro, which are not built yet. The run took
3204 s, of which the spec group of vfc.toml took 2599 s and its faults 535 s.
That is far above the 30 minutes that CI aims at. The runs of the spec group
add up to about 20,600 s, each on one thread, where a 2-core machine's
120 minutes hold about 14,000 CPU seconds. The trim's benches take about 1,630
of them (trim 560, tempco 1,060, trim_chain 10), the transfer rows at codes 0
and 127 about 790, and every whole-circuit deck now carries the trim network. A first run on commit f01ecc1 took 3591 s and failed one
row, vddl_loss_current at slow_cold, whose deck lost its period before the
collapse (doc/notes/132).

The amplifier's phase margin is about 1.8 degrees lower than before the trim
(68.18, 68.63 and 66.54 degrees on commit 286baf2), because the channels of
the closed bypass gates sit at VG.

The power-down rows are the project's own. The next table gives them from the
same run (datasheet, section 15).

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| standby_current (IDDA plus the macro's IDDL, PD high) | ≤ 1 uA | 0.01192 | 0.006945 | 0.03643 |
| standby_vin_current | ≤ 10 nA | 0.0005283 | 1.658e-06 | 0.1115 |
| standby_vref_current | ≤ 10 nA | 0.05966 | 0.04843 | 0.2705 |
| counter_leakage (CLK stopped) | ≤ 5 uA | 0.03755 | 0.002504 | 1.877 |
| vddl_loss_current (IDDA after VDDL collapses) | ≤ 1 uA | 0.01868 | 0.01301 | 0.02841 |
| wakeup_settle | ≤ 50 us | 1.217 | 1.287 | 0.3402 |
| vin_current_unpowered (VDDA at 0 V, VIN at 1.0 V) | ≤ 10 uA | 2.287e-05 | 5.447e-05 | 0.0004743 |

The gain trim's rows are the project's own too. The next table gives them from
the same run (datasheet, section 16). The trim picks the code from the
whole circuit's full scale at code 64 and the chain's ratios by DC, and runs
the whole circuit again at that code. The drift is the box figure over -40,
27 and 85 C at the picked code, against 152.6, 152.9 and 153.5 ppm/K for the
design before the trim, whose Rin was rppd alone.

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| trim_step (largest step, codes 0 to 127, by DC) | ≤ 0.6 % | 0.5956 | 0.5978 | 0.594 |
| trim_monotonic (codes that do not step up) | ≤ 0 | 0 | 0 | 0 |
| trim_gate_ron_change (closed gates, 0 to 1.0 V) | ≤ 20 ohm | 5.186 | 5.306 | 5.035 |
| trim_leakage (chain to wells and substrate) | ≤ 100 pA | 0.01921 | 0.001847 | 0.1677 |
| trim_range_slow (full scale at code 0) | ≥ 1.0 MHz | 1.401 | 1.145 | 1.74 |
| trim_range_fast (full scale at code 127) | ≤ 1.0 MHz | 0.7984 | 0.6529 | 0.9918 |
| trim_full_scale (at the picked code) | 0.995 to 1.005 MHz | 1.002 (67) | 1.002 (24) | 0.9986 (125) |
| trim_tempco (box, -40 to 85 C) | ≤ 50 ppm/K | 14.13 | 23.31 | 23.17 |
| transfer_mid_code0 | -0.1 to 0.1 % FS | 0.04378 | – | – |
| transfer_mid_code127 | -0.1 to 0.1 % FS | 0.03083 | – | – |

The nonlinearity at codes 0 and 127 is run outside CI (`make nl-codes`). It read
0.0144, 0.0146 and 0.0143% of full scale at code 0 and 0.0081, 0.0082 and
0.0081% at code 127 at typ, slow_cold and fast_hot (design and decks of commit
c6b68b2, datasheet section 16.3).

The six planted faults were caught, each by the row or check that it aims at.

| Fault | Slip | Caught by |
|---|---|---|
| bias_kick_on_nb | the start-up kick of vfc_bias wired to NB | ref_startup: no settling time at any corner |
| pulldown_size_s1_s2 | S1 and S2 drawn at the size of a weak pull-down | model_agreement: -4.51, -1.56 and -49.8 % at typ, slow_cold and fast_hot |
| bias_pd_clamp_on_nb | the power-down clamp of PB, a PMOS to VDDA, wired to NB | standby_current: 246.3, 165.2 and 370.4 uA at typ, slow_cold and fast_hot |
| trim_segment_short | trim segment 5 drawn at the length of segment 4 | trim_monotonic: 2 codes step down at every corner |
| rz_shorted | Rz bypassed by a Metal4 wire in the layout script | lvs of vfc_amp |
| counter_window_end_drop | a pulse in a window's last cycle is dropped | counter_bench: 70 failures |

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
| Full scale (MHz) | model | 1.01518 | 0.830028 | 1.26129 |
| Full scale (MHz) | transistors, model bench | 1.01491 | 0.829839 | 1.26092 |
| Nonlinearity (% FS) | model | 0.008849 | 0.008637 | 0.009086 |
| Nonlinearity (% FS) | transistors, nl bench | 0.01043 | 0.0104 | 0.01042 |
| VG at S4 opening at full scale (mV) | model | -2.239 | -1.052 | -3.236 |
| VG at S4 opening at full scale (mV) | transistors, model bench | -2.207 | -1.028 | -3.213 |
| Input noise in 1 Hz to 10 kHz (uV rms) | model, estimate | 15.5 | 13.75 | 16.86 |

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
