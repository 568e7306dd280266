=============
Design review
=============

The plan of the macro was reviewed twice by working concrete cases through it
at the worst corner. R1 to R9 come from the first review and were fixed in the
plan before the circuit was drawn. R10 and R11 come from a second reading of
the plan and the specification, with nothing simulated; both held, and each
now has its own bench run. R12 to R16 come from a review of the first circuit,
its netlists, benches, packet waveforms and residual plot. R17 and R18 were
found by the mismatch runs and by a planted fault that followed that review,
and R19 by the reference-source run made for the datasheet. R20 to R24 come
from the review of the plan for the power-down input, the gain trim and the
drawn macro. R22 and R23 concern power-down, and R20, R21 and R24 the gain
trim. All five are built.
R25 to R30 come from a review of the signed-off macro's netlists, benches and
sign-off, with a few short decks run beside them. R31 to R37 come from a
third review, of power-down as built and of the plan for drawing. R31 to R33
concern power-down and the input selection, R34 to R36 the benches and CI,
and R37 the trim range. R39 comes from a reading of the datasheet; R38
belongs to the drawing of the leaves and is not built. The table gives each
failing case, its severity, the fix and the row or run that covers it. Rows
are those of ``signoff/vfc.toml`` and its included limits.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - With a 10 MHz amplifier, 200 kohm and 10 pF, VG sits at 8 mV when S4
       opens at full scale, so the packet grows with VIN and the best-fit
       error reaches 0.095% of full scale.
     - Rin 400 kohm, Cref 2.5 pF, Cint 20 pF and a GBW of at least 20 MHz,
       so that wu x Rin x Cint stays at 1000 or more.
     - nonlinearity and transfer_mid rows; fs prints ``vg_open_mv``;
       amp_ac prints ``gbw_mhz``
   * - R2
     - serious
     - A 5 pF packet dumped through a fast switch slews the amplifier and
       pulls VG to -0.5 V, and the extra charge changes with VIN.
     - 2.5 pF packet, S4 before S3, the top plate discharged by a ramped
       30 uA sink before S3 closes.
     - packet_vg_high and packet_vg_low rows (50 mV) on fs at every corner
   * - R3
     - serious
     - With S3 and S4 closing together the bottom plate starts at -0.5 V,
       S2 conducts and the junctions forward-bias.
     - S4 first, R4 at most R3/5, slope-limited dump, S4 gate driven
       through slope devices with fixed gates.
     - packet_bottom_plate row (-200 mV) on fs at every corner
   * - R4
     - serious
     - A current-into-capacitor timer spreads T_os 2.7:1, so packets are cut
       short at fast_hot or f_max falls below the over-range need.
     - T_os from an rppd and cap_cmim RC against a fraction of VREF, 300 ns
       (240 to 400 ns); f_max above 1.8 MHz.
     - os_pulse, os_fmax, packet_tos and overrange rows
   * - R5
     - serious
     - At a 5 MHz clock a 150 ns FOUT pulse between two synchroniser samples
       is lost.
     - FOUT clocks a toggle flip-flop ahead of the synchroniser, both edges
       are counted, and CLK is 10 to 50 MHz.
     - counter_tb cases shortest_pulse (CLK 10 MHz, FOUT 2.6 MHz, T_os
       240 ns) and pulse_between_samples (59 ns pulses, each wholly between
       two clock samples), on the RTL and the synthesised netlist;
       counter_bench and counter_agreement rows
   * - R6
     - serious
     - A unity-gain offset bench parks VINT at 0 V, where the output stage is
       in triode, so offset and gain read wrong.
     - Both inputs at 0 V and VINT held at its working level by a bench
       source in the DC servo.
     - amp_ac and amp_offset print ``vint``
   * - R7
     - serious
     - transfer_mid moves by 0.05% of full scale for each millivolt at VG, so
       2 mV of systematic offset fails it.
     - Systematic offset plus VINT/A0 within 1 mV, gain at least 72 dB, the
       second stage ratioed to the mirror.
     - transfer_mid row; amp_offset prints the mean offset
   * - R8
     - minor
     - One 10 pF cap_cmim exceeds the MIM.g area limit.
     - Cint of four 5 pF units as repeated instances.
     - the schematic uses four units; drc once vfc_amp is drawn
   * - R9
     - minor
     - At zero input VINT parks near a rail, so the first words after a TSEL
       change read short.
     - The tester waits and then discards two words (datasheet, section 12).
     - recovery bench, tsel_recovery row
   * - R10
     - serious
     - With a positive VG offset and TSEL = 01, VINT drifts to near VDDA.
       After TSEL = 10 it needs about 16 us (25 us at 3.6 V with slow
       passives) to reach the threshold, so the third word still reads short.
     - The tester waits 50 us after power-up or any TSEL change and then
       discards two words.
     - recovery bench from VINT at the upper rail, TSEL 01 to 10, row
       tsel_recovery: every period within 0.1% of the settled period by
       50 us, at 3.6 V at every corner
   * - R11
     - serious
     - ref_test compared TSEL = 10 with VIN at 1.0 V while VIN stayed at
       1.0 V, so a dead test mux passed, and TSEL = 01 was never simulated.
     - VIN is held at 0 V during the TSEL = 10 run, and a TSEL = 01 run with
       VIN at 1.0 V checks node X and the current drawn from VIN.
     - testmode bench: ref_test, test_ground_x and test_ground_vin_current
       rows at every corner

   * - R12
     - serious
     - With reltol 1e-3 the analog part stopped pulsing after 4.4 us. A
       converter whose loop can stop gives no output at all.
     - None in the circuit. Every stop was the solver's "Timestep too small"
       at a flip of a one-shot timing comparator, a 0.5 ns maximum step ran
       through, and the stopped states, set up by ``.ic``, run on. The
       one-shot has no state that holds. The benches keep reltol 1e-4 and a
       2 ns maximum step (doc/notes/38).
     - ``make stuck`` (bench/stuck.sp and bench/stuck_dump.sp at typ)
   * - R13
     - serious
     - Every whole-circuit deck started from VINT = 1.06 V with ``uic``, so
       the macro had never been powered up from 0 V.
     - The powerup bench ramps VDDA and then VDDL from 0 V over 10 us each,
       with VREF rising with VDDA, VIN at 1.0 V and no initial condition.
     - powerup_settle row (50 us) at every corner;
       ``make powerup-vddl-first`` for the other supply order at typ
   * - R14
     - minor
     - bench/amp_ac.sp and bench/amp_offset.sp carried the same 40-line
       fixture, so a change to one could miss the other.
     - One include, bench/amp_fixture.inc. Both benches gave the same
       figures at typ before and after.
     - amp_gain, amp_phase_margin and amp_offset rows
   * - R15
     - serious
     - os_current was 14.79 of 15 uA at fast_hot and 16.72 uA with fast
       devices and slow passives; vin_gate_ron_change was 39.69 of 40 ohm at
       slow_cold and 66.56 ohm slow and hot.
     - The one-shot's second timer comparator runs only while it is needed,
       its delays charge from bias mirrors, and the VIN gate NMOS is 44 um
       wide (doc/notes/50 to 53). Each row keeps at least 10% margin at the
       corners and the crossings.
     - os_current, vin_gate_ron_change and the new rows
       vin_gate_ron_change_hot, os_gap_12_cold and os_gap_31_cold; the
       whole circuit's gaps on the macro's bias in rows packet_gap_12 and
       packet_gap_31; ``make crossings``
   * - R16
     - minor
     - The best-fit residual had the same bow at every corner to within
       0.001% of full scale, so its cause was not the amplifier or the
       switches as such.
     - None needed. The bow is the ramp's velocity error at VG when S4
       opens (92% at typ) and a term on the input side (8%). Rin's voltage
       coefficient and VREF's source drop do not reach it (doc/notes/62).
     - ``make residual``; nonlinearity row
   * - R17
     - serious
     - Under mismatch the comparator's hysteresis ran from 6 to 47 mV over
       20 samples (sigma 11.7 mV), because its cross-coupled loads were
       1 um2 devices.
     - Loads of 2.5 um by 2.5 um, a ratio of 1.14 (doc/notes/60).
     - comp_hysteresis_mismatch row (20 samples, mean and 3 sigma) and the
       one-shot's mismatch rows
   * - R18
     - minor
     - With the start-up kick wired to the wrong node the reference never
       started, but the startup bench still printed a settling time that met
       its row at slow_cold.
     - The bench prints the settling time only where the final current lies
       between 2.5 and 10 uA (doc/notes/61).
     - ref_startup row; planted fault bias_kick_on_nb
   * - R19
     - minor
     - Cref charges through S1 to the voltage at the VREF pin, and the macro
       draws about 6.5 uA from VREF, so full scale rises with VREF's source
       resistance, by 717 ppm at 200 ohm and 2.7% at 10 kohm against 50 ohm.
     - None in the circuit. The datasheet asks for a buffered VREF source
       below 250 ohm, the same in calibration and use (doc/notes/90).
     - ``make vref-source`` (bench/vref_source.sp at typ)
   * - R20
     - serious
     - Six binary segments cannot cover 0.82 to 1.27 MHz with a 0.8% step.
       The range needs R(63)/R(0) of 1.55, so the step at code 0 is at least
       0.87%, and rounding at slow_cold can leave 0.51% against the 0.5% of
       the trimmed row.
     - Seven bits, TRIM[6:0], default 64. The unit is 0.594% of R(0), and
       each segment holds one gate's on-resistance, so Rin rises by one unit
       a code (doc/notes/130).
     - trim_step, trim_monotonic and trim_full_scale at every corner; the
       planted fault trim_segment_short
   * - R21
     - serious
     - With rhigh only in the fixed part, its share of Rin moves with the
       code: 9.4% at the code that slow_cold picks and 4.6% at fast_hot,
       which gives a box tempco of 70 and 51 ppm/K.
     - Every part of the chain, each segment included, carries rhigh at
       6.2% of its resistance. The tempco bench runs at the code that the
       trim picks.
     - trim_tempco at every corner; ``make chain-check``
   * - R22
     - serious
     - VDDL collapses while the macro converts. A cross-coupled PD shifter
       keeps its last state, because nothing pulls either node down, so the
       macro keeps drawing about 177 uA instead of powering down. An NMOS
       sized at VDDA 3.0 V is also short at 3.6 V, where the HV PMOS gives
       39% more current.
     - vfc_lsup is single-ended and ratioed. A weak long HV PMOS pulls PDH
       up (power-down), and an HV NMOS driven by NOT PD from a thin-oxide
       inverter on VDDL overrides it, sized at VDDA 3.6 V against VDDL
       1.08 V with ss devices at -40 C.
     - vddl_loss_current row (bench vddl_loss, VDDL collapsed while
       converting) at every corner
   * - R23
     - serious
     - The counter stays powered in power-down. Its 184 cells leak 34 nA at
       typ but 1.77 uA at ff, 85 C and 1.32 V, so a 1 uA row on IDDA plus
       IDDL fails at fast_hot. The one-shot's divider also keeps drawing
       2.5 uA from VREF.
     - The standby row holds IDDA plus the macro's own IDDL, and the
       counter's leakage has its own row. The divider is opened at its foot
       in power-down, and VREF's current has a row.
     - standby bench at every corner
   * - R24
     - margin
     - The nl deck takes about half an hour of CPU a run and sets CI's
       critical path. Two more codes at three corners would add about an
       hour.
     - nl at codes 0 and 127 is a make target with recorded results. CI runs
       the transfer bench at both codes and the gates' Ron change by DC.
     - transfer_mid_code0, transfer_mid_code127 and trim_gate_ron_change;
       ``make nl-codes``
   * - R25
     - serious
     - comp_tb, comp_mc, oneshot_tb and oneshot_mc fed IB from an ideal
       5 uA, but vfc_bias gives 3.74 uA at slow_cold and 7.07 uA at
       fast_hot. On the real bias the comparator drew 43.31 uA at fast_hot
       against 40 uA, and T_os at fast_hot (251.1 ns), f_max at slow_cold
       (1.880 MHz) and the one-shot's current at fast_hot (13.79 uA) kept
       less than 10% margin.
     - The four benches take IB from vfc_bias. The comparator's tail is
       three units (doc/notes/100). The one-shot's CT is 40% cap_cmim and
       60% PMOS gate oxide, RT is 108 plus 145 um, and its timing
       comparators run at 1.75 uA (doc/notes/101).
     - comp_* and os_* rows and their mismatch rows at every corner
   * - R26
     - minor
     - fs counted the rise and the fall of PH2 from 4 us each on its own,
       so with PH2 high at 4 us it paired the edges of two packets and read
       T_os less one period (-682.8 ns on the typ waveform counted from
       5.6 us).
     - The fall is counted from its own rise (doc/notes/102).
     - packet_tos row at every corner
   * - R27
     - minor
     - The overrange row held only f(1.2 V) at 0.9 MHz or more, which a
       part that saturates at 1.0 MHz, below its own full scale of
       1.24 MHz at fast_hot, would pass.
     - fs prints f(1.2 V)/f(1.0 V), and the new row overrange_ratio holds
       it at 1.1 or more. The overrange row stays.
     - overrange and overrange_ratio rows at every corner
   * - R28
     - serious
     - With VIN held at 1.0 V through 50 ohm before VDDA rises (VDDA, VDDL
       and VREF at 0 V), the p+ of the VIN gate's PMOS forward-biased its
       n-well on VDDA, and its channel, gated from unpowered logic at 0 V,
       passed VIN on to X. VIN drew 1.30 mA at typ, 0.85 mA at slow_cold
       and 1.92 mA at fast_hot.
     - The PMOS of the VIN gate and of the reference tie sit in wells of
       their own, switched to the higher of their pin and VDDA by
       cross-gated PMOS pairs, and their gate inverters run from the same
       wells (doc/notes/110).
     - vin_current_unpowered row at every corner; the VIN gate rows and
       ref_test unchanged
   * - R29
     - minor
     - The start-up pull-up XMSP of vfc_bias draws 1.15 uA at typ and
       1.81 uA with ff devices at -40 C and 3.6 V for as long as the
       reference runs, not the 0.1 uA of its comment, and nothing turned it
       off. The comment of XMN7 and XMN8 in vfc_comp gave them half of side
       A's current, where they carry half of the diode's.
     - Both comments give the right figures, and the datasheet counts the
       start-up leg in the current of vfc_bias. XMSP's gate is PDH, and SU
       and both core lines are clamped in power-down.
     - standby_current row; ref_startup and the planted fault
       bias_kick_on_nb unchanged
   * - R30
     - serious
     - At the crossings T_os came to 243.6 ns (fast devices, -40 C, 3.0 V)
       against 240 ns, and f_max to 1.837 MHz (ff with wcs passives)
       against 1.8 MHz. The rppd and cap_cmim corners each move the timer's
       RC by 10% in the same direction, 1.5:1 in all.
     - CT is partly PMOS gate oxide, which moves by 4% with the process
       corner and against the MIM at the main corners, and RT is split
       again (doc/notes/101). Both keep 5% margin at every corner and
       crossing.
     - ``make crossings``; os_pulse, os_fmax and packet_tos rows
   * - R31
     - serious
     - Nothing holds VINT in power-down. It fell about 0.1 V in 20 us at
       every corner, so a long power-down leaves it near 0 V, and the
       restart took 7.1 us at typ against the 1.15 us that the wake-up row
       reported after 2 us. Only leakage set that state.
     - Power-down resets Cint through an NMOS from VINT to VG and clamps VG
       to VSS, so both plates start from 0 V (doc/notes/140). Both stay on
       for a delay after release, from a 0.6 pF capacitor that the bias
       empties, until the amplifier has restarted, because an empty Cint
       otherwise let VG rise to 0.7 V at release.
     - wakeup_settle, wakeup_long_period, wakeup_long_vg_high and
       wakeup_long_vg_low at every corner; wakeup_low_settle at typ
   * - R32
     - serious
     - The PD shifter trips at VDDL 0.5 to 0.8 V over the corners with no
       hysteresis, and draws 1 to 3 uA at the trip.
     - A second pull-up branch (0.5/50 um) beside the 0.5/200 um device is
       switched in by PDB while power-down is held, so the held pull-up is
       five times the released one. The series split of the plan left a
       node between two long channels that the gate charge drove far below
       VSS (doc/notes/145). The inverter that reads PDX is 0.5/2 um, which
       cut a 14 uA crowbar current just below the release (doc/notes/147).
     - brownout_current at every corner; pd_release_high_vdda and
       pd_release_vddl at slow_cold with VDDA at 3.6 V; ``make vddl-steps``
   * - R33
     - serious
     - The input selection makes before it breaks. For a few ns after PD
       rises the ground tie and the VIN gate or the reference tie are on
       together, and a TSEL change from 10 to 00 puts VREF onto VIN through
       about 200 ohm. Up to 2.7 pC was drawn from a pin at an edge.
     - One interlock on the gate lines: each tie closes only once both
       gates of the other two are open (doc/notes/146).
     - the six mux rows at every corner (bench mux_edges); the planted
       fault mux_ground_ignores_vin
   * - R34
     - minor
     - comp_tb, oneshot_tb and vin_unpowered reached their operating point
       only by ngspice's transient fallback, and comp_tb took 536 s at
       slow_cold.
     - comp_tb loads each comparator with the one-shot's input inverter,
       oneshot_tb ramps every supply from 0 V, and vin_unpowered ties every
       node to ground through 100 Gohm (doc/notes/151). Once the interlock
       was in, amp_offset and the model's DC and noise decks tie every node
       to ground through 10 Tohm, and standby ramps its supplies over 200 ns
       with trtol=1 (doc/notes/153).
     - the three benches' logs in the clean-clone run
   * - R35
     - minor
     - Comments that the circuit outgrew: powerup.sp on forward-biased
       wells, wakeup.sp counting PH2's fall apart from its rise, and R22's
       cover naming the standby bench.
     - Corrected. The wakeup bench counts PH2's fall from its own rise, as
       fs does since R26.
     - none
   * - R36
     - serious
     - A clean-clone CI took 43.6 min on 8 cores, and 53 min once the trim
       was in, with about 20,700 CPU seconds in the spec group.
     - Records end a few periods after what their figures use, nl steps its
       input on FOUT itself, and comp_tb runs without whole one-shots
       (doc/notes/152). reltol 3e-4 stopped two runs and was not taken
       (doc/notes/150). The decks that kept their figures at every corner
       with a 5 ns maximum step use it (doc/notes/154 to 156). CI is still
       above its budget.
     - ``make short-compare``; the CI time in signoff/pending
   * - R37
     - serious
     - Code 64 is not the geometric centre of a linear chain. With
       R(127)/R(0) = 1.55 a fast part of 1.27 MHz at code 64 still reads
       about 1.05 MHz at code 127. With the trim as first built, the step
       at code 0 reached 0.6055% at the fast-cold crossing.
     - R(127)/R(0) is 1.739 with a unit of 1.703 kohm, and Rin's fixed
       part is 2.1% longer, so that code 64 reads 1.000 MHz at typ and
       both ends of the range keep about 1.3% (doc/notes/133).
     - trim_range_fast, trim_range_slow and trim_step at every corner;
       ``make crossings`` with the trim benches
   * - R39
     - minor
     - At 50 MHz, bands of WSEL 6 or below start at 0 and pass a dead FOUT;
       the supply-current figure named no conditions.
     - Step 1 needs a band from 1; section 4 names the conditions.
     - text only

