==========================================
VFC macro: voltage-to-frequency converter
==========================================

1. Description
==============

The VFC macro is a charge-balance voltage-to-frequency converter for IHP SG13G2.
It converts 0 to 1.0 V at VIN into 0 to 1 MHz at FOUT, linear to 0.1% of full
scale, and has a test mode that a production tester reads with a clock and a
serial port. The analog part runs on sg13_hv devices from VDDA (3.0 to 3.6 V),
the output stage and the test counter from VDDL (1.08 to 1.32 V), over -40 to
85 C. VREF (1.000 V) and the test clock come from the tester or the system.

VIN drives a current through Rin (401.6 kohm at the default trim code, section 16)
into the virtual ground VG of an
integrator with Cint (four 5 pF cap_cmim). VINT ramps down until the comparator
trips against VREF. The one-shot then dumps a packet of Cref x VREF (Cref
2.5 pF) into VG, which lifts VINT back above the threshold. Charge balance sets

.. math::

   f = \frac{V_{IN} - V_G}{R_{in} \, C_{ref} \, (V_{REF} + V_G)}

where VG is the virtual ground's voltage when the packet ends. Comparator delay
and the packet's length do not enter f.

.. code-block:: text

              TSEL[1:0]
                  |
    VIN ---[vfc_switch input mux]--X--Rin, vfc_trim--+-- VG    Cint 4 x 5 pF
    VREF --+                                   |  +-----------||-----------+
           |                                   +--|- vfc_amp              |
           |   Cref 2.5 pF (in vfc_amp)           |+ (VSS)  Cc, Rz   VINT -+--> vfc_comp -- CMP
           +---[vfc_switch S1..S4, sink]----------+                           (VREF)      |
                       ^ PH1 PH2 PH3                                                       |
                       +------------------------------ vfc_oneshot <----------------------+
    vfc_bias -> bias currents                               | FOUT_HV
                                                          vfc_ls --> FOUT --> vfc_counter --> SDO, SFRM
     PD (VDDL) --[vfc_lsup]--> PDH, PDB --> vfc_bias, vfc_comp, vfc_oneshot, vfc_switch

The next table lists the blocks. Each is a SPICE subcircuit in design/, and
vfc_amp is also drawn (section 13).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - vfc_bias
     - beta multiplier with an rppd resistor, start-up branch, four 5 uA
       outputs, power-down clamps on every gate line; the start-up leg keeps
       drawing 1.15 uA at typ (1.81 uA with ff devices at -40 C and 3.6 V)
       while the reference runs
   * - vfc_amp
     - PMOS pair, NMOS mirror, common-source second stage, Cc 1 pF with a
       nulling resistor Rz, and Cref as four 0.625 pF units
   * - vfc_comp
     - two-stage continuous-time comparator with about 20 mV of hysteresis
   * - vfc_oneshot
     - rppd timer with a capacitor of cap_cmim and PMOS gate oxide, against
       0.6 and 0.35 of VREF, hold-off, and the non-overlapping PH1, PH2 and
       PH3 drivers
   * - vfc_switch
     - S1 to S4, a ramped top-plate sink, the S4 gate driver, the 44 um VIN
       gate, and the test ties to VSS and VREF behind one break-before-make
       interlock, the PMOS of the VIN gate and the reference tie in wells
       switched to the higher of their pin and VDDA, and the Cint reset and VG
       clamp of power-down (section 15)
   * - vfc_ls
     - HV inverter on VDDL followed by a thin-oxide inverter
   * - vfc_lsup
     - power-down shifter from VDDL up to VDDA, ratioed so that a missing
       VDDL asserts power-down, with hysteresis from a held pull-up
       (section 15)
   * - vfc_trim
     - Rin's seven binary trim segments with their NMOS bypass gates, and
       seven cross-coupled TRIM up-shifters (section 16)
   * - vfc_counter
     - test counter in SystemVerilog on sg13g2_stdcell (section 12)

2. Pins
=======

The macro ``vfc`` has the pins in the next table.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Pin
     - Level
     - Function
   * - VDDA
     - 3.0 to 3.6 V
     - analog supply
   * - VSS
     - 0 V
     - ground and substrate
   * - VDDL
     - 1.08 to 1.32 V
     - output stage and PD input supply
   * - VIN
     - 0 to 1.0 V
     - input, 401.6 kohm to VG at code 64; up to 1.2 V keeps FOUT running
   * - VREF
     - 1.000 V
     - packet reference and comparator threshold
   * - TSEL[1:0]
     - VDDA CMOS
     - 00 VIN, 01 input tied to VSS, 10 input tied to VREF, 11 as 01
   * - PD
     - VDDL CMOS
     - high: power-down (section 15), every analog current off, input tied
       to VSS, FOUT low; a missing VDDL also powers down
   * - FOUT
     - VDDL CMOS
     - one pulse per packet, high for T_os (240 to 400 ns)
   * - TRIM[6:0]
     - VDDL CMOS, static
     - gain trim code (section 16); 64 is the untrimmed part, and a higher
       code gives a lower full scale

The test counter ``vfc_counter`` is a separate block on VDDL with the pins in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - test clock, 10 to 50 MHz
   * - RST_N
     - in
     - reset, asserted asynchronously and released synchronously
   * - WSEL[3:0]
     - in
     - window of 2^WSEL clock cycles; values below 4 are read as 4
   * - FOUT
     - in
     - pulses from ``vfc``
   * - SDO
     - out
     - 16-bit count of the last window, MSB first
   * - SFRM
     - out
     - high with the MSB of each word

3. Operating conditions
=======================

