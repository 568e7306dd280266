# 41. Via stacks without endcap enclosure

## 41.1 Failure

The same first drc run (`signoff run signoff/vfc_amp.toml --only drc`, 2026-12-25) reported the endcap rules of Via1 to Via4 (M2.c1, M3.c1, M4.c1, V2.c1, V3.c1 and V4.c1, 0.05 um of metal beyond the cut on two opposite sides) at 94 places, every one of them at a via stack between straps, at the rails or at the terminals of Rz.

## 41.2 Cause

A via painted in Magic as a contact area carries its metals only over that area, and the cuts are placed 0.005 um inside it. Where no wire ran on past the cut on either layer, the enclosure was 0.005 um on all four sides. Two single vias had the same fault where a wire ended at the via centre.

## 41.3 Fix

Vias of a stack are drawn by `via_pad`, which paints both metals 0.06 um beyond the contact area on every side, and the two wires now run 0.4 um past their via. Together with the gate fix of note 40, the drc check then passed with no violation.
