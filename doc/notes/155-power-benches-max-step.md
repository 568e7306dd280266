# 155. A 5 ns maximum step on the power-up and power-down benches

## 155.1 Failure

The spec group of signoff/vfc.toml costs about 17,000 CPU s of ngspice against a budget of about 10,000 CPU s, and CI takes about 50 minutes on 8 cores against 30. In the last full run powerup, wakeup, recovery and wakeup_low took 1974, 1325, 839 and 303 CPU s, about 4,400 s together. The records of these four decks were already cut to what their figures use (doc/notes/140 and 152), so the maximum step between packets was the lever left.

## 155.2 Cause

Each deck was run at 2 ns and at 5 ns at the corners where its rows run, and the time points of each run were counted in its .dat file. A 5 ns step removes 60 to 70% of the points at the maximum step, but those points are the cheap ones. The points around the packets, where the truncation error sets the step, rose by 3 to 4% at 5 ns. In wakeup_low at typ the two runs give about 3.7 ms of CPU per point at the maximum step and 9.5 ms per point elsewhere. A deck that converts near full scale for most of its record therefore gains little. Powerup loses 10 to 12% of its points and 0 to 8% of its CPU time, and wakeup gains nothing.

In wakeup at fast_hot, period_change_ppm moved from -0.75 ppm at 2 ns to 9.80 ppm at 5 ns. Its row has no tolerance in bench/short_compare.py, so 10% of its distance to the ±100 ppm limit was used (9.9 ppm), and the change of 10.5 ppm exceeds it. The figure is the ratio of two means of two periods, and 10 ppm of a 0.8 us period is 8 ps of edge time, so the figure carries several ppm of solver error at either step (2.95 and 0.13 ppm at typ).

## 155.3 Fix

powerup, recovery and wakeup_low run with a 5 ns maximum step. The solver options stay `method=gear reltol=1e-4 trtol=1`. wakeup keeps 2 ns because of period_change_ppm at fast_hot, and its CPU time did not fall at 5 ns in any case. No record was cut. Powerup needs six settled periods after its settling edge at slow_cold (25.93 us, then 7.3 us of periods), recovery after 28.2 us at slow_cold, and wakeup_low four after 17.0 us at typ (39.9 us of periods). Powerup and recovery end about two periods after that, and wakeup_low 1.1 us after it.

No run stopped. The comparison runs below are the record of the change, since bench/long/ holds no 2 ns form of the 36 us powerup, the 38.5 us recovery or wakeup_low. The long forms bench/long/powerup.sp and bench/long/recovery.sp keep 2 ns, so `make short-compare` now also sets 5 ns against 2 ns.

Every run was `signoff sim signoff/vfc.toml BENCH --corner CORNER` (recovery with `--at vdd=3.6`) on the schematic with the extracted vfc_amp, design of commit fc968a2, one thread a run. The 2 ns runs were copies of the former decks, run as extra benches of a configuration under build/ that includes signoff/vfc.toml. CPU seconds are user plus system time of the whole `signoff sim` on a shared 8-core machine with eight to nine ngspice runs at once, so they lie well above those of the last full run (powerup at slow_cold took 1147 s here). A 2 ns run and its 5 ns run were started together or within a few minutes, but a difference of a few percent in CPU seconds may still come from the load alone. The time points do not depend on the load.

The next table gives the CPU seconds, the time points and the settle measure's figures, each as 2 ns / 5 ns. The tolerance of t_settle_us and f_settled_hz is 1% for powerup and recovery (bench/short_compare.py). For wakeup_low it is taken as 10% of the distance to the 50 us limit (3.5 us). t_settle_us and f_settled_hz differ by less than 0.05% in every run, and t_first_us by at most 0.33%.

| Bench | Corner | CPU s | Time points | t_settle_us | t_first_us | f_settled_hz |
|---|---|---|---|---|---|---|
| powerup | typ | 560 / 559 | 65252 / 58394 | 4.01839 / 4.01797 | 0.168856 / 0.168295 | 1000020 / 1000020 |
| powerup | slow_cold | 1147 / 1050 | 59116 / 51746 | 5.92812 / 5.92939 | 0.30432 / 0.304026 | 817664 / 817663 |
| powerup | fast_hot | 604 / 590 | 72052 / 65520 | 2.63317 / 2.63192 | 0.360681 / 0.360087 | 1242430 / 1242430 |
| recovery, 3.6 V | typ | 308 / 284 | 39880 / 30024 | 22.3334 / 22.3330 | 22.3334 / 22.3330 | 999787 / 999778 |
| recovery, 3.6 V | slow_cold | 263 / 227 | 34156 / 23873 | 25.2326 / 25.2320 | 25.2326 / 25.2320 | 817559 / 817558 |
| recovery, 3.6 V | fast_hot | 435 / 395 | 51229 / 42017 | 18.5431 / 18.5428 | 18.5431 / 18.5428 | 1242130 / 1242120 |
| wakeup_low | typ | 322 / 268 | 50230 / 34526 | 15.0264 / 15.0254 | 0.113922 / 0.113905 | 100331 / 100331 |

The figures that the decks print to the log agree as closely. The largest differences are vint_20us of powerup at fast_hot (0.6524 against 0.6551 V, 0.4%), vint_10us at slow_cold (-0.665 against -0.659 uV) and pdh_20us at fast_hot (0.32 against 0.24 uV), the last two being 0 V for every purpose. vg_park of recovery and every figure of wakeup_low agree within 0.06%.

The next table gives the wakeup runs, which the deck does not keep, in the same form.

| Corner | CPU s | Time points | t_settle_us | period_change_ppm | vg_max_mv | vg_min_mv |
|---|---|---|---|---|---|---|
| typ | 472 / 514 | 49071 / 45806 | 7.13734 / 7.13696 | 2.95 / 0.13 | 17.999 / 17.990 | -38.157 / -38.197 |
| slow_cold | 418 / 410 | 44967 / 41351 | 6.90374 / 6.90367 | -0.65 / 0.45 | 14.804 / 14.792 | -26.544 / -26.607 |
| fast_hot | 583 / 561 | 54349 / 51281 | 6.65607 / 6.65534 | -0.75 / 9.80 | 15.945 / 15.945 | -49.511 / -49.560 |

## 155.4 What remains

The four benches came to 5112 CPU s at 2 ns in these runs and come to 4846 s with the kept changes, 5% less, against a target of about 2,700 s of the last full run's 4,400. The larger step does not reach the target on these decks, because most of their CPU time is spent in packets at full scale. The remaining cost sits in the packets themselves and in the 10 us supply ramps of powerup, which the specification sets.

vg_min_mv of wakeup at fast_hot is -49.51 mV at 2 ns against the row's -50 mV limit, so that row has 0.5 mV of margin.
