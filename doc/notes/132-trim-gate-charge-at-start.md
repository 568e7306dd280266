# 132. vddl_loss lost its period after the trim was added

## 132.1 Failure

With the trim in place, `signoff sim signoff/vfc.toml vddl_loss --corner typ` (schematic, extracted vfc_amp, commit c6b68b2) stopped on its measure of the period before the collapse: the second FOUT rise after 0.5 us came after VDDL had fallen at 2 us. The first rise after 0.5 us came at 1.22 us, against 0.55 us in the design before the trim. A deck with the start of the whole-circuit fixture (200 ns ramps) gave FOUT rises at 0.29, 1.23 and 2.21 us at typ, so supply.sp, which averaged over two periods from the first rise after 0.4 us within 2.9 us, would have lost its second period too.

## 132.2 Cause

The transients start from 0 V with only VINT and VG set. As VDDA ramps, the up-shifters of the six closed gates (code 64) lift their gates to VDDA, and the gates' channel charge couples onto the chain's nodes at VG before the amplifier is biased. VG rose to 0.75 V and VINT to 1.78 V at 50 ns in the vddl_loss deck (50 ns ramps), and VG rose to 0.65 V at typ with the fixture's 200 ns ramps. The loop then fires one early packet near 0.3 us and settles from the next, so the first period after the start is short. Once settled, the period is the same as before (f_before_mhz 1.0149 at typ).

## 132.3 Fix

The circuit is unchanged, because the macro is held in power-down until VDDL is up and the kick only moves the start of the loop. vddl_loss now reads its period from the first rise after 1 us and collapses VDDL at 3.5 us, and it reads IDDA from 6.6 to 7.6 us, still 3 us after the collapse. A first fix collapsed VDDL at 2.5 us, which held at typ but not at slow_cold, where the period after 1 us ran from 1.60 to about 2.8 us (`.ci/run` on commit f01ecc1). supply.sp averages IDDA over one whole FOUT period from the second FOUT rise. The same commands then gave vddl_loss_current 0.01867 uA and f_before_mhz 1.0149 at typ, and supply_current 178.14 uA at typ (FOUT rises at 1.226 and 2.211 us), against 178 uA before the trim. The other whole-circuit benches read their periods from 1.5 us or later, except nl, whose first window starts at 0.2 us and drops the first edge inside it, so the early packet is not counted. They were not changed.
