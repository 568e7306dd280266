# 140. VG leaves the packet limits at power-down and at wake-up

## 140.1 Failure

Power-down resets Cint through XRST in vfc_switch, an HV NMOS from VINT to VG gated by PDH (w = 0.5 um, l = 1 um). The rows wakeup_long_vg_high and wakeup_long_vg_low hold VG from PD rising through the wake-up to the limits of packet_vg_high and packet_vg_low (50 mV and -50 mV). With the reset alone the wake-up met its rows, and both VG rows failed at every corner.

The next table gives the figures of the first cut, from `signoff sim signoff/vfc.toml wakeup_long --corner CORNER` on the schematic with the extracted vfc_amp (working tree on commit 975068d). That deck held PD from 14.5 to 17.5 us at VIN = 1.0 V and has since been folded into wakeup (section 140.5).

| Corner | t_settle (us) | Period change (ppm) | VINT - VG at release (mV) | Lowest VG (mV) | Highest VG in power-down (mV) | Highest VG after release (mV) | Lowest VG after release (mV) |
|---|---|---|---|---|---|---|---|
| typ | 7.076 | +0.063 | 0.106 | -161.2 | 81.1 | 677.7 | -38.1 |
| slow_cold | 7.469 | +0.105 | 0.078 | -131.2 | 57.8 | 718.2 | -27.9 |
| fast_hot | 6.484 | +0.000 | 0.114 | -169.2 | 107.7 | 621.5 | -52.3 |

VG fell below -50 mV for 0.16 to 0.19 us after PD rose, stayed above 50 mV for 0.4 to 0.9 us while both plates relaxed through Rin after the charge sharing, and rose to 0.6 to 0.7 V within 0.2 us after release. At fast_hot the packets at f_max that follow release dip below -50 mV between 0.5 and 1.3 us after release, which the packet_vg_low row does not see at full scale.

## 140.2 Cause

At entry, PDB falls about 10 ns before PDH rises, and vfc_bias clamps IB_AMP to VDDA as soon as PDB starts to fall. That stops the amplifier's tail and output PMOS, but the gate of its output NMOS (n1 in vfc_amp) keeps its charge, 0.86 V at typ, and decays over about 0.2 us. The output NMOS pulls VINT down meanwhile, and VG follows through Cint, because nothing else holds it.

In power-down, shorting Cint shares the charge of VINT's own capacitance with VG, so both plates rise to 58 to 108 mV before they relax to 0 V through Rin and the ground tie.

At release, the reset has taken VINT to 0 V, and the amplifier's compensation capacitor has taken n1 down with it, to -0.04 to -0.10 V. The bias returns 55 to 110 ns after PD falls. The output PMOS then sources its full current at once, while n1 needs 80 to 160 ns to reach 90% of its converting value. With Cint empty and VG held by nothing but Rin, VINT and VG rise together, to 0.60 to 0.73 V at 78 to 159 ns after release, before the amplifier catches them. The first packet is not the cause. On the short deck of section 140.3 at typ, VG peaked at 681 mV with the first packet 82 ns after release and at 682 mV with it held off to 328 ns (attempt B), both at 104 ns.

## 140.3 Attempts

Attempt A added XRSG, an HV NMOS from VG to VSS beside XRST. Attempt B held off the first packet after release in vfc_oneshot. Attempt C kept XRST and XRSG on after release for a delay from the bias. The next table lists what was changed in each.

| Attempt | Change |
|---|---|
| A1 | XRSG w = 2 um, l = 0.45 um, gated by PDH |
| A2 | XRSG w = 8 um, gated by PDH |
| A3 | XRSG w = 8 um, gated by RSG, a high-threshold inverter from PDB (PMOS 2/0.45 um, NMOS 0.5/4 um), so that it turns on as PDB starts to fall |
| B | A3, and the one-shot's set input SA held low by an NMOS (2/0.45 um) until a quarter of the one-shot's bias current has charged 0.2 pF past an inverter's threshold, the capacitor emptied by PDH |
| C1 | A3, and XRST and XRSG both gated by RSG, now a NAND of PDB and RDL. RDL is a 0.26 pF MIM capacitor (13 by 13 um), emptied by PDH and charged after release by a quarter copy of the switch's bias current (PMOS 1/2 um from IB, about 1.25 uA) |
| C2 | C1 with 0.6 pF (20 by 20 um) |
| C3 | RDL charged to VDDA in power-down by a PMOS from PDB and emptied after release by a quarter copy of XND (NMOS 0.5/2 um from NSD), with an inverter (RDD) between RDL and the NAND, 0.4 pF (16 by 16 um) |
| C4 | C3 with 0.6 pF (20 by 20 um) |

