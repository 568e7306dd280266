# 62. The bow of the transfer curve

## 62.1 Finding

The best-fit residual of the nl runs (doc/plots/nl_residual.png) is a single bow, low at both ends and high in the middle, with the same shape at typ, slow_cold and fast_hot to within 0.001% of full scale. Its span is about 0.018% of full scale from the ends to the middle, and the nonlinearity row reads about 0.011% at every corner.

## 62.2 Runs

Two short runs split the bow into its terms (`make residual`, on the schematic of commit d74a63f, 2026-12-25).

- rin_vc sweeps Rin alone (1540 squares of rppd, far end at 0 V) from 0.1 to 1.0 V. Its resistance changes by 1.41 ppm over the range at every corner.
- residual runs the whole circuit at VIN = 0.2, 0.6 and 1.0 V. At each level it measures f over three periods, the mean current drawn from VIN, the packet charge (that current over f), and VG when S4 opens and the voltage across Cref when S1 and S2 open, each averaged over three packets. It prints each level's departure from proportion to VIN in ppm.

For each quantity X, the departure of X/VIN from X(1 V) was fitted exactly through the three levels by an offset term in 1/VIN and a curvature term in VIN. Only the curvature bends the best-fit line. The last column converts each curvature into the best-fit nonlinearity over the ten levels of the nl bench. The next table gives the typ run.

| Term | Curvature (ppm/V) | Best-fit share (% FS) |
|---|---|---|
| f, measured | -832.9 | 0.0100 |
| packet charge, as seen by f | -764.9 | 0.0092 |
| of it, VG at S4 opening | -819.6 | 0.0098 |
| of it, Cref voltage at S1 opening | 1.8 | below 0.0001 |
| of it, the rest | 53.0 | 0.0006 |
| input current | -68.0 | 0.0008 |
| of it, Rin's voltage coefficient | below 2 | below 0.0001 |

The packet and input terms add to -833.0 ppm/V, which is the measured -832.9. The three-level estimate of 0.0100% lies close to the ten-level nl bench (section 2 of the README).

## 62.3 Cause

The bow comes from VG when S4 opens. VG then sits above its zero-input value by 0.76 mV for each volt of VIN (typ), because the integrator ramps at VIN/(Rin Cint) and the amplifier needs an input to follow the ramp. The packet grows as Cref (VREF + VG), so the frequency is compressed as VIN rises. A ramp of 0.126 V/us at 1.0 V over an amplifier of 29 MHz gives 0.69 mV, close to the measured 0.76 mV. This is the velocity error of review case R1. It takes 92% of the bow at typ through the packet, or 98% alone, since the rest of the packet charge moves slightly the other way.

The bow hardly moves with the corner because the velocity error goes as 1/(GBW Rin Cint), and the corners move GBW against the passives. The slope of VG at S4 opening was 0.750 mV/V at slow_cold and 0.754 mV/V at fast_hot, and the three-level estimate of the bow was 0.0102% and 0.0099% of full scale.

The input side adds 8% at typ, 10% at slow_cold and 15% at fast_hot. Rin's own voltage coefficient is 1.4 ppm over the range, so this part comes from the path around Rin. The VIN gate is one candidate, but widening it from 20 to 44 um (doc/notes/53) halved its resistance change and left this term as it was (-65 ppm/V in a run of the earlier gate, -68 now), so the mean of VG over a period, which moves with the packet rate, is the likelier source. The runs do not separate the two. VREF's drop across its 50 ohm source grows from 0.17 to 0.33 mV on average as the packet rate rises, but Cref's voltage when S1 opens moves by less than 2 ppm, so the reference recovers between packets and the drop does not reach the packet.

## 62.4 Consequence

The nonlinearity row has a margin of about nine times, and the stretch row of about two times. A lower bow needs a faster amplifier or a larger Rin Cint. The error model carries the velocity term and the input-side term.
