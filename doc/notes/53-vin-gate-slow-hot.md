# 53. VIN gate on-resistance changed too much at slow and hot

## 53.1 Failure

`signoff sim signoff/vfc.toml switch_tb --corner slow_cold --at temp=85` (ss, 3.0 V, 85 C, schematic, 2026-12-25, commit 80324c6) printed an on-resistance change of 66.56 ohm over 0 to 1.0 V, against the 40 ohm of vin_gate_ron_change. The on-resistance itself ran from 94.1 to 160.7 ohm. At the three corners the change was 30.31, 39.69 and 25.56 ohm (typ, slow_cold, fast_hot), the slow_cold figure within 1% of the limit.

## 53.2 Cause

Over 0 to 1.0 V the gate is carried by its NMOS (w=20u). Its overdrive falls by the input swing plus the body effect, so its resistance rises by about two thirds from 0 to 1.0 V, and the PMOS, whose body sits at VDDA, adds little below 1.0 V. Mobility at 85 C raises the whole curve by about 60% over -40 C, and the change with it.

## 53.3 Fix

XTIN was widened to w=44u, and XTRN with it, so that the reference tie keeps the same resistance as the VIN gate in the test mode. The same command then gave 31.00 ohm, and the three corners gave 14.10, 18.87 and 11.77 ohm (typ, slow_cold, fast_hot; schematic, 2026-12-25). The case is kept as the row vin_gate_ron_change_hot.