The macro is specified over the conditions in the next table. The three
simulation corners combine them as typ (tt devices and passives, 3.3 V, 1.2 V,
27 C), slow_cold (ss devices, wcs passives, 3.0 V, 1.08 V, -40 C) and fast_hot
(ff devices, bcs passives, 3.6 V, 1.32 V, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - VREF
     -
     - 1.000
     -
     - V
   * - VIN, converted range
     - 0
     -
     - 1.0
     - V
   * - VIN, output keeps running
     -
     -
     - 1.2
     - V
   * - CLK of the test counter
     - 10
     -
     - 50
     - MHz

4. Electrical characteristics
=============================

The tables below come from ``.ci/run`` on a clean clone of commit 0e0f0af with
an empty HOME (2026-12-27, 3381 s on 8 cores), at trim code 64 unless a row
names another code. Every row holds at each corner
of section 3. A row with one value is asked at typ only, and a mismatch row
gives the mean less and plus 3 sigma of its fixed-seed samples at typ. A value
in parentheses names a supply or temperature moved from the corner's own. The
Source column says what was simulated: "extracted vfc_amp" is the whole circuit
or the amplifier with vfc_amp as its extracted layout (capacitance only) and
every other block as its schematic with estimated wire loads, "schematic" is a
block bench on schematics alone. The Status column is the sign-off's judgement,
and a stretch row gates nothing. The supply-current row runs at VIN = 1.0 V
with the test counter at CLK 10 MHz and WSEL 4 (bench/supply.sp). The
counter's current rises with its clock, and no other clock was run.

.. include:: characteristics.rst

5. Transfer curve and residual
==============================

The transfer curve is measured at ten levels of VIN from 0.1 to 1.0 V, each
averaged over at least three settled periods. Its best-fit residual is one bow,
low at both ends and high in the middle, with the same shape at every corner.
Nearly all of it comes from VG when S4 opens, which rises with VIN because the
integrator ramps faster and the amplifier needs an input to follow the ramp
(the velocity error). The packet grows as Cref (VREF + VG), so the frequency
is compressed as VIN rises.

.. figure:: plots/nl_residual.png

   Transfer curve and best-fit residual at the three corners, from the nl runs
   of section 4 (extracted vfc_amp). Drawn by doc/plots/plot_nl.py (``make
   plots``).

6. One packet
=============

The next figure shows one packet at full scale. As PH1 falls, both plates of
Cref step down together with the charge that S1 and S2 release. S4's gate then
ramps up, the sink's enable ramps after it, and the top plate falls to VSS
while VG stays within a few tens of millivolts. PH3 closes S3 once the top
plate is down, PH2 falls, S4's gate ramps down, and PH3 opens about 30 ns
later, so the top plate is held while S4 opens. VINT first follows VG's dip
through Cint, then rises by the packet and ramps down again until the
comparator trips.

.. figure:: plots/packet.png

   One packet at VIN = 1.0 V and typ, from the fs run of section 4 (extracted
   vfc_amp). Drawn by doc/plots/plot_packet.py (``make plots``).

7. Amplifier loop gain
======================

The integrator loop is broken at the amplifier's output with Cint, Rin, the
comparator's input and the switch capacitance in place, in PH1 and in PH2 with
S3 and S4 closed (Cref on VG). PH2 has the lower phase margin, and the
amp_phase_margin row of section 4 judges the worse of the two. At low
frequency Cint's feedback against Rin makes the loop gain rise at 20 dB per
decade up to a few kilohertz.

.. figure:: plots/loop_gain.png

   Loop gain in PH1 and in PH2, amp_ac at typ with vfc_amp extracted. Drawn by
   doc/plots/plot_loopgain.py (``make loop-plot``).

8. Error model
==============

model/vfc_model.py writes the charge balance with its error terms:

.. math::

   f = \frac{V_{IN} - V_G}{R_{in} \, Q}, \qquad
   Q = C_{ref} \, (V_{plate} + V_{G,open}) + Q_{sw}

VG holds the offset, VINT over the DC gain and the ramp over the
gain-bandwidth (the velocity error). Vplate is the voltage Cref holds when S1
opens, and Qsw is the switches' charge. Leakage adds to the current through
Rin, and Rin carries its voltage coefficient. VREF's drop across its source
moves the comparator's threshold, and the comparator delay moves VINT, and with
it VG, by the ramp during the delay. The model predicts the transfer
curve at the ten levels of the nl bench and its best-fit nonlinearity.

The command bench ``model`` measures every parameter at the corner it runs at,
with the decks of bench/model/ on the same netlists as the other benches. Rin
is swept alone from 0.1 to 1.0 V. The DC deck gives the gain, the offset at
the working level of VINT, the gain-bandwidth, Cref and the leakage at the
corner and at 85 C. The packet deck runs the integrator with Rin in place, fired
by the one-shot at VIN = 0.5 V, so that the packet charge includes what VG's
excursion draws through Rin, and the ramp gives Cint. The comparator deck gives
the delay at 10 mV of overdrive. VREF (1.000 V) and its 50 ohm source are
design values. The same command then runs the whole circuit at VIN = 1.0 V for
a few periods and compares the two full-scale frequencies. Every deck that
holds Rin or the whole circuit runs at the trim code that the command is
given, 64 in the sign-off. The next table gives its figures from the model
bench of the same sign-off (extracted vfc_amp).

================================================ ======= ========= ========
Figure                                           typ     slow_cold fast_hot
================================================ ======= ========= ========
Full scale, model (MHz)                          1.01518 0.830028  1.26129
Full scale, transistors (MHz)                    1.01491 0.829839  1.26092
fs_err_pct (row: -1 to 1 %)                      +0.0272 +0.0228   +0.0294
1/(Rin Cref VREF) (MHz)                          1.00768 0.824917  1.25008
Nonlinearity, model (% FS)                       0.00885 0.00864   0.00909
Nonlinearity, nl bench (% FS)                    0.01043 0.0104    0.01042
VG at S4 opening at full scale, model (mV)       -2.239  -1.052    -3.236
VG at S4 opening at full scale, transistors (mV) -2.207  -1.028    -3.213
Rin at code 64 (kohm)                            395.72  439.87    354.02
DC gain (dB)                                     86.91   88.33     85.16
VG at VINT = 1.06 V (mV)                         -0.281  -0.201    -0.418
GBW (MHz)                                        27.55   23.06     34.02
Cref (pF)                                        2.508   2.756     2.26
Cint (pF)                                        20.01   22.01     18.02
Packet charge (pC)                               2.4872  2.7365    2.2380
Switches' charge (fC)                            -10.4   -12.1     -9.79
Leakage into VG at 85 C (pA)                     0.01    0.0029    0.064
Comparator delay (ns)                            37.8    40.9      35.3
================================================ ======= ========= ========

The model takes the plate voltage at S1 opening from the packet deck's rate at
half scale, so it assumes that Cref recharges within PH1 at every rate. The
planted fault pulldown_size_s1_s2 (S1 and S2 drawn at the size of a weak
pull-down) breaks that assumption, and its full scale leaves the model's by
-4.51% at typ, -1.56% at slow_cold and -49.8% at fast_hot in the faults check
of the same sign-off. The model's nonlinearity lies below the nl bench's because
its VG slope comes from the gain-bandwidth alone and it does not carry the
input-side term of the bow (about 8% of it at typ). ``make model`` prints the
model's transfer table and its error terms at typ.

9. Noise and resolution
=======================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise is an estimate. It comes from a .noise analysis of the
integrator front end in PH1 (Rin, the VIN gate and the amplifier with Cint),
referred to VIN and integrated from 1 Hz to 10 kHz. Every run checks that a
lone Rin at code 64 gives its thermal noise 4kTR at 10 kHz within -5 and +20%
(at typ it gave 80.99 nV/rtHz against 80.99 nV/rtHz of 4kTR), that the solver is Sparse (KLU
breaks .noise), that every device term is finite and not negative, and that
the VIN gate's term lies above zero and below that of 200 ohm.
The front end runs Rin at almost no current, so the Rin term is thermal
noise only. At its full-scale current of 2.5 uA the chain's rhigh adds
flicker noise, and ``make chain-check`` puts the chain at 1.029, 1.070 and
1.012 times an rppd of the same resistance from 1 Hz to 10 kHz (typ,
slow_cold, fast_hot, schematic), 2.0, 2.9 and 1.3 uV rms that the estimate
leaves out (doc/notes/131).
The next table gives the estimate and its terms from the model bench of the
same sign-off (extracted vfc_amp). The model integrates the spectrum between
its points as a power law. ngspice's own integral over the same band reads
about 6% higher, and it also meets the stretch row.

========================================= ===== ========= ========
Term (uV rms, 1 Hz to 10 kHz)             typ   slow_cold fast_hot
========================================= ===== ========= ========
Rin                                       8.58  7.97      8.86
Amplifier                                 13.98 12.19     15.44
VIN gate                                  0.077 0.063     0.087
Other devices                             0.22  0.17      0.40
Total, noise_uv_rms (stretch row: 50 uV)  15.5  13.75     16.86
ngspice's own integral over the same band 16.4  14.56     17.80
========================================= ===== ========= ========

The amplifier's share is mostly flicker noise of the input pair below about
1 kHz. A counted gate of length T averages the input over T, so the noise-limited
resolution falls with the gate time until flicker noise flattens it. Counting
quantises the reading to one count per gate, 1/(f_FS T) of full scale, which is
two to four decades coarser than the noise at every gate of 2^4 to 2^15 cycles
of a 10 or 50 MHz clock. The resolution of the test mode is therefore set by
counting.

.. figure:: plots/noise_gate.png

   Noise-limited resolution (1 sigma, estimate from .noise) and one count per
   gate against gate time, model at typ. Drawn by doc/plots/plot_noise.py
   (``make model-plot``).

10. Offset under mismatch
=========================

The macro has no offset trim. The amplifier's offset Vos sits at VG, so the
charge balance becomes f = (VIN - Vos) / (Rin Cref (VREF + Vos)). At zero input
the error is -Vos/VREF of full scale, and a part with a positive Vos gives 0 Hz
until VIN exceeds Vos. Against the line through 0 Hz and f(1.0 V), the
mid-scale error is -Vos/(2 VREF), and the full-scale frequency moves by
-2 Vos/VREF. The offset adds no best-fit nonlinearity. The next table applies
these to the amp_offset run of section 4 (50 fixed-seed samples at typ,
extracted vfc_amp).

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 22 22

   * - Case
     - Vos (mV)
     - Zero-scale error (% FS)
     - Mid-scale error against the two-point line (% FS)
     - Full-scale frequency change (%)
   * - mean
     - -0.03
     - +0.00
     - +0.002
     - +0.006
   * - mean less 3 sigma
     - -3.33
     - +0.33
     - +0.166
     - +0.666
   * - mean plus 3 sigma
     - +3.26
     - 0 Hz up to VIN = 3.26 mV
     - -0.163
     - -0.653

The transfer_mid row is judged at typ without mismatch. A part at the 3 sigma
ends of the offset misses the line through 0 Hz at mid-scale by up to 0.17% of
full scale, so a test of mid-scale against a two-point line must first measure
the zero point. The comparator and the one-shot were sampled in the same way
(20 samples each), and their rows in section 4 hold under mismatch.

11. Reference input
===================

At full scale the macro draws about 6.5 uA from VREF. Cref takes 2.5 pF x VREF
in every packet (2.5 uA at 1 MHz), the one-shot's divider draws a steady 2.5 uA,
and the one-shot's timer capacitor is charged from VREF in PH2. Cref charges
through S1 to the voltage at the pin, so the source resistance of VREF lowers
the packet and raises full scale. The next table gives the vref_source bench at
typ (``make vref-source``, commit 365bf0c, 2026-12-25, extracted vfc_amp), with
VIN at 1.0 V and the change measured against a 50 ohm source.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - VREF source (ohm)
     - VREF current (uA)
     - Full scale (MHz)
     - Change (ppm)
   * - 50
     - 6.511
     - 1.014722
     - 0
   * - 200
     - 6.508
     - 1.015450
     - +717
   * - 1000
     - 6.496
     - 1.018204
     - +3431
   * - 10000
     - 6.325
     - 1.042433
     - +27309

In power-down the divider is opened at its foot, and VREF draws at most
0.27 nA (standby_vref_current, fast_hot, section 15).

VREF must come from a buffered source below 250 ohm to keep the change of full
scale within 0.1%. The gain then moves by about 4 ppm per ohm of source
resistance, so calibration and use should see the same source. Whether a larger
source resistance also bends the transfer curve was not run, because the nl
bench drives VREF through 50 ohm only.

12. Test mode and tester procedure
==================================

In test mode the tester sets TSEL to 10, which ties the input to VREF, so the
macro runs at its full-scale frequency whatever VIN is. The test counter
counts FOUT over a window and shifts the count out, so the tester needs only
CLK, SDO and SFRM. FOUT clocks a toggle flip-flop whose output passes a
two-flop synchroniser, and both edges of the synchronised toggle are counted.
Each toggle level lasts a whole FOUT period (at least 367 ns at the highest
f_max of any corner or crossing), so a clock of 10 MHz or more sees every
pulse whatever T_os is. At the end of each window of 2^WSEL cycles (WSEL below
4 reads as 4) the 16-bit count, which saturates at 65535, loads a shift
register and shifts out MSB first during the next window, with SFRM high
during the MSB. SDO is low between words when the window is longer than 16
cycles.

The tester proceeds as follows.

1. Apply VDDA, VDDL and VREF (1.000 V from a source below 250 ohm, section 11).
   Strap TSEL to 10 and WSEL to a window whose pass band at the CLK of step 2
   starts at 1 or more.
2. Hold RST_N low, start CLK (10 to 50 MHz), and release RST_N. The counter
   leaves reset on the second rising CLK edge after the release.
3. Wait 50 us after power-up and after any change of TSEL or WSEL, then discard
   the next two words. VINT may start from a rail, and the first word after a
   reset or a WSEL change covers a partial window.
4. SDO and SFRM change after the rising edge of CLK. Sample them on the falling
   edge, start a word where SFRM is high, and take 16 bits MSB first.
5. Compare each word with the pass band of the next table.

A FOUT rising edge between CLK rising edges n-1 and n is counted in the word
loaded at the first window end at or after edge n+3, so every pulse lands in
exactly one word. The next table gives the expected count at the reference
tie, f_ref x 2^WSEL / f_CLK, from the testmode and fs runs of section 4, and
the pass band that follows from the full_scale row (0.75 to 1.35 MHz). A
single word can read one count above or below its mean, because a window
starts at any phase of FOUT. A band that starts at 0 (WSEL 6 or below at
50 MHz) also passes a part whose FOUT never toggles, so those windows cannot
screen a part.

.. include:: tester_counts.rst

The settling times behind the 50 us wait come from the tsel_recovery and
powerup_settle rows of section 4. A part whose VG offset is positive parks
VINT at the upper rail while the input is tied to VSS (TSEL 01), and VINT must
then ramp down to the threshold once TSEL selects VREF, which took at most
24.9 us at slow_cold. At power-up the macro stays in power-down until VDDL is
up (section 15), so the loop starts from VINT near 0 V. With VDDA ramped before
VDDL, every period was settled within 4.15 us of the end of the VDDL
ramp (powerup_settle, slow_cold), and with VDDL ramped first within 5.64 us of
the end of the VDDA ramp (typ, ``make powerup-vddl-first``, schematic, design
of commit d79ff07).

With TSEL at 00 and VIN at 0 V the reading lies between 0 and the offset's
share of full scale (section 10), and with TSEL at 01 node X sits
at ground and VIN draws less than 0.15 nA (test_ground rows of section 4).

The counter's own benches are in the next table, with their results from the
sign-off in ``.ci/run`` on a clean clone of commit 2701805 with an empty HOME
(2026-12-25).

============= ================ ======== ====================================================================================================================
Bench         Figure           Result   What it runs
============= ================ ======== ====================================================================================================================
counter_tb    failures         0        tb/vfc_counter_tb.sv in Icarus on the RTL (409 words, 566913 clock edges) and on the synthesised netlist (408 words)
counter_tb    reset_x_bits     0        tb/vfc_counter_reset_tb.sv from unknown registers, on the RTL and the netlist
counter_agree count_diff       0 counts the whole macro in test mode at typ, CLK 10 MHz, WSEL 4, seven words of 2, 2, 1, 2, 1, 2, 2 in both
counter_flow  setup_slack_ns   14.97 ns stock OpenROAD flow at CLK 50 MHz, worst of slow_1p08V_125C and fast_1p32V_m40C, 5% derate
counter_flow  hold_slack_ns    0.098 ns the same, at fast_1p32V_m40C
counter_flow  route_violations 0        detailed routing of the same run
============= ================ ======== ====================================================================================================================

In the same counter_flow run the routed counter held 274 standard cells
(5316 um2) in a core of 12365 um2 (43% utilisation) and a die of 21931 um2, and
the flow took 90 s. The flow's hold repair stops once the hold slack reaches its
margin of 0.1 ns, and the final timing of the routed block reads 2 ps below it.

13. Layout
==========

vfc_amp is drawn by layout/vfc_amp.tcl from the kit's Magic device generators
(``make layout``). The input pair is one strip of fourteen fingers in the
pattern ABBA ABBA ABBA with a dummy at each end, the mirror is XM3 XM4 XM4 XM3
between dummies, and the second stage sits beside Rz and Cc. Cref is a
common-centroid 2 x 2 array of 20.36 um cap_cmim units. Every device has a
guard ring, the p-tap rings are tied to a VSS rail, and every port is labelled
on metal in the top cell. layout/extblock.py adds the EXTBlock layer over the
rppd, which Magic writes without it.

The cell measures 121.6 x 46.3 um (5629.4 um2). The sign-off of
signoff/vfc_amp.toml in ``.ci/run`` on a clean clone of commit 2701805
(2026-12-25) found no DRC error in the kit's KLayout decks (the latch-up rule
LU.b and the wide-line spacing rules among them), matched LVS, and extracted
234.3 fF of wiring. That drc did not run the antenna rules, nor the density
rules, which it runs only on cells marked for them. Extraction costs about 4 degrees of phase
margin against the schematic and lowers the full-scale frequency by about 0.3%.

