# 147. The PD shifter drew 14 uA just below its release level

## 147.1 Failure

With the hysteresis of doc/notes/145 in place, the VDDL step run at fast_hot (`make vddl-steps`, schematic, 2026-12-26) held the macro in power-down at every level from 0.5 V down and back up to 0.65 V, and released it at 0.7 V, as intended. At the 0.65 V level on the way up, however, IDDA was 13.6 uA, against 0.94 uA at 0.6 V and 0.12 uA at 0.5 V. The run of vfc_lsup alone with VDDL ramped at 17 mV/us showed the same: 8.5 uA at 0.65 V and 24.6 uA at 0.67 V, just before the release at 0.678 V.

## 147.2 Cause

The held pull-up is a pair of long channels at full gate drive, which behave as a current source of finite output resistance. As VDDL rises towards the release level, XMNO's current approaches the pull-up's, and PDX sags from VDDA to about 2.3 V before PDB moves far enough to open XMPS and let the loop snap. Over that range the minimum-size inverter that reads PDX (XMPB 1/0.45 um, XMNB 0.5/0.45 um) has both devices on. The old shifter showed the same effect at its trip, which had no snap at all.

## 147.3 Fix

XMPB and XMNB are 0.5/2 um, which cuts the crowbar current by about ten and adds about 7 fF to PDX. The same runs then gave 1.19 uA at 0.65 V and 2.61 uA at 0.67 V for vfc_lsup alone at fast_hot, and 1.67 uA at the 0.65 V level of the macro's step run, with 0.46 uA at 0.6 V. The trip levels did not move (0.525 and 0.681 V for the shifter alone at fast_hot). PDB's edges are slower by a few tens of nanoseconds, which doc/notes/145 lists with the other lsup_tb figures.