Runs
====

The figures of R1 to R19 below come from ``.ci/run`` on a clean clone of commit
2701805 on 2026-12-25, which ran ``signoff run`` on signoff/vfc.toml and
signoff/vfc_amp.toml. Those of R22 to R30 come from ``.ci/run`` on a clean
clone of commit 286baf2 with an empty HOME (2026-12-26, 2107 s on 8 cores)
unless they name another run. Those of R20, R21, R24 and R37 come from
``.ci/run`` on a clean clone of commit b117964 with an empty HOME (2026-12-26,
3204 s on 8 cores), unless they name another run. vfc_amp was its extracted layout, the other
blocks their SPICE netlists. Each gives the typical corner first, then the
worst of typ, slow_cold and fast_hot where the row runs at all three.

R1
  ``vg_open_mv`` -1.98 mV at typ, -3.00 mV at fast_hot; amplifier GBW
  28.92 MHz at typ, 24.37 MHz at slow_cold. nonlinearity 0.0103% of full
  scale at typ, 0.0107% at slow_cold; transfer_mid +0.0354% at typ. The
  error model puts VG at S4 opening at -2.00 mV at typ and -3.02 mV at
  fast_hot, and its full scale agrees with the transistors within 0.03% at
  every corner (model_agreement).
R2
  packet_vg_high 17.81 mV at typ, 18.60 mV at fast_hot; packet_vg_low
  -33.78 mV at typ, -44.33 mV at fast_hot.
