# 120. The power-down pull-up was too slow to hold the macro off

## 120.1 Failure

The first cut of vfc_lsup pulled PDX up through one HV PMOS of 0.5/40 um with its gate at VSS, which draws 1.15 uA at typ and 1.58 uA with ss devices at -40 C and 3.6 V, against the few tens of nA that the plan gives it. It was replaced by ten HV PMOS of 0.5/100 um in series, gates at VSS, which draw 35 to 64 nA at the three corners by DC. With that stack the macro never entered power-down in the standby bench at typ. PDX stopped at 1.21 V at the end of the 50 ns supply ramp and was still at 1.21 V at 0.5 us, so PDH stayed low, the one-shot kept pulsing, and the run stopped on "timestep too small" at 0.51 us (`signoff sim signoff/vfc.toml standby --corner typ`, schematic, 2026-12-26, design of commit c849834 with the stack).

## 120.2 Cause

For a given current a long channel at full gate drive needs a given W/L, while the charge that its drain must pull into the channel to swing grows with W x L. The time therefore grows with the square of the length. The stack holds 500 um2 of gate, and at tens of nA its channel needs tens of microseconds to form after power-up and microseconds to follow its drain. PDX only rose as far as the junctions coupled it during the ramp.

## 120.3 Fix

The pull-up is one HV PMOS of 0.5/200 um whose gate is PDN, the thin-oxide inverter's NOT PD, not VSS. While XMNO holds PDX low, its gate drive is only VDDA less VDDL, so it draws 61, 75 and 89 nA at slow_cold, typ and fast_hot, from 39 nA at 3.0 V with VDDL at 1.32 V to 162 nA with ff devices at -40 C, 3.6 V and 1.08 V. When PD rises or VDDL is lost, PDN falls, so the pull-up gets its full drive while XMNO turns off. PDH then rises 59 to 96 ns after PD and 128 to 225 ns after VDDL falls through half its level, and with VDDL missing at power-up PDH follows VDDA. XMNO, 1/2 um, gives about 4.4 uA at 1.08 V with ss devices at -40 C, 33 times the 135 nA of the pull-up at 3.6 V. All figures are from bench/lsup_tb.sp on the schematic (`signoff sim signoff/vfc.toml lsup_tb` at the three corners and with `--at vdd=3.0 --at vddl=1.32`, `--at vdd=3.6`, `--at temp=-40 --at vddl=1.08`, 2026-12-26), except the current of XMNO, which is from a DC sweep of the device.
