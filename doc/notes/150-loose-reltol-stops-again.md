# 150. reltol=3e-4 stopped the whole-circuit decks

## 150.1 Failure

The whole-circuit decks were to run at reltol=3e-4 in place of 1e-4, which had run a 6 us full-scale deck at typ in 60 CPU s against 90 s. With the fixture at reltol=3e-4 and otherwise unchanged, two of the first runs stopped with "Timestep too small".

| Run | Stop | Node named |
|---|---|---|
| fs at slow_cold, 13.5 us record | 5.455 us | xdut.xlsup.pdx |
| nl stepped by FOUT (bench/make_nl.py) at typ | 20.661 us | none ("cause unrecorded") |

Both runs were `signoff sim signoff/vfc.toml BENCH --corner CORNER` on the schematic with the extracted vfc_amp, design of commit 975068d.

## 150.2 Cause

The nl run stopped 162 ns after a FOUT rise, within the packet, like the stops of doc/notes/30 and 38. The fs run named the PD shifter's node, which switches only during the supply ramp, but the stop came at 5.5 us during conversion, so the name is the solver's last trouble spot and not a cause. No circuit fault was looked for beyond that, because the same copies run through at 1e-4.

The gain was also smaller than expected. On this machine the 6 us full-scale deck at typ took 88 CPU s at 1e-4 and 73 s at 3e-4 (9140 time points against 12323), and a 40 us deck held at VIN = 0.1 V took 130 s at 1e-4 and 116 s at 3e-4. In that low-level deck 44% of the time points sit at the 2 ns maximum step (nl at typ in the clean-clone CI: 96,050 of 217,113), and a 5 ns or 10 ns maximum step took it to 94 s or 73 s. Both larger steps stopped runs before (doc/notes/30). trtol=7 at 1e-4 stopped the full-scale deck at 5.33 us.

## 150.3 Fix

The fixture, powerup, trim_fs and the model decks keep reltol=1e-4, trtol=1 and the 2 ns maximum step. The CI time is cut by shorter records instead (doc/notes/152). A looser setting needs every whole-circuit deck to run through at every corner, and these two stops show that 3e-4 does not.