R3
  packet_bottom_plate -111.4 mV at typ, -121.9 mV at fast_hot.
R4
  os_pulse 300.9 ns at typ, from 259.0 (fast_hot) to 345.8 ns (slow_cold);
  packet_tos 300.2 ns at typ; os_fmax 2.208 MHz at typ, 1.944 MHz at
  slow_cold; overrange 1.217 MHz at typ, 1.016 MHz at slow_cold.
R5
  counter_bench 0 failures over 409 words on the RTL and 408 on the netlist,
  both R5 cases among them; counter_agreement 0 counts over seven words of the
  whole circuit at typ, every FOUT pulse at 1.0145 MHz counted once. The
  5 MHz clock of the failing case lies outside the CLK range and was not run.
R6
  amp_ac prints ``vint`` = 1.06 V at every corner, and amp_offset in each of
  its 50 samples; amp_gain 86.91 dB at typ, 85.16 dB at fast_hot;
  amp_phase_margin 68.17 deg at typ, 66.53 deg at fast_hot; amp_offset mean
  and 3 sigma from -3.54 to +2.96 mV over 50 samples at typ.
R7
  transfer_mid +0.0354% of full scale at typ; amp_gain as under R6.
R8
  four 5 pF units in design/vfc.spice, not drawn. Cref, drawn in vfc_amp as
  four 20.36 um cap_cmim units, passed drc in signoff/vfc_amp.toml.