.. figure:: plots/vfc_amp_layout.png

   vfc_amp, drawn by doc/plots/plot_layout.py from build/layout/vfc_amp.gds
   (``make layout-plot``).

The other blocks, Rin and Cint are not drawn. Their benches run on schematics
with estimated wire loads.

14. Other runs
==============

14.1 Schematic against extracted
--------------------------------

The next table sets the amplifier's rows and the nonlinearity on the schematic
beside the same rows with the extracted vfc_amp. The extracted columns come
from the CI run on commit d74a63f, the schematic columns from ``signoff sim
signoff/vfc.toml amp_ac --corner C --schematic`` and ``signoff sim
signoff/vfc.toml nl --corner C --schematic`` on a clone of the same commit
(2026-12-25). vfc_amp has not changed since. The comparator, the one-shot and
the switches have, so the nonlinearity of section 4 differs slightly from
these columns.

============================== =========== ============= ========= ======== ============= ========= ========
Row                            Limit       Schematic typ slow_cold fast_hot Extracted typ slow_cold fast_hot
============================== =========== ============= ========= ======== ============= ========= ========
amp_gain                       ≥ 66 dB     86.91         88.33     85.16    86.91         88.33     85.16
amp_phase_margin               ≥ 60 deg    72.00         72.62     70.07    68.17         68.62     66.53
nonlinearity                   ≤ 0.1 % FS  0.01016       0.01031   0.009736 0.0103        0.01068   0.01005
nonlinearity_stretch           ≤ 0.02 % FS 0.01016       0.01031   0.009736 0.0103        0.01068   0.01005
f(1.0 V) in the nl bench (MHz) –           1.0181        0.8490    1.2439   1.0147        0.8466    1.2392
============================== =========== ============= ========= ======== ============= ========= ========