B first held the latch node A low, as XMQA does in power-down, and that did not hold off the packet: with TRIG high, SA drives AB low and DUMP rises whatever A is. Power-down itself relies on the comparator's output being forced low.

The figures of A1 and A3 come from `signoff sim signoff/vfc.toml wakeup --corner CORNER` (schematic, extracted vfc_amp). Those of A2 and B come from a short deck on the same fixture, in which PD rises at the first FOUT rise after 1.5 us and falls at 2.8 us (3.8 us in all). The next table gives the lowest VG from PD rising to release, the highest VG in that window, and the highest and lowest after release.

| Attempt | Corner | Lowest VG in power-down (mV) | Highest VG in power-down (mV) | Highest VG after release (mV) | Lowest VG after release (mV) |
|---|---|---|---|---|---|
| A1 | typ | -89.6 | 15.1 | 659.2 | -38.1 |
| A1 | slow_cold | -72.6 | 14.6 | 706.7 | -27.9 |
| A1 | fast_hot | -114.8 | 15.5 | 602.6 | -52.2 |
| A2 | typ | -62.0 | 15.1 | 680.8 | -38.0 |
| A3 | typ | -33.4 | 15.1 | 659.5 | -38.1 |
| A3 | slow_cold | -25.3 | 14.5 | 705.6 | -27.9 |
| A3 | fast_hot | -43.6 | 15.5 | 603.6 | -52.2 |
| B | typ | -33.5 | 15.1 | 684.3 | -40.4 |
| B | slow_cold | -25.3 | 14.5 | 727.7 | -41.8 |
| B | fast_hot | -43.4 | 15.5 | 629.1 | -50.4 |

A1 removed the rise in power-down, and its lowest VG is a spike of 1 to 10 ns at PDH's edge. A2 cut that spike, and what was left came before PDH rose. With A3 the lowest VG in power-down is the dip of the packet that PD cuts, 31 to 49 ns after PD rises and before the shifter has switched, the same as packet_vg_low at full scale (fs at typ: -33.45 mV). XRSG leaks 19 pA at VG = 25 mV and 27 pA at 50 mV at ff, 85 C (a DC sweep of the device alone, run by hand with the kit's mos_ff section), less than half of what S4 leaks at the same node.

B held the first packet off until 230 ns (fast_hot), 328 ns (typ) and 447 ns (slow_cold) after release, against 81 to 157 ns for n1 to reach 90% of its converting value, and the highest VG after release did not fall. B was removed.

The figures of C1 and C2 come from a copy of the wakeup deck cut to 10 us, with RSG and RDL saved (schematic, extracted vfc_amp). The reset is taken as held until RSG falls through VDDA/2, and both VG figures run from release to 10 us. The next table gives them.

| Attempt | Corner | Reset held after release (ns) | n1 at 90% after release (ns) | Highest VG after release (mV) | Lowest VG after release (mV) |
|---|---|---|---|---|---|
| C1 | typ | 316 | 282 | 16.3 | -34.0 |
| C1 | slow_cold | 394 | 408 | 47.5 | -25.6 |
| C2 | typ | 666 | 293 | 15.4 | -38.0 |
| C2 | slow_cold | 824 | 529 | 14.8 | -27.4 |

While the reset holds, the amplifier drives its output into XRST and the clamp, so VINT sits 0.15 to 0.34 V above VG and VG stays below 12 mV. n1 then comes up more slowly than with the output free, in 0.28 to 0.29 us at typ and 0.41 to 0.53 us at slow_cold. C1 let go at slow_cold before n1 had settled, and VG rose to 47.5 mV as the reset opened. Packets go on while the reset holds, and their charge goes to VSS through XRSG.

C2 gave no figures on the wakeup bench at typ and slow_cold. RDL starts empty at power-up, so the reset also held for 0.6 to 0.8 us after the bias first started and emptied Cint from the 1.06 V that the whole-circuit benches start from. The periods before PD then settled only from 5.70 us (typ) and 5.81 us (slow_cold), too late for vfcmeasure wakeup, and every bench that starts from that state would have changed. C3 turns RDL round, so that only a release from power-down holds the reset. On the wakeup bench C3 met every row at typ (highest VG 30.9 mV, lowest -35.6 mV, t_settle 6.293 us), and at slow_cold VG rose to 84.0 mV, with n1 at 90% 513 ns after release.

