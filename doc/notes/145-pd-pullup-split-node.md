# 145. A series split of the PD pull-up left a node between two long channels

## 145.1 Failure

The PD shifter was given hysteresis from its pull-up (design review R32). The first form split XMPW into two 0.5 um wide HV PMOS in series, both gated by PDN, with a PMOS gated by PDB shorting one of them while power-down is held. With the 40 um device at VDDA and the shorted 160 um device at PDX, lsup_tb at slow_cold stopped with "timestep too small" (trouble with node pd) 0.18 us after PD fell, with PDX still at 2.2 V (`signoff sim signoff/vfc.toml lsup_tb --corner slow_cold`, schematic, 2026-12-26). With the order swapped, the node between the two devices (PDM) reached -23.6 V 2 ns after PD rose in a hand run of the same deck at tt, 3.3 V, 27 C.

Both long devices were then given rfmode=1, the kit's non-quasi-static PSP model. PDM still fell to -5.6 V while VDDA ramped up in 50 ns with PD high, and the shifter asserted power-down only after about 1.5 us. In the standby bench the macro therefore converted at power-up, and the run at fast_hot stopped with "timestep too small" at 0.46 us (`signoff sim signoff/vfc.toml standby --corner fast_hot`, schematic, 2026-12-26).

## 145.2 Cause

A long channel's inversion charge must enter through its source and drain. When PDN falls by 1.2 V, the gates of the two devices take about 0.4 pC. A node between two long channels has only a few femtofarads of junction, so whatever share of that charge the model gives it drives it tens of volts, or in the non-quasi-static model volts, below VSS, until the devices' DC current can supply it. The node then pulls PDX down through the device below it. The single 200 um device before took the same charge from VDDA and from PDX, which have no such node between them.

## 145.3 Fix

XMPW stays the single 0.5/200 um device, and the hysteresis comes from a second branch beside it: XMPK, 0.5/50 um and gated by PDN like XMPW, in series with XMPS, which PDB switches on while power-down is held. The node between them has a long channel on one side only and is isolated from PDX while XMPS is off. The held pull-up is five times the released one, 0.68 uA at VDDA 3.6 V, VDDL 1.08 V, ss, -40 C, a seventh of XMNO at PDX 1 V (an operating point of the devices alone). Like the series form, the branch has only VDDA less VDDL of gate drive at release, so it cannot hold power-down against XMNO the way a device at full drive would. All figures here are from the kit's quasi-static model, as for the rest of the macro.

The following table gives lsup_tb before (commit 975068d) and after, with the PDX inverter of doc/notes/147. Both are schematic runs of `signoff sim signoff/vfc.toml lsup_tb` at each corner, 2026-12-26.

| Figure | typ before | typ after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---:|---:|---:|---:|---:|---:|
| pull-up current, released (nA) | 74.7 | 74.7 | 61.3 | 61.3 | 88.7 | 88.7 |
| PD rising to PDH (ns) | 78 | 126 | 75 | 126 | 88 | 124 |
| PD falling to PDH (ns) | 54 | 76 | 86 | 116 | 41 | 58 |
| VDDL lost to PDH, loss_ns (ns) | 177 | 228 | 183 | 243 | 181 | 218 |

loss_ns also stays below the 1000 ns of lsup_loss_extracted at the pairings of doc/notes/120: 177 ns at VDDA 3.6 V with ss devices at -40 C, 158 ns with ff devices at -40 C and VDDL 1.08 V, and 269 ns at VDDA 3.0 V with VDDL 1.32 V at tt.

## 145.4 Open

With rfmode=1 on XMPW and XMPK, a deck of vfc_lsup alone with VDDA, VDDL and PD ramped together over 50 ns asserted power-down after 1.62, 1.50 and 1.72 us at typ, slow_cold and fast_hot, against 0.13, 0.12 and 0.14 us in the quasi-static model (schematic, 2026-12-26, the deck not kept). The design before behaves the same way: with rfmode=1 on its XMPW the standby bench at typ stopped at 0.95 us with PDX at -0.35 V and the macro converting. A 200 um channel takes about a microsecond to form, so the quasi-static figures for the assertion at power-up are likely optimistic by that much. Nothing here was changed for it.
