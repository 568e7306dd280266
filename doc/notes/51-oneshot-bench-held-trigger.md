# 51. The held trigger of oneshot_tb stepped to 0 V every microsecond

## 51.1 Failure

With an intermediate version of the one-shot for note 50, the second run of oneshot_tb, in which the trigger is held high, stopped with "Timestep too small" at 6.0 us (trouble with node xos.h), and with a later version at 4.0 us (trouble with node trig). Only 7 and 3 packets were counted, so f_max, the hold-off and the PH1 time were not printed. Both runs were at tt and 3.6 V, by hand from the deck that `signoff sim` writes (schematic, 2026-12-25).

## 51.2 Cause

The held run raised the pulse width of VTRG to 100 us but kept its 1 us period. ngspice starts a pulse again at every period, so TRIG fell from VDDA to 0 V in one step at each whole microsecond and rose again over 2 ns. The original one-shot happened to ride through these steps, but they are not a real edge, and whenever one met an edge inside the one-shot the time step collapsed.

## 51.3 Fix

The held run sets the period to 200 us with the width. With the one-shot of notes 50 and 52 the held run counts 14, 12 and 16 packets at typ, slow_cold and fast_hot.
