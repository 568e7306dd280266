# 146. The input mux made before it broke

## 146.1 Failure

A read of vfc_switch showed that the ground tie followed PDB while the VIN gate and the reference tie followed PDH, one inverter later in vfc_lsup, and that TSEL reached the three ties through paths of different depth (design review R33). bench/mux_edges.sp, run on the design of commit 975068d, measured it. The deck holds vfc_switch, vfc_lsup and Rin at code 64 with VG at 0 V, VIN at 0.5 V and VREF at 1.0 V, each behind 50 ohm, and steps TSEL and PD through every edge (`signoff sim signoff/vfc.toml mux_edges` at the three corners, schematic, 2026-12-26). At the edges where a closed tie opened, up to 2.7 pC was drawn from its pin, with peaks up to 2.2 mA, against at most 0.26 pC once fixed. The block is enough to show it, because the ties see only VIN, VREF, X and their gate lines, none of which the packet switches or the loop drive, and VG held at 0 V is what the converting loop holds. A run takes 22 to 28 CPU s against several minutes for the macro.

## 146.2 Cause

Each tie's gate came straight from its own decoder. From TSEL 10 to 00, SELIN rose at once while SELREF fell only after T1B, so VREF drove VIN through the two ties, about 200 ohm. From 00 to 10, SELIN fell at once, but the VIN gate's PMOS stayed on until SELINB had risen through the inverter on NWI, while SELREF was already high. At PD rising, SELGND rose with PDB, before PDH opened the VIN gate or the reference tie.

## 146.3 Fix

The selection is one interlock. Each tie keeps a request from TSEL and PD (REQINB, REQREFB, REQGNDB), and its NMOS gate line is a NOR of its request with both gate lines of the other two ties: their NMOS gate lines directly, and their PMOS gate lines through an inverter on VDDA (SELINP, SELREFP). A tie therefore closes only once the other two are fully open, whatever edge started the change. The VIN gate and the reference tie keep their sizes, and their PMOS gate drivers stay on NWI and NWR. A TSEL edge now passes the decoder's inverters and the request gate before it opens a tie, and a tie closes one interlock path later, each a few nanoseconds.

The following table gives the charge and the peak current drawn from each pin that carries more than 0.01 pC at an edge, before and after, at typ, slow_cold and fast_hot. Charge is positive out of the pin, with the settled currents before and after the edge taken off.

| Edge | Pin | Charge before (pC) | Charge after (pC) | Peak before (uA) | Peak after (uA) |
|---|---|---:|---:|---:|---:|
| TSEL 00 to 01 | VIN | 1.76 / 1.69 / 1.85 | 0.21 / 0.17 / 0.26 | 1086 / 1119 / 1071 | 176 / 143 / 210 |
| TSEL 01 to 00 | VIN | -0.02 / -0.05 / 0.08 | -0.12 / -0.08 / -0.16 | 524 / 233 / 666 | 210 / 199 / 207 |
| TSEL 00 to 10 | VIN | -1.64 / -0.97 / -2.17 | 0.21 / 0.17 / 0.26 | 1974 / 1611 / 2120 | 177 / 143 / 210 |
| TSEL 00 to 10 | VREF | 1.77 / 1.11 / 2.30 | -0.08 / -0.03 / -0.12 | 2085 / 1754 / 2220 | 213 / 206 / 204 |
| TSEL 10 to 00 | VIN | -0.67 / -0.28 / -1.18 | -0.29 / -0.25 / -0.33 | 1241 / 564 / 1676 | 550 / 460 / 640 |
| TSEL 10 to 00 | VREF | 0.53 / 0.14 / 1.04 | 0.16 / 0.12 / 0.20 | 1223 / 382 / 1747 | 170 / 141 / 197 |
| TSEL 01 to 10 | VREF | 0.04 / 0.07 / 0.02 | 0.02 / 0.06 / -0.03 | 349 / 321 / 401 | 377 / 315 / 420 |
| TSEL 10 to 01 | VREF | 1.24 / 1.08 / 1.34 | 0.16 / 0.12 / 0.20 | 1756 / 1581 / 1866 | 178 / 143 / 213 |
| PD rising at 00 | VIN | 1.83 / 2.41 / 1.08 | 0.22 / 0.17 / 0.26 | 1021 / 1125 / 737 | 148 / 131 / 164 |
| PD falling at 00 | VIN | -0.12 / -0.08 / -0.16 | -0.12 / -0.08 / -0.16 | 204 / 204 / 192 | 210 / 199 / 210 |
| PD rising at 10 | VREF | 2.09 / 2.73 / 1.01 | 0.17 / 0.12 / 0.22 | 1458 / 1510 / 836 | 145 / 126 / 159 |
| PD falling at 10 | VREF | 0.02 / 0.06 / -0.03 | 0.01 / 0.05 / -0.03 | 390 / 352 / 397 | 372 / 315 / 415 |

After the fix, the pin of a tie that opens sees only that tie's gate charge. The whole gate charge of its 44 um NMOS from 0 V to VDDA is 0.24, 0.29 and 0.34 pC at slow_cold, typ and fast_hot with the channel at 0.5 V (a transient of the device alone, 2026-12-26, the deck not kept), which is the bound of the six mux rows at 0.35 pC. The rest of the charge at the edges where a tie closes is X's capacitance taking the new level and the closing tie's own channel charge.
