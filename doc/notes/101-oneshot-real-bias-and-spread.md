# 101. One-shot margins on the real bias and the spread of CT

## 101.1 Failure

With IB from vfc_bias in oneshot_tb (3.74 uA at slow_cold, 7.07 uA at fast_hot)
every row was still met, but three kept less than 10% margin: T_os at fast_hot
(251.14 ns against 240 ns), f_max at slow_cold (1.880 MHz against 1.8 MHz) and
the current at fast_hot (13.79 uA against 15 uA). At the crossings T_os had
already come to 243.6 ns and f_max to 1.837 MHz on the ideal 5 uA.

## 101.2 Cause

T_os and the hold-off are RC times of RT and CT. rppd moves by 10% with the
res corner and cap_cmim by another 10% with the cap corner, both in the same
direction, so a MIM-only CT spread T_os by about 1.5:1 between fast_cold and
ff_wcs. That is wider than the window of 252 to 380 ns, and the long end also
sets the lowest f_max. No resize of RT alone can meet both ends. The current
follows the bias, of which the input diode alone takes 7.07 uA at fast_hot.

## 101.3 Fix

CT is now a 23 um cap_cmim (0.8 pF) in parallel with two 16/8 um PMOS gates
held in strong inversion against VDDA (about 1.2 pF). The gate oxide moves by
4% with the process corner and not with the cap corner, and at the main corners
it moves against the MIM (thin oxide at ff with bcs passives, thick at ss with
wcs). RT1 and RT2 became 108 and 145 um, so that T_os is near 300 ns at typ and
the hold-off keeps 110 ns at fast_hot. The tails and second-stage loads of the
two timing comparators went from 2.5 to 1.75 uA (w from 2 to 1.4 um).

`signoff sim signoff/vfc.toml oneshot_tb` on the real bias then gave T_os of
302.66, 334.18 and 271.53 ns, f_max of 2.225, 1.999 and 2.499 MHz and a current
of 10.39, 8.11 and 13.28 uA at typ, slow_cold and fast_hot (schematic).
`make crossings` gave T_os from 259.4 ns (ss with bcs passives) to 355.1 ns (ff
with wcs passives) and f_max of 1.905 MHz or more (ff with wcs passives). Under
mismatch, with the bias block's own mismatch now in the bench, T_os spans 277.4
to 325.1 ns as mean and 3 sigma of 20 samples at typ, and the gaps keep 14.9 ns.

A step on VDDA now couples into CT through the oxide part, about 60% of it,
and moves the end of the dump. No bench covers a supply step during a packet.