R9, R10
  tsel_recovery at 3.6 V: VINT parked at 3.60 V, and every period within 0.1%
  of the settled period from the first packet on, 22.38 us after the change at
  typ, 24.90 us at slow_cold.
R11
  ref_test -0.0214% of full scale at typ, -0.0238% at fast_hot, with VIN at
  0 V; test_ground_x below 0.001 mV and test_ground_vin_current below 0.15 nA
  at every corner, with VIN at 1.0 V.
R12
  ``make stuck`` at typ (design of commit d132532, extracted vfc_amp): the
  loop ran on from both stopped states, first FOUT pulse after 557 and
  685 ns, then 1.0147 MHz.
R13
  powerup_settle 0.53 us at typ, 0.20 us at slow_cold, 0.34 us at fast_hot;
  with VDDL first, 5.57 us at typ (``make powerup-vddl-first``, design of
  commit d132532).
R14
  amp_ac and amp_offset gave the same figures at typ before and after the
  include (gain 86.912 dB, phase margin 70.993 deg, offset 3 sigma
  -4.08 mV, on the schematic of commit 3518b6c).
R15
  os_current 10.78 uA at typ, 11.40 uA at fast_hot; vin_gate_ron_change
  14.10 ohm at typ, 18.87 ohm at slow_cold, and vin_gate_ron_change_hot
  31.00 ohm; os_gap_12_cold and os_gap_31_cold 18.95 and 18.06 ns;
  packet_gap_12 and packet_gap_31 14.62 and 13.77 ns at fast_hot. At the
  crossings (``make crossings``, schematic, commit 34efef9) os_current was at
  most 12.45 uA and the VIN gate's change at most 31.0 ohm.
