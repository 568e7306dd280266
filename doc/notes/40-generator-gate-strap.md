# 40. Joined gates of the MOS generator broke Metal2 spacing

## 40.1 Failure

The first drawn vfc_amp gave 64 M2.b violations (Metal2 space 0.21 um) in `signoff run signoff/vfc_amp.toml --only drc` (2026-12-25), one at each end of every source and drain column of the mirror, the bias strip and the second stage.

## 40.2 Cause

These three devices were generated with `conn_gates 1`. The generator then paints one Metal2 strap along the row of gate contacts, 0.105 um beyond the end of the Metal2 that it lays on every diffusion column. With `conn_gates 0` each gate keeps its own short Metal2 pad, which stays 0.226 um from the column corners, and the input pair, generated that way, had no violation.

## 40.3 Fix

Every MOS is now generated with `conn_gates 0`. The gates of a device are joined on Metal3 above the row of top contacts, with one via2 on each gate pad. Together with the via fix of note 41, the drc check then passed with no violation.
