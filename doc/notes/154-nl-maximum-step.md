# 154. A 5 ns maximum step for the nl deck

## 154.1 Failure

The nl bench cost about 1050 CPU s a corner in the last full run, above the 900 CPU s that a single run of the spec group may take, and its three corners held about 3200 of the group's 17,000 CPU s.

## 154.2 Cause

The nl deck steps VIN after every fifth FOUT rise (doc/notes/152), so each of the ten levels costs five packets, and the record cannot be cut further without measuring fewer periods. The rest of the time points lie between packets, where the 2 ns maximum step sets the step. In the 2 ns run at typ, 60,702 of 140,565 time points had a step above 1.9 ns. At 0.1 V a period lasts about 10 us and is almost all at the maximum step.

The start costs little. The loop starts from VINT = 1.06 V and VG = 0 V, and the first FOUT rise comes 0.29 us after time zero at typ, so no cheaper start was looked for.

## 154.3 Fix

bench/make_nl.py writes nl.sp with a 5 ns maximum step. The solver options stay as in bench/vfc_fixture.inc (gear, reltol=1e-4, trtol=1), and nl_long.sp, nl_low.sp and nl_tight.sp are unchanged. The deck was run at typ, slow_cold and fast_hot against the 2 ns deck of the same design. All six runs went through without a "Timestep too small" stop.

Each run was `signoff sim signoff/vfc.toml nl --corner CORNER` on one thread, design of commit fc968a2, schematic with the extracted vfc_amp, ngspice-45, on an 8-core machine shared with other runs (load average 7 to 9). CPU seconds are user plus system time from /usr/bin/time, and under that load they vary by several percent from run to run. The tolerances are those of bench/short_compare.py for nl (0.001 % FS for nl_pct_fs, 1% for f_fs_hz).

| Corner | CPU s, 2 ns | CPU s, 5 ns | Time points, 2 ns | Time points, 5 ns | nl_pct_fs, 2 ns | nl_pct_fs, 5 ns | f_fs_hz, 2 ns | f_fs_hz, 5 ns | Stops |
|---|---|---|---|---|---|---|---|---|---|
| typ | 1022 | 874 | 140,565 | 105,452 | 0.010293 | 0.010254 | 1,000,019.6 | 1,000,020.2 | none |
| slow_cold | 1105 | 921 | 158,940 | 114,595 | 0.010451 | 0.010417 | 817,663.3 | 817,663.1 | none |
| fast_hot | 1017 | 886 | 123,163 | 96,264 | 0.010296 | 0.010222 | 1,242,433.1 | 1,242,440.8 | none |

nl_pct_fs moved by at most 0.000075 % FS, and the worst level (1.0 V at typ and slow_cold, 0.1 V at fast_hot) is the same at both steps. The next table gives each level's frequency in kHz at both steps and their difference in ppm.

| VIN (V) | typ, 2 ns | typ, 5 ns | ppm | slow_cold, 2 ns | slow_cold, 5 ns | ppm | fast_hot, 2 ns | fast_hot, 5 ns | ppm |
|---|---|---|---|---|---|---|---|---|---|
| 0.1 | 100.3306 | 100.3306 | +0.4 | 81.9755 | 81.9757 | +2.6 | 124.8100 | 124.8099 | -0.9 |
| 0.2 | 200.3634 | 200.3634 | -0.1 | 163.7735 | 163.7734 | -0.5 | 249.0759 | 249.0758 | -0.4 |
| 0.3 | 300.3797 | 300.3797 | +0.0 | 245.5579 | 245.5579 | -0.0 | 373.3200 | 373.3198 | -0.6 |
| 0.4 | 400.3792 | 400.3800 | +2.0 | 327.3292 | 327.3288 | -1.4 | 497.5430 | 497.5427 | -0.6 |
| 0.5 | 500.3621 | 500.3620 | -0.1 | 409.0872 | 409.0865 | -1.6 | 621.7433 | 621.7447 | +2.4 |
| 0.6 | 600.3280 | 600.3282 | +0.4 | 490.8313 | 490.8301 | -2.3 | 745.9241 | 745.9242 | +0.2 |
| 0.7 | 700.2773 | 700.2771 | -0.2 | 572.5606 | 572.5600 | -1.2 | 870.0848 | 870.0825 | -2.6 |
| 0.8 | 800.2091 | 800.2089 | -0.1 | 654.2778 | 654.2768 | -1.5 | 994.2214 | 994.2233 | +2.0 |
| 0.9 | 900.1233 | 900.1234 | +0.1 | 735.9782 | 735.9788 | +0.8 | 1118.3370 | 1118.3351 | -1.7 |
| 1.0 | 1000.0196 | 1000.0202 | +0.6 | 817.6633 | 817.6631 | -0.2 | 1242.4331 | 1242.4408 | +6.2 |

The three corners now take about 2680 CPU s against 3140 s.

## 154.4 What remains

The saving is 13% to 17% a corner, because the packets now hold about three quarters of the time points. Within a packet the truncation error sets the step, down to a few picoseconds, and the fixture's solver options are not loosened (doc/notes/150). With five packets a level, no corner can come near 650 CPU s.

slow_cold took 921 CPU s in its first 5 ns run and 1037 s in a second run of the same deck beside two other nl runs, so it may still exceed the 900 s cap on a loaded machine. The time points of a deck do not change from run to run, and they fell by 28% at slow_cold. A 10 ns maximum step at slow_cold went through twice with nl_pct_fs 0.010413 % FS and 100,702 time points, in 979 and 981 CPU s. It was not run at the other corners, because it showed no clear saving against 5 ns and larger steps stopped other decks before (doc/notes/30).