## 140.4 Result

C4 is the design. RSG is the NAND of PDB and RDD, so XRST and XRSG turn on as PDB starts to fall at entry and stay on after release until the switch's bias current has emptied RDL past the inverter's threshold. The next table gives the wake-up rows and the VG figures of `signoff sim signoff/vfc.toml wakeup --corner CORNER` (schematic, extracted vfc_amp) and the CPU time of each run.

| Corner | t_settle (us) | Period change (ppm) | VINT - VG at release (mV) | n1 at 90% after release (ns) | vg_min_mv | vg_max_mv | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ | 7.016 | -0.27 | 0.105 | 292 | -38.2 | 18.0 | 411 |
| slow_cold | 6.770 | -0.48 | 0.164 | 528 | -26.5 | 14.8 | 381 |
| fast_hot | 6.541 | +1.65 | 0.128 | 190 | -49.5 | 16.0 | 451 |

Both VG rows are met at every corner. The highest VG after release is 16.0 to 18.0 mV, against 604 to 706 mV with A3. At fast_hot the lowest VG is a packet's dip after release, as with A3, and it now clears the row by only 0.5 mV (-52.2 mV with A3). The reset still settles in power-down (VINT - VG at release 0.105 to 0.164 mV).

On the 10 us deck of section 140.3, C4 held the reset for 744 ns after release at slow_cold and 540 ns at fast_hot, against 528 and 190 ns for n1 to reach 90% of its converting value. The margin at slow_cold (1.4 to 1) is thinner than C2's (824 ns), and a larger RDL would widen it at the cost of a longer wait after release. The hold at typ was not run on that deck.

The next table gives the other rows run on C4 at typ (schematic, extracted vfc_amp).

| Bench | Figures | CPU (s) |
|---|---|---|
| fs | full scale 1.0149 MHz, packet VG 15.14 and -33.42 mV, unchanged from A3 (15.14 and -33.45 mV) | 314 |
| switch_pd | pd_vin_current 0.53 pA, pd_s4_open 1.44 ns, switch supply in power-down 0.16 nA (0.06 nA with A3) | 19 |
| standby | standby_current 12.35 nA (12.07 nA with A3), VIN 0.53 pA, VREF 51 pA | 9 |

The 0.28 nA added to the standby current is the leakage of the delay's devices with RDL held at VDDA. In power-down RDL is at VDDA, RDD at VSS and the NAND's pull-down is off, so none of the added devices conducts but for leakage.

Not run on C4: wakeup_low (which releases PD at 2 us and so also sees the hold), switch_pd, fs and standby at slow_cold and fast_hot, and the start-up benches. That power-up without PD sees no reset rests on the wakeup bench, whose periods before PD settled as with A3, and on fs at typ.

## 140.5 Benches

The wakeup bench converts at VIN = 1.0 V from 0.5 us, and a flip-flop armed at 5.6 us raises PD at the next FOUT rise, so that PD cuts a packet at every corner after at least five edges. PD falls at 8 us, 1.6 to 2.0 us later, when VINT - VG is below 0.15 mV at every corner. vfcmeasure.py wakeup finds PD's edges in the waveform, takes the settled period before power-down and after the wake-up from the last two periods of each run, and fails when the output rises in power-down. The deck ends at 21 us, 0.7 us after the fourth settled period at slow_cold. The wakeup_low bench releases PD at 2 us at VIN = 0.1 V and runs at typ only. Before C4 it ended at 52 us, 0.6 us after its fourth settled period (wakeup_low_settle 10.145 us). With C4's hold after release and the longer Rin of doc/notes/133 the first period after the climb began at 17.0 us and the run ended before the fourth settled period, so the measure could not call it settled. The deck now ends at 58 us, and a run of the merged design at typ gave 14.99 us (`signoff sim signoff/vfc.toml wakeup_low --corner typ`, schematic, extracted vfc_amp). The next table gives the CPU time of one run of each deck on this machine, one thread a run.

| Deck | typ (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| wakeup, 21 us | 450 | 417 | 453 |
| wakeup_low, 52 us | 265 | not run | not run |
| wakeup (24.5 us) and wakeup_long (38 us) of the first cut, together | 1248 | 1141 | 1382 |
