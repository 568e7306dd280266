# 153. Operating points and a power-up stop after the interlock and the Cint reset

## 153.1 Failure

In the clean-clone run of commit bcd1b91 (2026-12-26), the first with the interlocked input selection (doc/notes/146), the Cint reset (doc/notes/140) and the held PD shifter (doc/notes/145) merged, three benches failed that had passed on each part alone:

- amp_offset gave no figure in 38 of 50 samples at typ. In sample 1, rerun by hand with the same deck, dynamic gmin, true gmin and source stepping all failed, and ngspice's transient operating point ended with VINT at 0.160 V, VIN at -77 mV and the servo at -79 mV. The switch itself had settled as asked: SELIN high, SELGND and SELREF low, RSG low (no reset), RDL at 0 V.
- model_dc (the model bench's DC deck) gave no gain at typ, with the same sequence: every stepping failed, and the transient operating point left VINT away from 1.06 V.
- standby at slow_cold stopped with the timestep too small 47 ns into its 50 ns supply ramp (node xdut.fout_hv). A 200 ns ramp alone stopped it at 75 ns (node vref).

## 153.2 Cause

amp_offset's servo has a DC gain of 1e4 around an amplifier of about 86 dB, a loop gain near 1e8 (doc/notes/71 has the same for model_dc, whose servo gain is 10). The switch now adds three cross-coupled NOR gates, their read-back inverters and the reset's delay node RDL, which has only a capacitor and off transistors on it until the bias is up. The stepping methods start from points where these nodes have no defined value, and in most samples they no longer found the balance. The operating point itself is unique; the search did not reach it. The transient fallback cannot settle the servo, whose integrator is 1 F. This is a fault of the bench's search, not of the circuit: the same samples converged without stepping once each node had a weak path to ground.

The standby stop came in the ramp, where the interlock's gates and the held pull-up of the PD shifter switch with the supplies; at slow_cold the truncation-error control then shrank the step without end, as in doc/notes/30 and 103 for the other whole-circuit benches.

## 153.3 Fix

- amp_offset.sp and model/model_dc.sp set `.option rshunt=1e13`, 1e13 ohm from every node to ground (0.33 pA at 3.3 V). Hand runs of the five failing samples of a `signoff sim --samples 8` run (samples 1, 2, 3, 5, 8) found the operating point without the transient fallback with 1e12 and 1e13 ohm, and not with 1e15 ohm, nor with a shunt on RDL alone, nor with nodesets of every line of the interlock and the reset. The offsets with 1e12 and with 1e13 ohm agreed within 20 nV. `signoff sim signoff/vfc.toml amp_offset --corner typ --samples 50` (design of commit cf7d723, schematic with the extracted vfc_amp) then gave 50 of 50 samples, none with the transient fallback, 3 sigma -3.99 mV against 15 mV. model_dc at typ by hand gave vg_work_mv -0.281, gain 86.91 dB, GBW 27.55 MHz, Cref 2.508 pF, leakage 0.005 pA at 27 C and 0.28 pA at 85 C. VG and the held VG of the leakage copy sit near 0 V, so their shunts carry next to nothing into the offset or the leakage.
- standby.sp ramps its sources over 200 ns, as vfc_fixture.inc does, and sets trtol=1 as the other whole-circuit benches do. At slow_cold a hand run with trtol=1 ran through; one with reltol 3e-4 did too, and one with rshunt 1e13 did as well, but its shunts added 0.3 pA to the 1.9 fA of VIN's current, so rshunt is not used there. `signoff sim signoff/vfc.toml standby` (design of commit cf7d723) then met standby_current with 0.00157, 0.00106 and 0.0200 uA at typ, slow_cold and fast_hot, VIN's current with 0.00053, 0.0000019 and 0.112 nA, and VREF's with 0.058, 0.038 and 0.281 nA.

## 153.4 switch_tb

In the clean-clone run of commit 0e0f0af (2026-12-27) signoff noted that switch_tb at typ reached its operating point only by the transient fallback, and it read vin_gate_ron_change as 15.94 ohm. The deck holds the switch alone with VIN swept by DC, so its first point carries the same interlock and reset nodes. With the same 1e13 ohm shunt (0.1 pA at 1 V against the 10 uA drawn from X) the search found the point at every corner without the fallback, and `signoff sim signoff/vfc.toml switch_tb` read 14.10, 18.87 and 11.77 ohm at typ, slow_cold and fast_hot, and 31.00 ohm at slow_cold and 85 C. The corners that had converged before read the same to 0.01 ohm, so the 1.84 ohm at typ is the fallback's error: it had left some node of the switch in another state than the one the DC point holds.
