# 50. One-shot current over its row with fast devices and slow passives

## 50.1 Failure

oneshot_tb printed 14.79 uA at fast_hot against the 15 uA of os_current. With ff devices and wcs passives at 3.6 V and 85 C it printed 16.72 uA, so the row failed at that crossing. That case was run by hand in ngspice from the deck that `signoff sim signoff/vfc.toml oneshot_tb --corner fast_hot` wrote, with its corner lines set to ff and wcs (schematic, 2026-12-25, vfc_oneshot as of commit 441ac69).

## 50.2 Cause

A copy of the fast_hot deck with VDDA split by section of vfc_oneshot gave this account of the 14.79 uA.

| Part | Current (uA) |
|---|---|
| IB diode, fed by the bias | 5.00 |
| the two timer comparators | 3.15 |
| inverters after the comparators | 1.05 |
| state latches | 0.93 |
| phase drivers and their loads | 1.60 |
| the three delays (L1, L2, L3) | 3.06 |

Both comparators were on for the whole dump and the whole hold-off. The delay capacitors, about 170 fF in all, account for about 0.6 uA. Most of the rest of the delays' share, and of the 1.05 uA after the comparators, was crowbar current in minimum inverters driven by slow ramps. The wcs passives lengthen T_os from 258 to 364 ns, so the comparators stay on for longer.

## 50.3 Fix

The comparator against TOS is now switched on by the NAND of DUMP and C3, from the moment CT passes 0.35 of VREF to the end of the dump, and its output is held low while it is off. The inverters behind the delays got 2 um channels and those behind the comparators 1 um. The delays are charged from 5 uA bias mirrors (note 52). Halving the comparator tails as well brought the crossing to 12.54 uA, but it lengthened T_os and the hold-off so much that f_max fell to 1.75 MHz, so it was not kept.

`signoff sim signoff/vfc.toml oneshot_tb` then gave 10.78, 10.33 and 11.40 uA at typ, slow_cold and fast_hot (schematic, 2026-12-25). `make crossings` gave 10.45 uA slow and hot, 9.98 uA fast and cold at 3.0 V, 9.56 uA with ss devices and bcs passives and 12.45 uA with ff devices and wcs passives (schematic, 2026-12-25).
