# 61. The start-up bench timed a reference that never started

## 61.1 Failure

With the start-up kick of vfc_bias wired to NB in a copy of the design, the reference never started: the output current settled at 3.7 pA at typ and 3 fA at slow_cold. The startup bench still printed a settling time at every corner, and at slow_cold it was 10.85 us, which met the 20 us row (`signoff sim signoff/vfc.toml startup`, schematic, 2026-12-25).

## 61.2 Cause

The bench measured when the current last entered a band of 2% around its final value, whatever that value was. A current that stays near zero is inside its own band from the start.

## 61.3 Fix

The bench prints ibias_ua always and t_settle_us only where the final current lies between 2.5 and 10 uA, half and twice the 5 uA unit. The good design gives 5.14, 3.74 and 7.08 uA and the same settling times as before (8.92, 9.05 and 8.85 us at typ, slow_cold and fast_hot). With the kick on NB the row now has no value at every corner and fails. That case is kept as the planted fault bias_kick_on_nb.