R16
  ``make residual`` on the schematic of commit d74a63f: curvature -833 ppm/V
  at typ, 92% from VG at S4 opening, 8% from the input side.
R17
  comp_hysteresis_mismatch mean and 3 sigma from 14.79 to 26.48 mV over 20
  samples at typ; comp_hysteresis 20.00 mV at typ, from 19.08 to 20.08 mV.
R18
  ref_startup 8.92 us at typ, 9.05 us at slow_cold; the planted fault
  bias_kick_on_nb was caught.
R19
  ``make vref-source`` at typ (commit 365bf0c, extracted vfc_amp): VREF
  current 6.51 uA, full scale +717 ppm at 200 ohm, +3431 ppm at 1 kohm and
  +27309 ppm at 10 kohm.
R20
  trim_step 0.5956% at typ, 0.5978% at slow_cold and 0.5940% at fast_hot;
  trim_monotonic 0 at every corner; trim_full_scale 1.0019 MHz at typ (code
  67), 1.0022 MHz at slow_cold (code 24) and 0.9986 MHz at fast_hot (code
  125). The planted fault trim_segment_short (segment 5 drawn at 16 units)
  was caught by trim_monotonic.
R21
  trim_tempco 14.1 ppm/K at typ, 23.3 ppm/K at slow_cold and 23.2 ppm/K at
  fast_hot, against 152.6, 152.9 and 153.5 ppm/K for the design before the
  trim with Rin of rppd alone (the tempco bench's deck on commit d2d5dd9,
  datasheet section 16.2). ``make chain-check`` (schematic) gave the chain a
  slope of +15.2, -3.6 and +38.8 ppm/K at typ, slow_cold and fast_hot.