14.2 Crossings
--------------

Each block's shortest bench and the whole-circuit fs bench were run once at the
crossings that the ranges allow, on the schematic, with ``make crossings``
(commit 286baf2 with the power-up deck of 40 us, 2026-12-26). The passive
corners against the transistor corners run from build/crossings/vfc_cross.toml,
which bench/make_crossings.py writes from signoff/vfc.toml. The next table
gives every figure that a row judges, and every figure met its row.

========== ================ ======== ================ ======= ======= ========================================
Bench      Figure           slow hot fast cold, 3.0 V ss, bcs ff, wcs Limit
========== ================ ======== ================ ======= ======= ========================================
startup    t_settle_us      8.79     9.025            8.786   8.936   ≤ 20 us (ref_startup)
amp_ac     gain_db          85.95    87.41            84.42   86.06   ≥ 66 dB (amp_gain)
amp_ac     pm_deg           74.33    105.2            70.49   74.3    ≥ 60 deg (amp_phase_margin)
amp_offset vos_mv           -0.3402  -0.2513          -0.5103 -0.3131 ≥ -15 and ≤ 15 mV (one run, no mismatch)
comp_tb    hyst_mv          22.42    17.68            22.74   20.07   ≥ 10 and ≤ 30 mV
comp_tb    icomp_ua         25.07    24.53            34.37   25.97   ≤ 40 uA
comp_tb    tpd_ns           41.85    33.85            36.58   40.08   ≤ 50 ns
oneshot_tb tos_ns           340.2    264.8            259.8   355.4   ≥ 240 and ≤ 400 ns
oneshot_tb gap12_ns         19.43    16.34            12.72   22.34   ≥ 10 ns
oneshot_tb lag23_ns         31.78    26.05            20.18   36.4    ≥ 15 ns
oneshot_tb gap31_ns         18.95    15.86            12.29   21.78   ≥ 10 ns
oneshot_tb ios_ua           9.851    9.585            11.67   11.91   ≤ 15 uA
oneshot_tb fmax_mhz         1.986    2.548            2.607   1.905   ≥ 1.8 MHz
oneshot_tb hold_ns          144.7    112.1            111.7   148.2   ≥ 100 ns
oneshot_tb ph1_ns           93.95    70.17            79.26   89.98   ≥ 50 ns
ls_tb      ils_ua           0.02902  0.03628          0.02902 0.04098 ≤ 2 uA
switch_tb  ron_in_max_ohm   73.71    37.97            73.71   45.36   ≤ 200 ohm
switch_tb  ron_in_delta_ohm 31       13.56            31      11.77   ≤ 40 ohm
fs         f_fs_mhz         0.8328   1.268            1.244   0.8325  ≥ 0.75 and ≤ 1.35 MHz
fs         vg_max_mv        12.22    17.31            10.59   22.08   ≤ 50 mV
fs         vg_min_mv        -33.69   -29.5            -40.37  -34.31  ≥ -50 mV
fs         cb_min_mv        -135.7   -137             -135.7  -152.2  ≥ -200 mV
fs         tos_ns           340.1    264.8            259.6   355.4   ≥ 240 and ≤ 400 ns
fs         f_1v2_mhz        0.9991   1.521            1.493   0.9988  ≥ 0.9 MHz
fs         f_ratio_1v2      1.2      1.2              1.2     1.2     ≥ 1.1 (overrange_ratio)
========== ================ ======== ================ ======= ======= ========================================

