# 62. The bow of the transfer curve

## 62.1 Finding

The best-fit residual of the nl runs (doc/plots/nl_residual.png) is a single bow, low at both ends and high in the middle, with the same shape at typ, slow_cold and fast_hot to within 0.001% of full scale. Its span is about 0.018% of full scale from the ends to the middle, and the nonlinearity row reads about 0.011% at every corner.

## 62.2 Runs

Two short runs split the bow into its terms (`make residual`, schematic, 2026-12-25).

- rin_vc sweeps Rin alone (1540 squares of rppd, far end at 0 V) from 0.1 to 1.0 V. Its resistance changes by 1.41 ppm over the range at every corner.
- residual runs the whole circuit at VIN = 0.2, 0.6 and 1.0 V. At each level it measures f over three periods, the mean current drawn from VIN, the packet charge (that current over f), VG when S4 opens and the voltage across Cref when S1 and S2 open. It prints each level's departure from proportion to VIN in ppm.

For each quantity X, the departure of X/VIN from X(1 V) was fitted exactly through the three levels by an offset term in 1/VIN and a curvature term in VIN. Only the curvature bends the best-fit line. The last column converts each curvature into the best-fit nonlinearity over the ten levels of the nl bench. The next table gives the typ run.

| Term | Curvature (ppm/V) | Best-fit share (% FS) |
|---|---|---|
| f, measured | -833.5 | 0.0100 |
| packet charge, as seen by f | -768.7 | 0.0092 |
| of it, VG at S4 opening | -762.8 | 0.0092 |
| of it, Cref voltage at S1 opening | 0.0 | 0.0000 |
| input current | -64.9 | 0.0008 |
| of it, Rin's voltage coefficient | below 2 | below 0.0001 |

The packet and input terms add to -833.6 ppm/V, which is the measured -833.5. The three-level estimate of 0.0100% lies close to the 0.0109% of the ten-level nl bench at typ.

## 62.3 Cause

The bow comes from VG when S4 opens. VG then sits above its zero-input value by 0.76 mV for each volt of VIN (typ), because the integrator ramps at VIN/(Rin Cint) and the amplifier needs an input to follow the ramp. The packet grows as Cref (VREF + VG), so the frequency is compressed as VIN rises. A ramp of 0.126 V/us at 1.0 V over an amplifier of 29 MHz gives 0.69 mV, close to the measured 0.76 mV. This is the velocity error of review case R1, and it takes 92% of the bow at typ.

The bow hardly moves with the corner because the velocity error goes as 1/(GBW Rin Cint), and the corners move GBW against the passives. The slope of VG at S4 opening was 0.750 mV/V at slow_cold and 0.817 mV/V at fast_hot, and the three-level estimate of the bow was 0.0103% and 0.0096% of full scale.

The input side adds 8% at typ. Rin's own voltage coefficient is 1.4 ppm over the range, so this part comes from the VIN gate, whose resistance rises by about 30 ohm across the range in series with 400 kohm (vin_gate_ron_change). VREF's drop across its 50 ohm source grows from 0.17 to 0.33 mV on average as the packet rate rises, but Cref's voltage when S1 opens moves by less than 2 ppm, so the reference recovers between packets and the drop does not reach the packet.

## 62.4 Consequence

The nonlinearity row has a margin of about nine times, and the stretch row of about two times. A lower bow needs a faster amplifier or a larger Rin Cint. The error model carries the velocity term and the VIN gate term.