R22
  vddl_loss_current 0.02283 uA at typ, 0.01625 uA at slow_cold and 0.03284 uA
  at fast_hot. In bench/lsup_tb.sp the pull-up draws 39 to 162 nA while PD is
  low, PDH rises 177 to 183 ns after VDDL falls through half its level, and
  the override NMOS gives about 33 times the pull-up's current at 3.6 V, 1.08
  V, ss and -40 C (schematic, design of commit d628553, doc/notes/120).
R23
  standby_current 0.01184 uA at typ, 0.006884 uA at slow_cold and 0.02686 uA
  at fast_hot; counter_leakage 0.03755 uA at typ and 1.877 uA at fast_hot;
  standby_vref_current at most 0.2701 nA (fast_hot) and standby_vin_current at
  most 0.1117 nA (fast_hot). The planted fault bias_pd_clamp_on_nb was caught
  by standby_current.
R24
  transfer_mid_code0 +0.0438% and transfer_mid_code127 +0.0308% of full
  scale at typ; trim_gate_ron_change 5.19 ohm at typ and 5.31 ohm at
  slow_cold. The commands of ``make nl-codes`` (schematic, extracted
  vfc_amp, design and decks of commit c6b68b2) gave a nonlinearity of
  0.0144%, 0.0146% and 0.0143% of full scale at code 0 and 0.0081%, 0.0082%
  and 0.0081% at code 127 (typ, slow_cold, fast_hot).
