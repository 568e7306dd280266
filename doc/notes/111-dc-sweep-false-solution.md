# 111. A DC sweep from below ground found a false operating point

## 111.1 Failure

The first vin_unpowered deck swept VIN from -1.5 to 3.6 V with VDDA at 0 V. The operating point at -1.5 V failed gmin and source stepping and fell back to a transient one, and at -1.1 V the sweep returned VIN at 0 V with almost no current through the 50 ohm source. The measure of the VIN that draws 10 uA picked that point and printed -0.99 V at typ, where the true figure is -0.49 V (schematic, 2026-12-26).

## 111.2 Cause

With every supply at 0 V, the switch logic and the wells have no defined level, and a start 1.5 V below ground forward-biases every n+ junction on VIN at once. The solver settled on a solution that does not satisfy the source and carried it on to the next points.

## 111.3 Fix

Every sweep starts at VIN = 0 V, where the operating point is plain, and runs up to the top and then separately down to -1.0 V. The low crossing is then found on the down sweep. The same measure gave -0.49 V at typ, in line with the junction curve read point by point.
