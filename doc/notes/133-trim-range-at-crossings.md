# 133. The trim stepped by more than 0.6% at a crossing, and its full-scale deck missed a slow part

## 133.1 Failure

`make crossings` with the trim benches added (schematic, design of commit 975068d) gave a largest step of 0.6055% at the fast-cold crossing (ff devices, bcs passives, -40 C, VDDA 3.0 V), against the 0.6% that trim_step holds at the three corners. Code 127 reached 0.998 MHz there and 0.9958 MHz with ss devices and bcs passives at 85 C (ss_bcs), so the fast end had 0.2% and 0.4% to spare. At the slow-hot crossing (ss, wcs, 3.0 V, 85 C) the trim bench gave no figure: bench/trim_fs.sp measured three FOUT rises after 1.5 us in a 5 us run, and the third came at 5.09 us.

## 133.2 Cause

The step is largest at code 0, one unit over R(0). At -40 C with fast devices the bypass gate is 53 ohm against the 70 ohm that each segment carries for it, and the bcs rppd heads raise segment 0 a little more than the long segments, so the step grew by 0.010% of R(0). The range and the step pull the unit in opposite directions: code 127 must reach 1.000 MHz from the fastest f(64), which sets the unit's share of R(64), while the step is the unit over R(0) = R(64) - 64 units. With R(64) at the Rin of the untrimmed design, code 64 read 1.0149 MHz at typ, so the fast end had to cover 1.2695 MHz and the window for the unit was 0.589% to 0.590% of R(0) at that crossing. The trim_fs deck's comment claimed three rises by its end down to 0.75 MHz, which needs 5.5 us.

## 133.3 Fix

Rin's fixed part is 2.1% longer (rppd 1066.29 um, rhigh 12.145 um, the same 6.2% share), so R(64) is 401.6 kohm and code 64 reads 1.000 MHz at typ. The unit stays 1.703 kohm. The fast end then covers 1.2509 MHz at the fast-cold crossing and the slow end still reaches 1.127 MHz from 0.8216 MHz at code 0, so both ends keep about 1.3% to spare. Wider bypass gates were tried first (40 um with 34 ohm in each segment): the step at the fast-cold crossing came down only to 0.6037%, because most of the growth is the passives'. trim_fs.sp runs 5.5 us. The trim decks now write ngspice's stderr to a file of its own, because a solver note printed into a figure's line at 85 C with ss devices had stopped the DC table from being read.

The figures after the fix are in build/crossings/table.md of the crossing runs named in doc/design_review.rst under R37.