R25
  comp_current 25.44 uA at typ and 34.83 uA at fast_hot; comp_delay 40.9 ns at
  slow_cold; os_pulse from 271.8 to 334.4 ns; os_fmax 1.999 MHz at slow_cold;
  os_current 13.29 uA at fast_hot; comp_hysteresis_mismatch 15.49 to 23.37 mV
  and os_pulse_mismatch 284.1 to 320 ns (mean and 3 sigma of 20 samples at
  typ), every bench on the real bias.
R26
  packet_tos 302.9 ns at typ, 334.4 ns at slow_cold and 271.8 ns at fast_hot,
  the fall counted from its own rise.
R27
  overrange_ratio 1.1997 at typ, 1.1997 at slow_cold and 1.1997 at fast_hot;
  overrange 1.016 MHz at slow_cold.
R28
  vin_current_unpowered 2.27e-05 uA at typ, 5.51e-05 uA at slow_cold and
  0.000474 uA at fast_hot, against 1298, 850 and 1918 uA for the switches of
  commit c849834 (hand-run deck). vin_gate_ron_change 14.1 ohm at typ,
  vin_gate_ron_change_hot 31 ohm, and ref_test -0.02113% of full scale at typ.
R29
  ref_startup 8.922 us at typ and 9.049 us at slow_cold, as before; the
  start-up leg draws nothing in power-down (standby_current under R23), and
  the planted fault bias_kick_on_nb was caught.
R30
  ``make crossings`` (schematic, commit 286baf2 with the power-up deck of 40
  us) gave T_os from 259.6 ns (ss devices, bcs passives) to 355.4 ns (ff
  devices, wcs passives) and f_max of 1.905 MHz or more. In the sign-off
  os_pulse ran from 271.8 to 334.4 ns and os_fmax was at least 1.999 MHz.
R31
  From the spec group of ``.ci/run`` on a clean clone of commit bcd1b91
  (2026-12-26): wakeup_settle 7.137, 6.904 and 6.656 us at typ, slow_cold and
  fast_hot after a power-down of 1.6 to 2.0 us that leaves less than 0.2 mV
  across Cint; wakeup_long_period +2.95, -0.65 and -0.75 ppm;
  wakeup_long_vg_high 18.0, 14.8 and 15.9 mV; wakeup_long_vg_low -38.2,
  -26.5 and -49.5 mV; wakeup_low_settle 15.03 us at typ. Without the hold
  after release VG reached 604 to 706 mV, and a hold-off of the first packet
  did not lower it (doc/notes/140, attempts A1 to C4).
