# 38. The loop seemed to stop at reltol 1e-3

## 38.1 Failure

With reltol loosened to 1e-3, the analog part without the counter stopped pulsing after 4.4 us (note 36). A converter whose loop can stop gives no output at all, so the stop was reproduced and the state at the stop was examined.

## 38.2 Cause

The simulator stopped, not the loop. Copies of the supply deck without the counter and of the fs deck were run at typ with reltol=1e-3 and otherwise the settings of bench/vfc_fixture.inc (ngspice -b on copies under build/, design of commit 3518b6c on the schematic, 2026-12-25). Every run ended with "Timestep too small ... trouble with node vref", and its waveform ends there, which reads as a FOUT that stopped pulsing. The time of the stop moved with the list of saved vectors alone, as in note 30. Each stop fell on the flip of a timing comparator inside the one-shot.

The runs at reltol=1e-3 and a 2 ns maximum step ended as follows.

| Deck copy | Saved vectors | Stop | State at the stop |
|---|---|---|---|
| supply, no counter | FOUT and supply currents | 1.934 us | not saved |
| supply, no counter | 36 nodes | 2.898 us | hold-off, A and H set, Z3 at 1.62 V in its flip |
| supply, no counter | 43 nodes | 0.824 us | end of the dump, A set, xdut.xos.ct 0.666 V against the 0.600 V tap, ZO at 1.13 V in its flip |
| fs | 43 nodes | 0.951 us | end of the hold-off, A and H set, xdut.xos.ct 0.303 V against the 0.350 V tap, Z3 at 1.92 V in its flip |

The same two copies with a 0.5 ns maximum step ran through. The supply copy gave eight FOUT periods of 0.982 us over 8 us (52 s), and the fs copy ran its 20 us with 1.0183 MHz at VIN = 1.0 V and 1.2218 MHz at 1.2 V (162 s).

The two states with a saved one-shot were then set up with `.ic` in short decks at typ, bench/stuck.sp (end of the hold-off) and bench/stuck_dump.sp (end of the dump). They give every latch, phase, timing and comparator node of the one-shot, VINT, VG and both plates of Cref. No `uic` is used, so the operating point is solved with those nodes held, and the 3 us transient uses the fixture's settings. Both loops ran on at full scale.

| Deck | Run | First FOUT rise | f over the next two periods |
|---|---|---|---|
| stuck.sp | ngspice -b, schematic | 553.4 ns | 1.01829 MHz |
| stuck.sp at reltol=1e-3 | ngspice -b, schematic | 553.3 ns | 1.01824 MHz |
| stuck_dump.sp | ngspice -b, schematic | 680.5 ns | 1.01829 MHz |
| stuck.sp | `make stuck`, commit d132532, vfc_amp extracted | 556.8 ns | 1.0147 MHz |
| stuck_dump.sp | `make stuck`, commit d132532, vfc_amp extracted | 684.8 ns | 1.0147 MHz |

The ngspice rows were run on the design of commit 3518b6c, from which the states were taken, with every block on the schematic. The `make stuck` rows come from `signoff sim` at typ on 2026-12-25 with the one-shot of commit d132532, whose delays are charged from bias mirrors. Its new nodes are not in the `.ic` lists and are solved by the operating point. Those rows use the extracted vfc_amp and the other blocks on the schematic.

## 38.3 Finding

The one-shot has no state that holds. With A and H set, H discharges CT through RT2 until comparator 3 resets A, and H cannot stay set without A. With A set alone, PH2 charges CT until comparator O sets H. No circuit change is made. The whole-circuit benches keep reltol=1e-4 and the 2 ns maximum step, and a run that ends with "Timestep too small" is a failed run, never a stopped loop. `make stuck` runs both decks outside CI.