===================== ===========================================================================================================
Crossing              Command
===================== ===========================================================================================================
slow hot              ``signoff sim signoff/vfc.toml BENCH --corner slow_cold --at temp=85 --samples 0 --schematic``
fast cold, 3.0 V      ``signoff sim signoff/vfc.toml BENCH --corner fast_hot --at temp=-40 --at vdd=3.0 --samples 0 --schematic``
ss, bcs (3.0 V, 85 C) ``signoff sim build/crossings/vfc_cross.toml BENCH --corner ss_bcs --schematic``
ff, wcs (3.6 V, 85 C) ``signoff sim build/crossings/vfc_cross.toml BENCH --corner ff_wcs --schematic``
===================== ===========================================================================================================

T_os ran from 259.6 ns (ss devices, bcs passives, fs) to 355.4 ns (ff devices,
wcs passives), within 252 to 380 ns, and f_max was at least 1.905 MHz (ff
devices, wcs passives), so both keep 5% of margin.

The trim benches were run at the same crossings with ``make crossings
CROSS_BENCHES="trim_chain trim"`` (schematic, commit 676f9c0, 2026-12-26),
after Rin's fixed part was lengthened so that code 64 reads 1.000 MHz at typ
(doc/notes/133). Before that change the largest step reached 0.6055% at the
fast-cold crossing. The next table gives the trim's figures, and every one
met its row.

============== ====================== ======== ================ ======= ======= ==================
Bench          Figure                 slow hot fast cold, 3.0 V ss, bcs ff, wcs Limit
============== ====================== ======== ================ ======= ======= ==================
trim_chain     step_max_pct           0.5778   0.5933           0.5812  0.5796  ≤ 0.6 %
trim_chain     reversals              0        0                0       0       0
trim_chain     ron_change_ohm         9.929    4.262            9.97    4.924   ≤ 20 ohm
trim_chain     leak_pa                0.1574   0.002134         0.1579  0.1657  ≤ 100 pA
trim_chain     r127_over_r64          1.266    1.268            1.267   1.267   –
trim           f64_mhz                0.8216   1.251            1.247   0.8216  –
trim           code                   22       123              122     22      –
trim           f_trim_mhz             0.9994   1.000            1.001   0.9994  0.995 to 1.005 MHz
trim           f_code0_mhz            1.127    1.717            1.711   1.128   ≥ 1 MHz
trim           f_code127_mhz          0.6487   0.9865           0.9843  0.6485  ≤ 1 MHz
============== ====================== ======== ================ ======= ======= ==================

At the fast-cold crossing code 127 still reaches 0.9865 MHz, 1.4% below
1.000 MHz, and the step stays 1.1% below its limit.

14.3 Restart and the transfer bow
---------------------------------

With reltol 1e-3 an early run of the analog part stopped pulsing after 4.4 us.
Every such stop was the solver's "Timestep too small" at a flip of a one-shot
comparator. Started with ``.ic`` from the two states in which runs stopped, the
loop ran on at full scale (``make stuck``, typ, commit d132532 with the
extracted vfc_amp), so the one-shot has no state that holds.

``make residual`` splits the bow of the transfer curve into its terms at three
input levels (schematic, commit d74a63f). At typ the bow's curvature is
-833 ppm/V. The packet takes 92% of it through VG when S4 opens, which rises by
0.76 mV for each volt of VIN, and the input side takes 8%. Rin's voltage
coefficient (1.4 ppm over the range) and VREF's drop across its 50 ohm source
do not reach it.

15. Power-down
==============

PD high powers the macro down. vfc_lsup shifts PD from VDDL up to VDDA as PDH
and its complement PDB. vfc_bias then stops its start-up branch and clamps its
core lines and its four output lines, so every mirror of the macro is off. The
input mux selects the ground tie whatever TSEL is, so VIN sees only junction
leakage. The one-shot's divider from VREF is opened at its foot, the
comparator's output is held low, the one-shot is forced to its idle state (PH1
high, PH2 and PH3 low) from any point of a packet, S4's gate is pulled low, and
FOUT is low.

Power-down also resets Cint. An NMOS from VINT to VG (0.5/1 um) shorts it, and
an NMOS from VG to VSS (8/0.45 um) holds VG, so both plates settle at 0 V
through Rin and the ground tie, to within 0.2 mV of each other in the 1.6 us
that the wakeup bench holds power-down, whatever VINT held before. A
long power-down therefore leaves the same state as a short one. Grounding VINT
alone would carry the step through Cint and pull VG below VSS. Both devices
turn on as PDB starts to fall, before the amplifier's bias is clamped, and they
stay on after PD falls until the switch's bias current has emptied a 0.6 pF
capacitor that power-down charged to VDDA, 0.54 us at fast_hot and 0.74 us at
slow_cold. The amplifier restarts meanwhile with its output held at VG, which
takes 0.19 to 0.53 us, so an empty Cint cannot let VG rise at release (doc/notes/140). The
loop then climbs from the reset with packets at f_max and locks within the
wake-up time below, at every input level.

vfc_lsup is ratioed, not cross-coupled. A weak HV PMOS (0.5/200 um) pulls its
internal node up, which asserts power-down, and an HV NMOS driven by NOT PD
from a thin-oxide inverter on VDDL overrides it. A missing or collapsed VDDL
therefore powers the macro down whatever VDDA does, and the macro stays in
power-down at power-up until VDDL is up. While power-down is held, PDB switches
a second pull-up branch (0.5/50 um) in beside the first, so that the held
pull-up is five times the released one. The trip therefore has hysteresis. The
NMOS is sized against the held pull-up at VDDA 3.6 V with VDDL 1.08 V and ss
devices at -40 C, where it gives about seven times its current, 4.8 uA
(doc/notes/145). While PD is low the pull-up draws 39 to 162 nA from VDDA.

The input selection is one interlock. Each of the VIN gate, the reference tie
and the ground tie has a request from TSEL and PD, and its gate closes only once
both gates of the other two are open, so TSEL and PD edges alike break before
they make (doc/notes/146).

15.1 Power-down rows
--------------------

The next table gives the power-down rows from ``.ci/run`` on a clean clone of
commit 0e0f0af with an empty HOME (2026-12-27). The standby bench holds
PD high from the supply ramp on with VIN at 1.0 V, and the test counter's
leakage is a bench of its own, with CLK stopped after reset on its own VDDL
supply. vddl_loss lets VDDL fall to 0 V over 100 ns while the macro converts
with PD low, and reads IDDA 3 us later. brownout lets VDDL sag to 0.4 V with PD
low. The wakeup bench converts at VIN = 1.0 V, raises PD with a FOUT rise, so
that it cuts a packet, holds it for 1.6 to 2.0 us, which leaves less than 0.2 mV
across Cint at every corner, and releases it. It reads the wake-up, the settled
period after it against the one before power-down, and VG from PD rising to the
end of the run. wakeup_low starts in power-down at VIN = 0.1 V and releases it
at 2 us. These are transients of the whole macro, every analog block as
transistors, and of the counter alone. The PD release at VDDA 3.6 V runs on
vfc_lsup alone, and the last three rows on the switches with the bias, the
amplifier, Rin and Cint.

