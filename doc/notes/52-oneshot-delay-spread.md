# 52. Non-overlap gaps too short when fast and cold, too long when slow and hot

## 52.1 Failure

With ff devices and wcs passives at 3.6 V and -40 C, oneshot_tb printed gaps of 9.88 ns from PH1 to PH2 and from PH3 to PH1, against the 10 ns of os_gap_12 and os_gap_31. Once the inverters behind the delays had long channels (note 50), the gaps at ss, 3.0 V and 85 C grew to 28.7 ns, and with bcs passives PH1 at f_max fell to 47.7 ns against the 50 ns of os_recharge. These cases were run by hand in ngspice from the deck that `signoff sim signoff/vfc.toml oneshot_tb` writes, with the corner lines changed (schematic, 2026-12-25).

## 52.2 Cause

Each delay was a 0.5/7.5 um PMOS pulling a cap_cmim up to the threshold of an inverter. The current of such a device follows mobility, threshold and VDDA, and spreads more than 2:1 between ff at -40 C and ss at 85 C. PH1 at f_max is what is left of the hold-off, an RC time, after PH2, PH3 and the two gaps, so long gaps eat into it when the passives are fast.

## 52.3 Fix

Each delay capacitor is now charged by a PMOS mirror of the 5 uA bias (w=4u, l=2u) through a switch on its drain side, so the delays follow the capacitors and the bias current rather than the devices. In oneshot_tb, whose bias is a fixed 5 uA, the gaps stay between 15.5 and 23.3 ns over the three corners and the four crossings, and PH1 at f_max is 65 ns or more. At typ, slow_cold and fast_hot, `signoff sim signoff/vfc.toml oneshot_tb` gave gaps of 19.78 and 18.87, 19.00 and 18.22, and 20.27 and 19.23 ns (schematic, 2026-12-25).

In the whole circuit the bias current runs from 4.9 uA (ff, 3.0 V, -40 C) to 7.2 uA (ss devices with bcs passives at 85 C), as the startup bench prints it, so the gaps there are shortest with ss devices and bcs passives. fs prints no gaps, so they were read by hand from its fs_packet.dat at half of VDDA. With the first capacitors (5, 8 and 5 um squares) the gap from PH3 to PH1 was 10.57 ns in that case. L1 and L3 were then enlarged to 5.5 um and L2 trimmed to 7.5 um, which gave 11.99 ns there and keeps f_max in oneshot_tb at 1.837 MHz or more (`make crossings`, schematic, 2026-12-25).

The cold case is kept as the rows os_gap_12_cold and os_gap_31_cold.
