# 103. The nl run stopped during the supply ramp at slow_cold

## 103.1 Failure

In the sign-off of the design with the new one-shot timer and the power-down
path, the nl run at slow_cold stopped at 46 ns with "Timestep too small" at
node xdut.xos.p2i, inside the 50 ns ramp of the whole-circuit fixture. nl at
typ and fast_hot, and fs, testmode and recovery at slow_cold, ran through on
the same fixture. A 3 us copy of the nl deck repeated the stop in 6 s.

## 103.2 Cause

The oxide part of the one-shot's CT (doc/notes/101) is a PMOS gate whose
channel sits at VDDA, so a supply ramp couples into CT with about 60% of its
slope. A 3 V ramp over 50 ns drags CT far above both timer thresholds while
the bias has not started, and the one-shot's latches go through states that the
solver could not follow with a 2 ns maximum step. The same copy ran through with
CT made all of cap_cmim, and with a 1 ns maximum step, so the stop is the
solver's, at a fast edge that only the bench makes.

## 103.3 Fix

The fixture ramps VDDA, VDDL and VREF over 200 ns. The 3 us copy of the nl deck
then runs through at slow_cold, typ and fast_hot (and with a 100 ns ramp too),
and counter_agree ramps TSEL1 over the same 200 ns. The powerup bench keeps its
10 us ramps. A step on VDDA during a packet still moves the end of the dump,
and no bench covers it.