R32
  Same run: brownout_current 0.0066, 0.0141 and 0.0258 uA; pd_release_high_vdda
  130.3 ns and pd_release_vddl 0.862 V at slow_cold with VDDA at 3.6 V.
  ``make vddl-steps`` (schematic, design of commit a5b2728) powered the macro
  down at VDDL 0.60, 0.70 and 0.50 V going down and back up at 0.75, 0.80
  and 0.70 V, with at most 1.67 uA from VDDA in power-down.
R33
  Same run: the six mux rows from 0.12 to 0.26 pC at every corner. Before the
  interlock (design of commit 975068d) the same edges drew up to 2.73 pC with
  peaks up to 2.2 mA (doc/notes/146). In the clean-clone run of commit 0e0f0af
  (2026-12-27) the planted fault mux_ground_ignores_vin, whose ground tie does
  not wait for the VIN gate, drew 0.427 and 0.792 pC at PD rising at typ and
  fast_hot (0.172 pC at slow_cold), and mux_in_open_pd caught it.
R34
  In the run of bcd1b91 comp_tb took 4 to 11 CPU s a corner, against 315 to
  537 s. Its logs, oneshot_tb's and vin_unpowered's show no transient
  operating point. The merged interlock then made the operating points of
  amp_offset (38 of 50 samples) and of the model's DC deck fail, and standby
  stopped at slow_cold. With the shunts and the ramp of doc/notes/153 the
  run of commit 0e0f0af met amp_offset in 50 of 50 samples (-3.99 to 3.16
  mV), model_agreement and every standby row at every corner. switch_tb
  still reached its operating point at typ by the transient fallback in that
  run and read vin_gate_ron_change 1.84 ohm high. It sets the same shunt
  since, and ``signoff sim`` found the point at every corner (doc/notes/153).
R35
  Read: bench/powerup.sp, bench/wakeup.sp and the R22 line above.
R36
  The spec group of bcd1b91 took 2429 s on 8 cores and about 17,200 CPU s of
  ngspice (sampled from /proc during the run), against 2615 s and about
  20,600 s on commit 5671804, with more rows now. nl took 3183 CPU s in all
  (1159 at slow_cold), powerup 1974, wakeup 1325, model 1143, tempco 1140,
  testmode 1128, supply 872, transfer 859, fs 847 and recovery 839.
  ``make short-compare`` ran the long forms of nl at typ and of fs at typ and
  slow_cold, and the short forms at every corner, on the design of commit
  975068d, and every figure stayed within its tolerance (doc/notes/152).
  The short forms were also compared with the long forms' figures in the
  clean-clone CI of commit 5671804, all 117 within tolerance. A 5 ns maximum
  step kept every figure at every corner in nl, powerup, recovery,
  wakeup_low, fs, transfer, testmode, counter_agree, supply and trim_fs, and
  cut their time points by 4 to 31% and their CPU time by 0 to 21%
  (doc/notes/154 to 156, ``signoff sim`` on commit fc968a2); wakeup keeps 2
  ns. The clean-clone run of commit 0e0f0af (2026-12-27) took 3381 s, its
  spec group 2638 s and about 18,100 CPU s, with three layout scripts running
  beside it on the same machine, which raises each run's CPU time (powerup at
  slow_cold took 1237 CPU s there for the 51,747 time points that took 1050 s
  in a quieter run). CI stays above 30 minutes (signoff/pending).
R37
  ``make crossings CROSS_BENCHES="trim_chain trim"`` on commit 676f9c0
  (schematic): largest step 0.5778 to 0.5933%, code 127 at most 0.9865 MHz
  and code 0 at least 1.127 MHz at the four crossings. The run of bcd1b91:
  trim_step 0.5836, 0.5857 and 0.5821%; trim_range_slow 1.3725, 1.1223 and
  1.7051 MHz; trim_range_fast 0.7891, 0.6453 and 0.9803 MHz; full_scale at
  code 64 1.0000, 0.8177 and 1.2424 MHz.
