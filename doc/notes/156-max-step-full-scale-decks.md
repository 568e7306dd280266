# 156. A 5 ns maximum step on the full-scale decks

## 156.1 Failure

After the record cuts of doc/notes/152, the spec group of signoff/vfc.toml still cost about 17,000 CPU s against a budget of about 10,000. fs, transfer, testmode, counter_agree, supply, trim and tempco took about 5,760 CPU s of it in the last full run. A maximum step of 5 ns in place of 2 ns between packets was expected to remove most of the points that the 2 ns step forces.

## 156.2 Cause

These decks run at or near full scale, where the truncation error sets the step around each packet and the 2 ns maximum sets it only in the gaps. With 5 ns alone the accepted time points fell by 6 to 15% (supply by 4%), but the CPU time by at most 9%, and in two runs it rose with fewer points (fs at slow_cold from 222 s to 238 s, transfer at code 64 from 266 s to 277 s). The points that go are the cheap ones between packets. The testmode deck at typ was run again by hand (`ngspice -b` on the run folder's run.sp with `rusage all`), and the next table gives ngspice's own counts.

| Count | 2 ns | 5 ns |
|---|---|---|
| accepted time points | 30227 | 26651 |
| rejected time points | 10359 | 10666 |
| Newton iterations | 128507 | 122517 |
| CPU s | 271 | 250 |

Matrix loading (the transistor models) takes 83% of the time, so the CPU time follows the iterations. The 3576 points that the larger step removes took 1.7 iterations each, and 307 more steps were rejected around the packets. The same two decks took 250 and 244 CPU s in `signoff sim` an hour earlier, so on this shared machine the CPU time of one deck scatters by about 8% between runs, as much as the step saves.

supply costs about 100 ms a time point against about 8 ms for the other decks. Its synthesised test counter holds 2732 transistors (58 sg13g2_dfrbpq_1 among 184 cells) beside the macro's 402, and each edge of the 10 MHz clock is a breakpoint that switches the counter's clock pins. The deck makes 8789 points over 2.4 us at 2 ns (a mean step of 0.27 ns) and 8403 at 5 ns, so the maximum step sets few of them.

## 156.3 Fix

Every deck of this note runs with a 5 ns maximum step (`tran 0.5n T 0 5n uic`). The solver options of bench/vfc_fixture.inc and of trim_fs.sp (`method=gear reltol=1e-4 trtol=1`) are unchanged. fs and transfer also start their measurements earlier, as the next table gives.

| Deck | Former record | New record |
|---|---|---|
| fs | 13.5 us, full scale from 2.5 us, 1.2 V from 7.5 us, measured from 9 us | 12.5 us, full scale from 1.5 us, 1.2 V from 6.5 us, measured from 8 us |
| transfer | 21.5 us, 0.5 V from 4 us, step at 14.5 us, measured from 16 us | 19.5 us, 0.5 V from 2 us, step at 12.5 us, measured from 14 us |
| testmode, counter_agree, supply, trim_fs | unchanged | unchanged |

In fs the first FOUT rise after 1.5 us is the second rise at slow_cold, the third at typ and the fourth at fast_hot, and the period that it starts lies within 4, 1 and 21 ppm of the settled period. Where a rise lies close to 1.5 us (1.518 us at slow_cold, 1.471 us at fast_hot) and moves across it, the window starts one period later or earlier, on a period within 5 ppm of the settled one. Each measurement keeps its number of periods and its wait of 1.5 us after a step.

Each new deck was run against the former deck (2 ns, former record) at every corner and `--at` point that signoff/vfc.toml gives it, and no run stopped. The CPU seconds are the user and system time of `signoff sim signoff/vfc.toml BENCH --corner CORNER` (with `--at code=N` for transfer), one thread a run, on a shared 8-core machine with a load of about 8. The runs used the design of commit fc968a2 on the schematic, with vfc_amp extracted. The next table gives the CPU seconds and the accepted time points that ngspice reports, summed over the trim_fs runs for tempco.

| Bench | Corner | CPU s, 2 ns | CPU s, new | Time points, 2 ns | Time points, new |
|---|---|---|---|---|---|
| fs | typ | 262 | 252 | 29302 | 25236 |
| fs | slow_cold | 222 | 199 | 25655 | 21293 |
| fs | fast_hot | 292 | 257 | 33497 | 29307 |
| transfer | typ, code 64 | 266 | 232 | 32582 | 25878 |
| transfer | typ, code 0 | 393 | 310 | 40373 | 33522 |
| transfer | typ, code 127 | 244 | 198 | 27480 | 20954 |
| testmode | typ | 250 | 244 | 30226 | 26650 |
| testmode | slow_cold | 233 | 225 | 28065 | 24360 |
| testmode | fast_hot | 303 | 274 | 34950 | 31607 |
| supply | typ | 876 | 844 | 8789 | 8403 |
| counter_agree | typ | 399 | 373 | 46165 | 43085 |
| tempco | typ | 348 | 339 | 35960 | 33203 |
| tempco | slow_cold | 423 | 414 | 43665 | 39840 |
| tempco | fast_hot | 485 | 462 | 50660 | 45892 |

The tempco runs hold every trim_fs run of the trim bench at the same corner (code 64 and the picked code at the corner's temperature), so trim was not run on its own. Its CPU time falls with the trim_fs runs.

Every figure agrees with the former deck within the tolerance of bench/short_compare.py. That file gives none for tempco and trim. Their frequencies without a limit take its 1% for frequencies, and tempco_ppm_k and f_trim_mhz take 10% of the distance from the figure to its limit (2.6 to 3.5 ppm/K, and 0.00045 MHz, the smallest of the three corners). The trim rows are the trim_fs runs of the tempco folders at the corner's temperature. f_code0_mhz and f_code127_mhz scale with f64_mhz through the DC chain, which the step does not touch.

| Bench | Corner | Figure | 2 ns | New | Difference | Tolerance |
|---|---|---|---|---|---|---|
| fs | typ | f_fs_mhz | 1.00002 | 1.00002 | 0 | 1 % |
| fs | typ | f_1v2_mhz | 1.199755 | 1.199753 | -1.44e-06 | 1 % |
| fs | typ | f_ratio_1v2 | 1.199731 | 1.19973 | -1.44e-06 | 0.011 |
| fs | typ | tos_ns | 302.906 | 302.872 | -0.034 | 1 % |
| fs | typ | gap12_ns | 18.832 | 18.832 | 0 | 1 % |
| fs | typ | gap31_ns | 18.381 | 18.381 | 0 | 1 % |
| fs | typ | vg_max_mv | 15.13061 | 15.13068 | 7e-05 | 0.5 |
| fs | typ | vg_min_mv | -33.44385 | -33.44387 | -2e-05 | 0.5 |
| fs | typ | cb_min_mv | -111.2919 | -111.3031 | -0.0112 | 2 |
| fs | typ | vg_open_mv | -2.216313 | -2.2119 | 0.00441 | 0.5 |
| fs | slow_cold | f_fs_mhz | 0.8176635 | 0.8176615 | -2.01e-06 | 1 % |
| fs | slow_cold | f_1v2_mhz | 0.9809814 | 0.9809817 | 3.21e-07 | 1 % |
| fs | slow_cold | f_ratio_1v2 | 1.199737 | 1.199741 | 3.34e-06 | 0.011 |
| fs | slow_cold | tos_ns | 334.39 | 334.349 | -0.041 | 1 % |
| fs | slow_cold | gap12_ns | 24.309 | 24.309 | 0 | 1 % |
| fs | slow_cold | gap31_ns | 23.891 | 23.891 | 0 | 1 % |
| fs | slow_cold | vg_max_mv | 14.5359 | 14.53597 | 7e-05 | 0.5 |
| fs | slow_cold | vg_min_mv | -25.306 | -25.35216 | -0.0462 | 0.5 |
| fs | slow_cold | cb_min_mv | -97.56892 | -97.5643 | 0.00462 | 2 |
| fs | slow_cold | vg_open_mv | -1.035121 | -1.039081 | -0.00396 | 0.5 |
| fs | fast_hot | f_fs_mhz | 1.242434 | 1.242441 | 7.72e-06 | 1 % |
| fs | fast_hot | f_1v2_mhz | 1.490551 | 1.490551 | 0 | 1 % |
| fs | fast_hot | f_ratio_1v2 | 1.199703 | 1.199696 | -7.45e-06 | 0.011 |
| fs | fast_hot | tos_ns | 271.776 | 271.763 | -0.013 | 1 % |
| fs | fast_hot | gap12_ns | 14.362 | 14.362 | 0 | 1 % |
| fs | fast_hot | gap31_ns | 13.884 | 13.885 | 0.001 | 1 % |
| fs | fast_hot | vg_max_mv | 15.59582 | 15.59396 | -0.00186 | 0.5 |
| fs | fast_hot | vg_min_mv | -43.50481 | -43.50218 | 0.00263 | 0.5 |
| fs | fast_hot | cb_min_mv | -121.8154 | -121.8116 | 0.0038 | 2 |
| fs | fast_hot | vg_open_mv | -3.21311 | -3.216659 | -0.00355 | 0.5 |
| transfer | typ, code 64 | mid_err_pct_fs | 0.03520047 | 0.0351504 | -5.01e-05 | 0.001 |
| transfer | typ, code 64 | f_half_mhz | 0.500362 | 0.5003615 | -5.01e-07 | 1 % |
| transfer | typ, code 64 | f_fs_mhz | 1.00002 | 1.00002 | 0 | 1 % |
| transfer | typ, code 0 | mid_err_pct_fs | 0.04325754 | 0.04325754 | 0 | 0.001 |
| transfer | typ, code 0 | f_half_mhz | 0.6866277 | 0.6866277 | 0 | 1 % |
| transfer | typ, code 0 | f_fs_mhz | 1.372068 | 1.372068 | 0 | 1 % |
| transfer | typ, code 127 | mid_err_pct_fs | 0.03071068 | 0.03059224 | -0.000118 | 0.001 |
| transfer | typ, code 127 | f_half_mhz | 0.3948234 | 0.3948235 | 1.04e-07 | 1 % |
| transfer | typ, code 127 | f_fs_mhz | 0.7891622 | 0.7891642 | 2.08e-06 | 1 % |
| testmode | typ | ref_err_pct_fs | -0.0211626 | -0.02102933 | 0.000133 | 0.001 |
| testmode | typ | f_vin_mhz | 1.00002 | 1.00002 | 3.33e-07 | 1 % |
| testmode | typ | f_ref_mhz | 0.999808 | 0.9998097 | 1.67e-06 | 1 % |
| testmode | typ | x_gnd_mv | -0.000239737 | -0.0002397371 | -1e-10 | 0.01 |
| testmode | typ | iin_gnd_na | 0.0005288814 | 0.0005288823 | 9e-10 | 0.1 |
| testmode | slow_cold | ref_err_pct_fs | -0.01850303 | -0.01866648 | -0.000163 | 0.001 |
| testmode | slow_cold | f_vin_mhz | 0.8176635 | 0.8176626 | -8.91e-07 | 1 % |
| testmode | slow_cold | f_ref_mhz | 0.8175122 | 0.81751 | -2.23e-06 | 1 % |
| testmode | slow_cold | x_gnd_mv | -0.000139357 | -0.0001393569 | 1e-10 | 0.01 |
| testmode | slow_cold | iin_gnd_na | 2.09373e-06 | 2.087189e-06 | -6.54e-09 | 0.1 |
| testmode | fast_hot | ref_err_pct_fs | -0.02405601 | -0.02422158 | -0.000166 | 0.001 |
| testmode | fast_hot | f_vin_mhz | 1.242434 | 1.242433 | -5.15e-07 | 1 % |
| testmode | fast_hot | f_ref_mhz | 1.242135 | 1.242132 | -2.57e-06 | 1 % |
| testmode | fast_hot | x_gnd_mv | 6.070284e-05 | 6.070322e-05 | 3.8e-10 | 0.01 |
| testmode | fast_hot | iin_gnd_na | 0.1116941 | 0.1116941 | 0 | 0.1 |
| supply | typ | idd_ua | 177.7593 | 177.78 | 0.0207 | 4 |
| supply | typ | idda_ua | 165.9075 | 165.9117 | 0.0042 | 4 |
| supply | typ | iddl_ua | 11.85181 | 11.86827 | 0.0165 | 4 |
| counter_agree | typ | count_diff | 0 | 0 | 0 | equal |
| counter_agree | typ | words_compared | 7 | 7 | 0 | equal |
| counter_agree | typ | edge_count_diff | 0 | 0 | 0 | equal |
| tempco | typ | code | 64 | 64 | 0 | equal |
| tempco | typ | f_m40_mhz | 0.9983408 | 0.9983403 | -5e-07 | 1 % |
| tempco | typ | f_27_mhz | 1.00002 | 1.00002 | 0 | 1 % |
| tempco | typ | f_85_mhz | 0.9981992 | 0.9981992 | 0 | 1 % |
| tempco | typ | tempco_ppm_k | 14.56572 | 14.56173 | -0.00399 | 3.5 |
| trim | typ | f64_mhz | 1.00002 | 1.00002 | -5e-07 | 1 % |
| trim | typ | f_trim_mhz | 1.00002 | 1.00002 | -5e-07 | 0.00045 |
| tempco | slow_cold | code | 21 | 21 | 0 | equal |
| tempco | slow_cold | f_m40_mhz | 0.9997281 | 0.9997286 | 5e-07 | 1 % |
| tempco | slow_cold | f_27_mhz | 1.0027 | 1.0027 | 0 | 1 % |
| tempco | slow_cold | f_85_mhz | 1.001805 | 1.001805 | 0 | 1 % |
| tempco | slow_cold | tempco_ppm_k | 23.70955 | 23.70956 | 1e-05 | 2.6 |
| trim | slow_cold | f64_mhz | 0.8176638 | 0.8176608 | -3.01e-06 | 1 % |
| trim | slow_cold | f_trim_mhz | 0.9997281 | 0.9997286 | 5e-07 | 0.00045 |
| tempco | fast_hot | code | 121 | 121 | 0 | equal |
| tempco | fast_hot | f_m40_mhz | 1.003275 | 1.003275 | 0 | 1 % |
| tempco | fast_hot | f_27_mhz | 1.003411 | 1.003411 | 0 | 1 % |
| tempco | fast_hot | f_85_mhz | 1.000468 | 1.000465 | -3e-06 | 1 % |
| tempco | fast_hot | tempco_ppm_k | 23.45898 | 23.48293 | 0.0239 | 2.7 |
| trim | fast_hot | f64_mhz | 1.242434 | 1.242444 | 1e-05 | 1 % |
| trim | fast_hot | f_trim_mhz | 1.000468 | 1.000465 | -3e-06 | 0.00045 |

## 156.4 What remains

Summed over the runs of the tables, fs, transfer, testmode, supply, counter_agree and tempco fell from 4996 to 4625 CPU s, by 7%, short of the third that was aimed at. trim was not timed on its own, and its trim_fs runs fell by about as much as those of tempco. A packet costs about as much at 5 ns as at 2 ns, so what is left is the number of packets that each deck simulates.

testmode keeps its record. The same cut as in fs (VIN from 1.5 us, the reference tie from 6.5 us, ground from 13 us, 16.5 us in all) ran through at the three corners in 242, 209 and 259 CPU s, but moved ref_err_pct_fs at fast_hot by 0.00091 % FS against a tolerance of 0.001. At fast_hot the period after the first rise past 1.5 us is 21 ppm short of the settled one, and ref_err_pct_fs compares two three-period averages to 10 ppm. supply could end at 2.3 us in place of 2.4 us, about 4% of its time, with less room after the third FOUT rise (2.12 us at typ). That was not run. counter_agree needs its nine words of 1.6 us.

bench/vfc_fixture.inc still says that the whole-circuit decks use a 2 ns maximum step. The decks set the step in their own `tran` lines.
