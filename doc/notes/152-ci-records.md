# 152. CI time and the length of the whole-circuit records

## 152.1 Failure

A clean-clone `.ci/run` of commit 5671804 took 3186 s on 8 cores against a budget of 30 minutes: 2615 s for the spec group of signoff/vfc.toml, whose runs add up to about 20,700 CPU s, and 506 s for the faults. The faults group's time is the model bench's three corners, run one after the other for the planted fault pulldown_size_s1_s2 (125, 148 and 231 s). Ten whole-circuit benches held about 17,400 CPU s of the spec group.

## 152.2 Cause

Each whole-circuit run costs about 8 ms of CPU a time point, and the time points are of two kinds. Around each packet the step is set by the truncation error, and a packet costs about 11 CPU s. Between packets the 2 ns maximum step sets the step (doc/notes/30), 500 points a microsecond, which is 44% of the points of nl. The records were longer than their figures need. nl held each level for 5.5 periods at the lowest full scale that the specification allows (0.75 MHz), which at typ is 7.4 periods, and at fast_hot 9.2. Most other decks ran several microseconds past their last measured period, and the settle measurement asked for ten settled periods after a loop that holds its period to 1e-5 from the first settled period on. comp_tb loaded its comparators with two whole one-shots (doc/notes/151). A looser solver setting did not hold (doc/notes/150).

## 152.3 Fix

Records were cut to what their figures use, and each cut deck is compared with its long form (the former deck, kept in bench/long/ and as bench/nl_long.sp) at the corners where it runs, by `make short-compare`. The table of both figures goes to build/short_compare/table.md.

| Bench | Former record | New record |
|---|---|---|
| nl | 10 levels of 5.5 periods at 0.75 MHz, 215 us | 10 levels of 5 FOUT periods, stepped by FOUT itself, 135 us at typ |
| fs | 20 us, full scale from 4 us, 1.2 V from 12 us | 13.5 us, full scale from 2.5 us, 1.2 V from 7.5 us |
| transfer | 30 us, step to 1.0 V at 20 us | 21.5 us, step at 14.5 us |
| testmode | 22 us | 17.5 us |
| supply | 2.9 us | 2.4 us, IDDL window from 0.62 us |
| recovery | 61 us, ten settled periods | 38.5 us, six settled periods |
| powerup | 40 us, ten settled periods | 36 us, six settled periods |
| comp_tb | two one-shots as loads | the one-shot's input inverter as load |
| model_fs | 8.5 us, periods from 3 us | 7 us, periods from 1.5 us |

nl now steps VIN after every fifth FOUT rise, through a divider and a one-hot shift register in XSPICE, and stops the run once the last level has had its five rises (bench/make_nl.py). The measurement skips the first rise after each step and averages the three whole periods that follow, as before, and takes its windows from the level that the deck writes beside FOUT. The record therefore fits each corner's own full scale, and also the trim codes whose full scale falls to 0.65 MHz. At typ it gave every level's frequency within 0.14 ppm of the former deck and nl_pct_fs 0.010434 against 0.010430 % FS, in 1046 CPU s against 1540 s.

The settle measurement of powerup and recovery asks for six settled periods (`--tail 3`) in place of ten. In the clean-clone runs every period after the settling edge was within 1e-5 of the last one, and the settle times read from the same waveforms with three and with five tail periods were equal at each corner checked (powerup at slow_cold and fast_hot, recovery at slow_cold and fast_hot, wakeup at slow_cold).

## 152.4 What remains

The first short runs of `make short-compare` (design of commit 975068d, schematic with the extracted vfc_amp, CPU seconds of `signoff sim` on one thread on a shared 8-core machine) are set against the clean-clone CI's wall seconds of the former decks in the next table. Their figures were checked against that CI's logs of the former decks, and for fs at typ and slow_cold against reruns of the long forms, and each lies within the target's tolerance.

| Bench | Runs | Former, CI | Short |
|---|---|---|---|
| nl | typ, slow_cold, fast_hot | 1540, 1392, 1749 | 1046, 1031, 959 |
| fs | typ, slow_cold, fast_hot | 353, 299, 415 | 257, 227, 267 |
| transfer | typ at codes 64, 0, 127 | 366, 496, 297 | 248, 362, 249 |
| testmode | typ, slow_cold, fast_hot | 349, 300, 394 | 279, 240, 296 |
| supply | typ | 1128 | 919 |
| recovery | typ, slow_cold, fast_hot at 3.6 V | 700, 599, 855 | 298, 206, 367 |
| powerup | typ, slow_cold, fast_hot | 644, 1034, 706 | 468, 669, 464 |
| model, wall seconds | typ, fast_hot | 162, 204 | 117, 123 |
| comp_tb | typ, slow_cold, fast_hot | 315, 537, 340 | 5, 5, 5 |

With every other bench as before, the spec group comes to about 14,300 CPU s against 20,700, still well above the 10,000 CPU s of the budget, so `.ci/run` still exceeds 30 minutes on 8 cores. The remaining levers are a larger maximum step between packets, which stopped runs before (doc/notes/30) and saved 28% at 5 ns on a deck held at 0.1 V, the wakeup bench (20 us for a settling of at most 1.3 us), and the test counter's transistors in supply.

## 152.5 Powerup at slow_cold after the merge

In the clean-clone run of commit bcd1b91 (2026-12-26), with Rin 2.1% longer (doc/notes/133) and the PD shifter's slower edges (doc/notes/145 and 147), powerup at slow_cold settled at 25.93 us and its 33 us record ended before six settled periods, so the measure gave no figure. The record is now 36 us. At slow_cold it then settled at 5.928 us (`signoff sim signoff/vfc.toml powerup --corner slow_cold`, commit edd8682, schematic with the extracted vfc_amp).
