# 121. Power-up settled too late for its deck at slow_cold

## 121.1 Failure

Once vfc_lsup held the macro in power-down until VDDL was up, the powerup bench at slow_cold printed no settling time. vfcmeasure.py found every period within 0.1% only from 28.72 us, 8.72 us after the end of the VDDL ramp, and the 40 us deck left too few settled periods after it to call the run settled (`signoff sim signoff/vfc.toml powerup --corner slow_cold`, schematic, 2026-12-26). At typ and fast_hot it settled 5.52 and 3.53 us after the ramp, against 0.53 and 0.34 us before.

## 121.2 Cause

Before, the reference and the loop started during the VDDA ramp, and VINT sat near its working level when VDDL came up. Now the amplifier is off until VDDL passes about 0.65 V, VINT is at 0.015 V at 20 us, and the one-shot first has to run at f_max until VINT reaches the threshold. At slow_cold each period at f_max lifts VINT by about 58 mV, so that takes about 9 us.

## 121.3 Fix

None in the circuit: the row allows 50 us and the tester waits 50 us. The deck runs to 48 us, which leaves about 16 us for settling at slow_cold, and logs PDH at 10 and 20 us. The same command then gave 8.72 us, with PDH at VDDA at 10 us and at 0 V at 20 us.

With the one-shot and comparator of doc/notes/101 and 100, powerup_settle came
to 3.27, 4.15 and 1.53 us at typ, slow_cold and fast_hot in the sign-off of
commit 286baf2, so the deck was put back to 40 us, which still leaves about
8 us for settling at slow_cold and keeps CI's time below 35 minutes.