===================================================== =========== ========= ========= =========
Figure                                                Limit       typ       slow_cold fast_hot
===================================================== =========== ========= ========= =========
IDDA and the macro's IDDL, PD high (uA)               ≤ 1         0.001572  0.001055  0.02005
VIN current, PD high (nA)                             ≤ 10        0.0005286 1.884e-06 0.1117
VREF current, PD high (nA)                            ≤ 10        0.05846   0.03813   0.2813
IDDA 3 us after VDDL collapses, PD low (uA)           ≤ 1         0.01002   0.007299  0.01575
IDDA with VDDL at 0.4 V, PD low (uA)                  ≤ 1         0.006587  0.0141    0.02585
PD falling to PDH, VDDA 3.6 V (ns)                    ≤ 1000      –         130.3     –
VDDL at which PDH falls, VDDA 3.6 V (V)               ≤ 1.0       –         0.8619    –
Wake-up, PD falling to every period within 0.1% (us)  ≤ 50        7.137     6.904     6.656
Period after the wake-up against before (ppm)         -100 to 100 2.951     -0.6505   -0.7498
Highest VG from PD rising (mV)                        ≤ 50        18        14.8      15.94
Lowest VG from PD rising (mV)                         ≥ -50       -38.16    -26.54    -49.51
Wake-up at VIN = 0.1 V (us)                           ≤ 50        15.03     –         –
VIN current, switches alone, PDH high mid-packet (nA) ≤ 10        0.0005301 2.997e-06 0.1117
S4 open after PDH rises mid-packet (ns)               ≤ 20        1.443     1.295     1.574
VIN current with VDDA at 0 V, VIN at 1.0 V (uA)       ≤ 10        0.0002432 0.001015  0.0007183
Test counter on its own VDDL, CLK stopped (uA)        ≤ 5         0.03755   0.002504  1.877
===================================================== =========== ========= ========= =========

15.2 VDDL brown-out
-------------------

The next table gives the VDDL levels at which the macro powers down and comes
back, from ``make vddl-steps`` (schematic, extracted vfc_amp, design of commit
a5b2728, 2026-12-26). The run converts at VIN = 1.0 V with PD low and steps
VDDL from 1.2 V down to 0.3 V and up again, in 50 mV levels of 5 us between
0.9 and 0.4 V.

================================================ ====== ========= ========
Figure                                           typ    slow_cold fast_hot
================================================ ====== ========= ========
Lowest level at which the macro converts (V)     0.65   0.75      0.55
Level at which it powers down, going down (V)    0.60   0.70      0.50
Level at which it converts again, going up (V)   0.75   0.80      0.70
IDDA while converting (uA)                       166    121       229
Highest IDDA in power-down (uA)                  0.50   0.28      1.67
================================================ ====== ========= ========

Between its trip level and 1.08 V the macro converts normally, with the same
full scale and IDDA as at 1.2 V. Below the trip it is powered down and draws
less than 2 uA from VDDA, the most just below the level at which it comes back,
where the held pull-up meets the NMOS and the inverter that reads them conducts
for a moment (doc/notes/147). The logic of the system, and the test counter,
need VDDL within 1.08 to 1.32 V in any case.

15.3 Input selection at PD and TSEL edges
-----------------------------------------

The mux_edges bench holds vfc_switch, vfc_lsup and Rin at code 64 with VG at
0 V, as the converting loop holds it, VIN at 0.5 V and VREF at 1.0 V, each
behind 50 ohm. It steps TSEL and PD through every edge and reads the charge
drawn from each pin, positive out of the pin, with the settled current before
and after taken off. The next table gives the edges at which a closed tie
opens, before the interlock (design of commit 975068d) and after it, from the
runs of doc/notes/146 (schematic, 2026-12-26), at typ, slow_cold and fast_hot.

========================= ==== ===================== ===================
Edge                      Pin  Before (pC)           After (pC)
========================= ==== ===================== ===================
TSEL 00 to 01             VIN  1.76 / 1.69 / 1.85    0.21 / 0.17 / 0.26
TSEL 00 to 10             VIN  -1.64 / -0.97 / -2.17 0.21 / 0.17 / 0.26
TSEL 00 to 10             VREF 1.77 / 1.11 / 2.30    -0.08 / -0.03 / -0.12
TSEL 10 to 00             VREF 0.53 / 0.14 / 1.04    0.16 / 0.12 / 0.20
TSEL 10 to 01             VREF 1.24 / 1.08 / 1.34    0.16 / 0.12 / 0.20
PD rising at TSEL 00      VIN  1.83 / 2.41 / 1.08    0.22 / 0.17 / 0.26
PD rising at TSEL 10      VREF 2.09 / 2.73 / 1.01    0.17 / 0.12 / 0.22
========================= ==== ===================== ===================

Before, the peak currents reached 2.2 mA. After, a pin gives up only the gate
charge of the tie that opens, at most 0.34 pC for the 44 um NMOS, with peaks
of about 0.2 mA, and the six rows of section 4 hold each opening edge to
0.35 pC at every corner. The rest of the charge at the edges where a tie
closes, up to 0.55 mA peak, is X's capacitance taking the new level.

15.4 Shifter delays
-------------------

The delays of vfc_lsup come from bench/lsup_tb.sp (schematic, design of
commit a5b2728, 2026-12-26), with the clamps' gates as its load. They are given
in the next table. The slower inverter that reads PDX (doc/notes/147) adds a
few tens of nanoseconds to each.

==================================================== ========= === ========
Delay (ns)                                           slow_cold typ fast_hot
==================================================== ========= === ========
PD rising to PDH at half of VDDA                     126       126 124
PD falling to PDH at half of VDDA                    116       76  58
VDDL falling through half its level to PDH rising    243       228 218
==================================================== ========= === ========

While PD is high, FOUT is low and the test counter counts nothing. The counter
keeps its supply and its state, so a tester that wakes the macro must discard
two words, as after any change of TSEL or WSEL (section 12).

16. Gain trim
=============

TRIM[6:0] sets Rin, and with it the full-scale frequency. Rin is a chain from
X to VG. Its fixed part, 274.0 kohm of rppd and 18.1 kohm of rhigh, sits at X,
and vfc_trim holds seven binary segments of 1.703 kohm units at VG, segment 0
next to VG. TRIMk high puts segment k into the chain, and TRIMk low bypasses
it through an HV NMOS of 20/0.45 um. Each segment also holds one gate's
on-resistance (70 ohm at typ), so Rin rises by one unit a code,

.. math::

   R_{in}(code) = R(0) + code \times unit

