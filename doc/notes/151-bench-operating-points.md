# 151. Three block benches started from a transient operating point

## 151.1 Failure

In the clean-clone sign-off of commit 5671804, the run logs of comp_tb and oneshot_tb at slow_cold and of vin_unpowered at typ and slow_cold showed "Note: Transient op started" after dynamic gmin, true gmin and source stepping had failed. Such a point can leave a latch in the middle. comp_tb was also the dearest block bench, 536 s at slow_cold.

| Bench | Where the operating point fell back |
|---|---|
| comp_tb | slow_cold, both transients |
| oneshot_tb | slow_cold, both transients |
| vin_unpowered | typ at 11 sweep points, slow_cold at 20, in the sweeps with VDDA at 0 V |

## 151.2 Cause

comp_tb loaded each comparator with a whole one-shot, whose latches and timers had to be solved at time zero with VDDO ramping from 0 V and the one-shots' bias block of their own (doc/notes/37). oneshot_tb held VDDL at its level from time zero while VDDA ramped from 0 V, so the level shifter and the flip-flop behind it had no defined state. In vin_unpowered every supply is at 0 V in most sweeps, and the logic, the amplifier and the wells then have nodes with no DC path at all.

## 151.3 Fix

comp_tb loads each comparator with the one-shot's input inverter (XMNITR and XMPITR of vfc_oneshot, with 5 fF on its output), as comp_mc and the model's front end do, on the bias block's supply. Its operating point now converges by dynamic gmin stepping at every corner, and the run takes about 5 CPU s. oneshot_tb ramps VDDL and VREF with VDDA over 1 us and starts both transients from 0 V with uic, so the one-shot powers up as in the macro and idle_after_powerup still reads 1. vin_unpowered sets rshunt=1e11, 10 pS from every node to ground. That adds at most 1 nA to the VIN current with VDDA off (the row allows 10 uA), and no sweep falls back. With rshunt=1e12 and with return sweeps to 0 V between the up and down sweeps, one to five points still fell back at typ and slow_cold.

The figures of the old and the new forms are in build/short_compare/table.md (`make short-compare`, long forms in bench/long/).
