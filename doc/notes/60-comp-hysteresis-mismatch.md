# 60. Comparator hysteresis spread under mismatch

## 60.1 Failure

The first 20-sample mismatch run of the comparator (`signoff sim signoff/vfc.toml comp_mc`, typ, schematic, seeds 1 to 20) gave hysteresis from 6.0 to 47.2 mV, with a sigma of 11.7 mV. Mean and 3 sigma spanned -9.9 to 60.4 mV against the 10 to 30 mV budget. The nominal figure was 20.7 mV.

## 60.2 Cause

The hysteresis is set by the ratio of the cross-coupled load to the diode load on each side of the first stage. Those four NMOS were 2 um by 0.5 um, about 1 um2 each, so their threshold mismatch moved the ratio by about 10% against a designed excess of 20%. The input pair's mismatch only shifts both trip points together and does not change the width.

## 60.3 Fix

The four loads are now 2.5 um by 2.5 um and 2.85 um by 2.5 um (a ratio of 1.14), and the second-stage mirror devices follow at 1.25 um by 2.5 um. The square, long devices run at a higher overdrive and have six times the area, so the ratio moves less. Loads of 8 um by 2 um were tried first: the sigma fell to 2.4 mV, but the larger node capacitance raised the delay at 10 mV overdrive to 47 ns against the 50 ns row.

With the fix, comp_mc gave hysteresis from 17.0 to 24.1 mV with a sigma of 1.95 mV, and mean and 3 sigma from 14.8 to 26.5 mV. comp_tb gave 20.0, 19.1 and 20.1 mV of hysteresis, 33.5, 31.4 and 35.7 ns of delay and 30.8, 30.6 and 31.2 uA at typ, slow_cold and fast_hot (schematic, 2026-12-25).