with R(0) = 292.6 kohm and the unit 1.703 kohm (0.582% of R(0)) at typ, 27 C.
Code 64 gives 401.6 kohm, so that it reads 1.000 MHz at typ, and is the
untrimmed part at which every row of section 4 is met. Code 127 gives
508.9 kohm, 1.739 times R(0), so a higher code gives a lower full scale. The
fixed part was 2.1% shorter at first, with code 64 at the Rin of the design
before the trim (395.7 kohm, 1.0149 MHz at typ), and the step at code 0 then
reached 0.6055% at the fast-cold crossing (doc/notes/133).
The next table gives Rin by DC at VIN = 1.0 V at typ, 27 C, and the full scale
that follows relative to code 64, from the DC table of ``signoff sim
signoff/vfc.toml trim --corner typ`` on commit 676f9c0 (schematic). The
ratios hold within 0.1% at the other corners and crossings (section 14.2).

==== ========== ==================================
Code Rin (kohm) Full scale / full scale at code 64
==== ========== ==================================
0    292.61     1.3725
16   319.87     1.2555
32   347.11     1.1570
48   374.37     1.0728
64   401.61     1.0000
80   428.86     0.9365
96   456.11     0.8805
112  483.36     0.8309
127  508.92     0.7891
==== ========== ==================================

Seven cross-coupled up-shifters drive the gates. Each has an HV NMOS pair
driven from VDDL by TRIMk and its inverse and a long HV PMOS pair on VDDA, and
draws no current once it has flipped. TRIM is static, so the system must hold
it while the macro converts. Its state does not matter in power-down.

rppd rises by 170 ppm/K and rhigh falls by 2300 ppm/K in the kit's models.
Every part of the chain, the fixed part and each segment alike, carries rhigh
at 6.2% of its resistance, so the chain's drift does not move with the code.
The chain then rises by about 15 ppm/K at typ, which cancels the rest of the
circuit's drift, about +14 ppm/K of full scale. rhigh spreads by 25% over
process against 10% for rppd, so its share is 7.0% with the wcs sections and
5.2% with the bcs sections, and the chain's slope moves to -3.6 and
+38.8 ppm/K there (doc/notes/131). A trim at one temperature cannot remove
that spread.

Segment 0 sits next to VG, so a closed gate sees only the drop of the
segments below it, at most 0.27 V at VIN = 1.0 V (gate 6 at code 63). The
gates are NMOS only. A PMOS would carry nothing at those voltages, and with
ff devices at 85 C its junctions put 136 pA into the chain (doc/notes/130).
The closed gates' channels add capacitance at VG, which costs the loop about
1.8 degrees of phase margin at code 64 against the design before the trim
(amp_phase_margin in section 4).

16.1 Trim rows
--------------

The trim benches run at every corner. trim_chain measures the chain alone by
DC at each code and at VIN = 0.05, 0.525 and 1.0 V across it. trim runs the
same DC table, a short whole-circuit run at code 64 (5.5 us from a start near the
working point, two periods from 1.5 us), picks the code whose full scale lies
nearest 1.000 MHz from that run and the chain's ratios, and runs the whole
circuit again at that code. Its range figures are the code-64 full scale
scaled by the chain's ratios to codes 0 and 127. The short deck reads within
2.2 ppm of the 20 us fs deck at every corner (the commands of ``make
trim-compare``, 2026-12-26, with the 5 us deck). The next table gives their
figures from ``.ci/run`` on a clean clone of commit 0e0f0af with an empty HOME
(2026-12-27), with vfc_amp extracted and the other blocks as schematics. The
trim picked codes 64, 21 and 121 at typ, slow_cold and fast_hot.

================================= ============== ====== ========= ========
Figure                            Limit          typ    slow_cold fast_hot
================================= ============== ====== ========= ========
Largest step, codes 0 to 127 (%)  ≤ 0.6          0.5836 0.5857    0.5821
Codes that do not step up         0              0      0         0
Closed gates' Ron change (ohm)    ≤ 20           5.090  5.205     4.944
Chain leakage at VIN = 1.0 V (pA) ≤ 100          0.0190 0.0018    0.166
Full scale at code 64 (MHz)       0.75 to 1.35   1.0000 0.8177    1.2424
Full scale at code 0 (MHz)        ≥ 1.0          1.3725 1.1223    1.7051
Full scale at code 127 (MHz)      ≤ 1.0          0.7891 0.6453    0.9804
Trimmed full scale (MHz)          0.995 to 1.005 1.0000 0.9997    1.0005
================================= ============== ====== ========= ========

The largest step is the step from code 0 to 1, one unit over R(0). The range
and the step pull the unit in opposite directions: code 127 must bring the
fastest part to 1.000 MHz, which sets the unit's share of R(64), and the step
is the unit over R(0) = R(64) - 64 units. With code 64 at 1.000 MHz at typ,
both ends keep about 1.3% at the worst crossing (section 14.2).

16.2 Drift before and after compensation
----------------------------------------

The tempco bench picks the code as the trim bench does, and then runs the
short full-scale deck at -40, 27 and 85 C at the corner's process and supply
and at that code. The drift is given by the box method, the spread of the
three over the full scale at 27 C and 125 K. The compensated figures of the
next table come from ``.ci/run`` on a clean clone of commit b117964, before
Rin's fixed part was lengthened. The run of commit 0e0f0af gave
trim_tempco 14.56, 23.71 and 23.48 ppm/K at typ, slow_cold and fast_hot. The untrimmed design, with Rin of
rppd alone, was run with the same deck on commit d2d5dd9 (``signoff sim``
with ``--at temp`` at each corner, extracted vfc_amp). The next table gives
both.

============================================ ========= ========= =========
Full scale (MHz) and drift                   typ       slow_cold fast_hot
============================================ ========= ========= =========
rppd alone, code 64 equivalent, -40 C        1.02382   0.84653   1.26319
rppd alone, 27 C                             1.01468   0.83901   1.25181
rppd alone, 85 C                             1.00446   0.83050   1.23917
rppd alone, drift (ppm/K)                    152.6     152.9     153.5
Compensated chain, picked code               67        24        125
Compensated chain, -40 C                     1.00012   1.00225   1.00130
Compensated chain, 27 C                      1.00185   1.00518   1.00148
Compensated chain, 85 C                      1.00009   1.00423   0.99858
Compensated chain, drift (ppm/K, ≤ 50)       14.1      23.3      23.2
============================================ ========= ========= =========

The remaining drift at typ is the chain's curvature (tc2 of both materials).
At the wcs and bcs sections it is the share of rhigh, which moves with the
process (section 16).

16.3 Linearity at the ends of the trim range
--------------------------------------------

The nonlinearity at codes 0 and 127 comes from the nl bench at both codes at
every corner, run by the commands of ``make nl-codes`` on the schematic with
extracted vfc_amp (2026-12-26, design and decks of commit c6b68b2). Code 127
runs with each level held for a full scale of 0.6 MHz (bench/nl_low.sp),
because its full scale falls to 0.653 MHz at slow_cold, below the 0.75 MHz for
which bench/nl.sp holds its levels. At code 0 the full scale rises to 1.74 MHz and the ramp's velocity
error at VG with it. The next table gives the figures.

========================================= ======= ========= ========= =========
Figure                                    Limit   typ       slow_cold fast_hot
========================================= ======= ========= ========= =========
Full scale at code 0 (MHz)                        1.4002    1.1450    1.7396
Nonlinearity at code 0 (% FS)             ≤ 0.1   0.01442   0.01459   0.01432
Full scale at code 127 (MHz)                      0.79841   0.65289   0.99178
Nonlinearity at code 127 (% FS)           ≤ 0.1   0.00814   0.00823   0.00807
========================================= ======= ========= ========= =========

