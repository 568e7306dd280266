# 131. rhigh in Rin's chain, checked in the kit's models

## 131.1 Checks

Rin's chain puts rhigh beside rppd at 6.2% of its resistance, so that the tempco of rhigh (-2300 ppm/K) cancels most of that of rppd (+170 ppm/K), as doc/notes/130 describes. Before the design relies on rhigh, bench/chain_check.sp checks it in ngspice with the kit's models. The deck drives three parts with 2.5 uA each, the current at full scale, with the far end at 0 V: the chain at code 64, the rhigh of the fixed part alone (w = 1 um, l = 11.90 um) and the rppd of the fixed part alone (l = 1044.77 um). A second copy of the chain runs from VIN = 0.05 to 1.0 V with VG held at 0 V.

`make chain-check` runs the deck at typ, slow_cold and fast_hot, which bring the resistor sections res_typ, res_wcs and res_bcs. The target fails when any operating point in the log fell back to a transient one. Every figure below comes from that target on the schematic (2026-12-26), except the probed sweep of section 131.3.

## 131.2 Temperature coefficient

Each part is read at -40, 27 and 85 C. The slope is (R(85 C) - R(-40 C)) / (R(27 C) x 125 K). The box figure is the span of the three resistances over the same product, so it equals the magnitude of the slope only where the resistance is monotonic over the range.

The next table gives the resistances and both figures.

| Part | Corner | R(-40 C) (kohm) | R(27 C) (kohm) | R(85 C) (kohm) | Slope (ppm/K) | Box (ppm/K) |
|---|---|---|---|---|---|---|
| chain, code 64 | typ | 396.09 | 395.72 | 396.85 | +15.2 | 22.9 |
| chain, code 64 | slow_cold | 439.87 | 438.88 | 439.68 | -3.6 | 18.2 |
| chain, code 64 | fast_hot | 352.32 | 352.56 | 354.03 | +38.8 | 38.8 |
| rhigh, fixed part | typ | 20.654 | 17.751 | 15.509 | -2318.9 | 2318.9 |
| rhigh, fixed part | slow_cold | 25.771 | 22.149 | 19.351 | -2318.9 | 2318.9 |
| rhigh, fixed part | fast_hot | 15.537 | 13.354 | 11.666 | -2318.9 | 2318.9 |
| rppd, fixed part | typ | 265.92 | 268.49 | 271.49 | +166.1 | 166.1 |
| rppd, fixed part | slow_cold | 292.50 | 295.33 | 298.64 | +166.1 | 166.1 |
| rppd, fixed part | fast_hot | 239.33 | 241.65 | 244.35 | +166.1 | 166.1 |

rhigh follows the kit's figures in every section. Its tc1 of -2300 ppm/K and tc2 of 2.1 ppm/K² give a slope of tc1 - 9 tc2 = -2318.9 ppm/K over this range, which is what was read. rppd reads 0.3 ppm/K below the 166.4 ppm/K that its own tc1 and tc2 give, because its heads have a tc1 of their own (-950 ppm/K).

The chain reads +15.2 ppm/K at typ, close to the +16 ppm/K of the design, but -3.6 ppm/K at slow_cold and +38.8 ppm/K at fast_hot. The rhigh sheet moves by 25% between the sections and the rppd sheet by 10%, so rhigh's share of the chain becomes about 7.0% with res_wcs and 5.2% with res_bcs. The two materials weighted by their shares give +12, -8 and +36 ppm/K. The further 2.4 to 3.9 ppm/K comes from neither material, and the six closed bypass gates are its likely source. The kit's corners move both sheets the same way, so a wafer on which they move apart can shift the share further than this. At typ and slow_cold the chain's resistance has its minimum between -40 and 27 C, and the box figure exceeds the slope.

## 131.3 Voltage coefficient

The change of resistance from VIN = 0.05 to 1.0 V is read for the whole chain and for the rhigh of its fixed part, from the drop across that rhigh and the current at X. The next table gives both, with the drop across that rhigh at VIN = 1.0 V.

| Corner | Chain (ppm) | rhigh, fixed part (ppm) | Drop across rhigh at 1.0 V (mV) |
|---|---|---|---|
| typ | +1.84 | +0.91 | 44.9 |
| slow_cold | +1.59 | +0.94 | 58.6 |
| fast_hot | +48.2 | +0.88 | 33.0 |

rhigh stays below 1 ppm at the 33 to 59 mV that it sees. At fast_hot the chain's 48 ppm comes from the open bypass gate of segment 6. A sweep of the chain with each part probed (a deck run once with `signoff sim` at fast_hot and not kept, schematic, 2026-12-26) showed the rppd and the rhigh of segment 6 both reading 132 ppm higher at VIN = 1.0 V than at 0.1 V, while those of the fixed part moved by 1.5 and 0.9 ppm. An equal change in two materials is current that passes the segment through the off NMOS (20 um, ff, 85 C), whose share of the current falls as the drop across it rises. The change is monotonic and far below the 0.1% of the nonlinearity row.

## 131.4 Noise

The noise is read at the chain's top node, where the 2.5 uA source leaves it open. The density at 10 kHz is compared with 4kTR of the chain's own resistance at the corner's temperature. The noise in 1 Hz to 10 kHz is compared with that of an rppd alone, whose length the deck sets so that its resistance matches the chain's within 3.1 ppm. The Sparse solver is used, because KLU breaks .noise.

The next table gives both comparisons.

| Corner | Chain at 10 kHz (nV/rtHz) | 4kTR (nV/rtHz) | Ratio | Chain, 1 Hz to 10 kHz (uV rms) | rppd alone (uV rms) | Ratio |
|---|---|---|---|---|---|---|
| typ | 81.465 | 80.990 | 1.0059 | 8.4105 | 8.1715 | 1.0293 |
| slow_cold | 76.260 | 75.258 | 1.0133 | 8.1543 | 7.6202 | 1.0701 |
| fast_hot | 83.909 | 83.680 | 1.0027 | 8.5249 | 8.4251 | 1.0118 |

The flicker of rhigh (kfn 5.2e-10, against 4.6e-11 for rppd) raises the chain's density at 10 kHz by 1.3% at most, so a reading at 10 kHz still measures thermal noise. Over 1 Hz to 10 kHz the chain at full-scale current gives up to 7% more than rppd alone, which is 2.0, 2.9 and 1.3 uV rms in quadrature at typ, slow_cold and fast_hot.

The error model's noise estimate does not hold that part. Its front-end deck holds VINT at the working level with a servo on VIN, so Rin carries only the leakage into VG and shows no flicker. Its own check of Rin (model_noise) reads the chain at 10 kHz with no DC current through it. In `signoff sim signoff/vfc.toml model` (schematic, 2026-12-26) it read 80.989, 75.255 and 83.681 nV/rtHz against 4kTR of 80.990, 75.258 and 83.680 nV/rtHz at typ, slow_cold and fast_hot.

## 131.5 Operating point

No log of the three runs holds "Transient op started", so the up-shifters and the bypass gates reached a true DC operating point at every corner and temperature, with TRIM6 at VDDL and the other bits at 0 V.
