# 130. The trim chain leaked into the signal path and stepped by more than 0.6%

## 130.1 Design

Rin is a chain of rppd with an rhigh share of 6.2% of its resistance, the fixed part at X and seven binary segments at VG. A share s gives the chain a first-order tempco of (1 - s) x 170 - s x 2300 ppm/K. The untrimmed circuit drifted by -152 ppm/K (box, typ) with rppd alone, whose box figure is +166 ppm/K, so the rest of the circuit adds about +14 ppm/K. A share of 6.2% puts the chain at about +16 ppm/K at 27 C. By DC at code 64 the chain then reads +0.095% at -40 C and +0.286% at 85 C against 27 C at typ, +0.229% and +0.180% with the wcs sections and -0.071% and +0.418% with the bcs sections. With the rest of the circuit's drift taken from the untrimmed typ runs, that predicts a box tempco of about 14, 24 and 25 ppm/K. These figures are from bench/trim_dc.sp run by hand with the kit's corner sections at 3.3 V (schematic, 2026-12-26). The tempco bench measures the whole circuit.

## 130.2 Failure

The first cut bypassed each segment with a transmission gate, NMOS 20/0.45 um and PMOS 1/0.4 um. At fast_hot (ff, bcs, 3.6 V, 85 C) the chain lost 136 pA at code 127 (I(X) less I(VG) at VIN = 1.0 V), against the 100 pA that the trim allows. The unit was 0.597% of R(0), and with slow_cold's sections (ss, wcs, 3.0 V, -40 C) the step from code 0 to 1 was 0.6005% against 0.6%.

## 130.3 Cause

The PMOS sat in a well at VDDA, with its gate at VDDA when off. At 85 C its drain and source junctions and the gate-induced drain leakage put current into every node of the chain, 14 p+ regions in all. With its gate at 0 V it conducts nothing below about 0.8 V, and the gates never see more than 0.27 V at VIN = 1.0 V (gate 6 at code 63), 0.32 V at 1.2 V. The step at code 0 is the unit over R(0). The range needs R(127)/R(64) of at least 1.27, which asks for a unit of at least 0.5906% of R(0), so the window for the unit is narrow. At slow_cold the rppd heads (tc1 -950 ppm/K) and the lower gate resistance made the step at code 0 larger than at typ.

## 130.4 Fix

The gates are NMOS only. The chain then loses at most 0.17 pA at fast_hot. The unit was cut to 0.594% of R(0), 1.703 kohm at typ, and each segment keeps one gate's 70 ohm in its rppd part, so R(code) rises by one unit a code. By DC the largest step is 0.5957%, 0.5977% and 0.5941% at typ, slow_cold and fast_hot, R(127)/R(64) is 1.2712, 1.2711 and 1.2713, and the closed gates change by at most 5.3 ohm over 0 to 1.0 V (schematic, same hand runs).