All six also meet the stretch row's 0.02%. transfer_mid at both codes runs in
CI at typ (section 4).

16.4 Tester procedure
---------------------

The trim code is picked from a counted full-scale word in test mode, where
TSEL = 10 ties the input to VREF (1.000 V). Because Rin is linear in the code,
one count at code 64 is enough.

1. Apply the supplies and VREF as in section 12, set TRIM to 64, strap TSEL to
   10 and WSEL to 15, and run CLK at 10 MHz. A window is then 3.2768 ms, and
   one count is 0.03% of full scale.
2. Wait 50 us, discard two words, and average the next four words into N64.
   The full scale at code 64 is f64 = N64 x f_CLK / 2^WSEL.
3. Compute the code as

   .. math::

      code = 64 + 235.8 \times (f_{64} / 1\,\mathrm{MHz} - 1)

   rounded to the nearest integer. 235.8 is R(64)/unit at typ by DC
   (commit 676f9c0).
4. Set TRIM to that code, wait 50 us, discard two words, and count again. The
   average must lie within 0.5% of 1.000 MHz x 2^WSEL / f_CLK (3277 counts at
   10 MHz). If it lies more than half a step (about 0.22%) from that count,
   move the code by one towards it and count again.
5. Store the code where the system will drive TRIM from.

A part whose code would fall outside 0 to 127 is outside the trim range, which
covers a full scale at code 64 from 0.729 to 1.267 MHz.

17. Absolute maximum ratings
============================

The next table gives the limits beyond which the macro may draw input current
or be damaged. The VIN and VREF figures come from bench/vin_unpowered.sp
(schematic, commit 9932501, 2026-12-26), which sweeps each pin with VDDA at 0 V
and at each corner's supply, and finds where the pin's current reaches 10 uA.
The others are design values. The kit's models hold no breakdown, so no
simulation can back a supply or gate limit, and those are set at the top of
the operating ranges of section 3 with the usual 0.3 V of junction margin.

========= ==================== ====== =========== ==============================================================
Pin       Condition            Min    Max         Source
========= ==================== ====== =========== ==============================================================
VDDA                           -0.3   3.6         design value, the top of the operating range
VDDL                           -0.3   1.32        design value, the top of the operating range
VIN       VDDA at 0 V          -0.3   3.6         vin_unpowered: 10 uA at -0.39 V (fast_hot); at most 1.09 nA from 0 to 3.6 V
VIN       VDDA on              -0.3   VDDA - 0.3  vin_unpowered: 10 uA at VDDA - 0.16 V (slow_cold)
VREF      VDDA at 0 V          -0.3   3.6         vin_unpowered, the switches alone: 10 uA at -0.39 V; at most 1.11 nA up to 3.6 V
VREF      VDDA on              -0.3   VDDA - 0.3  vin_unpowered, the switches alone: 10 uA at VDDA - 0.16 V (slow_cold)
TSEL[1:0]                      -0.3   VDDA + 0.3  design value, HV gates only
PD                             -0.3   VDDL + 0.3  design value, thin-oxide gates only
========= ==================== ====== =========== ==============================================================

With VDDA at 0 V the PMOS of the VIN gate and of the reference tie sit in wells
that follow the higher of their pin and VDDA, so a sensor that is powered
before the macro draws below 0.5 nA from its pin at 1.0 V
(vin_current_unpowered row, section 4), and at most 46 nA while VDDA ramps past
it (doc/notes/110). With VDDA on, a pin within about a threshold of VDDA turns
neither well switch on, and the VIN gate's PMOS then leaks into the ground tie,
which sets the VDDA - 0.3 V limit. The converted range ends at 1.2 V, far below
it. The VREF figures cover the switches only. The comparator's input is a gate,
and the one-shot's divider was not swept with VDDA at 0 V.

18. Not yet done
================

Every row of the specification is built and runs in CI. The following is not
done or not run.

- Only vfc_amp is drawn. The other blocks, vfc_lsup and vfc_trim among them,
  Rin's fixed part, Cint and the macro's top level are schematics with
  estimated wire loads, and signoff labels every row of signoff/vfc.toml
  "schematic" although vfc_amp is extracted in those runs.
- The test counter is routed on its own (section 12) and is not placed in the
  macro.
- The noise is an estimate from .noise, as section 9 says.
- The input-side share of the transfer bow (8% at typ) is not split between
  the VIN gate and the mean of VG over a period, and the model does not carry it.
- The whole-circuit agreement of the counter was run at typ only. Edges at
  every phase of the window were run on the counter alone.
- Whether a VREF source above 50 ohm bends the transfer curve was not run.
- The macro has no offset trim. The gain trim's segments were run without
  mismatch, at the corners and, outside CI, at the crossings.
- The chain's drift still spreads with the resistor corners (section 16), so
  a part trimmed at one temperature keeps up to 23 ppm/K (trim_tempco).
- At the start of every whole-circuit run the supply ramp lifts the trim
  gates' charge onto VG before the amplifier is biased, which gives an early
  first packet. The benches read their periods after it.
- About 60% of the one-shot's timing capacitor is PMOS gate oxide against
  VDDA, so a step on VDDA during a packet moves the end of the dump. No bench
  covers a supply step, and the whole-circuit fixture ramps its supplies over
  200 ns because a 50 ns ramp stopped the solver (doc/notes/103).
- Power-down resets Cint, so a longer power-down than the wakeup bench's
  1.6 to 2.0 us leaves the same state, but none was run.
- The PD shifter's long pull-up channels are modelled quasi-statically. With
  the kit's non-quasi-static option (rfmode=1) the shifter alone asserted
  power-down 1.5 to 1.7 us after a 50 ns ramp of every supply, against 0.12
  to 0.14 us, and the design before the hysteresis behaved alike
  (doc/notes/145). No bench runs that option.
- Thin margins: the counter's hold slack at the fast corner (about 0.1 ns,
  which is the flow's hold margin).
- CI takes far more than the 30 minutes on 8 cores that it aims at. The
  clean-clone ``.ci/run`` of commit 0e0f0af (2026-12-27) took 3381 s, and its
  spec group about 18,100 CPU s of ngspice against a budget of about 10,000.
  Shorter records, a looser reltol and a larger maximum step were tried
  (doc/notes/150, 152 and 154 to 156). Most of the time goes into the packets
  at full scale, where the truncation error sets the step, and into the test
  counter's 2732 transistors in the supply bench.
- In the same run switch_tb reached its operating point at typ only by
  ngspice's transient fallback, which signoff notes, and read
  vin_gate_ron_change as 15.94 ohm (section 4). The deck now sets the shunt of
  doc/notes/153, finds the point, and reads 14.10 ohm at typ and the same
  figures as before at the other corners. The clean-clone ``.ci/run`` of
  commit a786970 (2026-12-27, exit 0) read 14.10, 18.87 and 11.77 ohm and
  noted no transient operating point in any bench.
- Thin margins: at fast_hot the lowest VG after a wake-up clears its row by
  about 0.5 mV, in a packet of the climb at f_max, and at slow_cold the reset
  lets go 1.4 times later than the amplifier needs (doc/notes/140).
