* powerup.sp  supplies ramped up from 0 V, no initial conditions
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supply order
* ============================================================================
* VDDA ramps over 0 to 10 us and VDDL over 10 to 20 us. vddl_first=1 swaps
* them (make powerup-vddl-first). Both orders end their second ramp at 20 us.
.param vddl_first=0
.param t_vdda={10u*vddl_first}
.param t_vddl={10u*(1-vddl_first)}
.param t_ramp=10u

* ============================================================================
* Supplies and reference
* ============================================================================
VDDA vdda 0 pulse(0 {vdd}  {t_vdda} {t_ramp} 1u 1 2)
VDDL vddl 0 pulse(0 {vddl} {t_vddl} {t_ramp} 1u 1 2)

* VREF rises with VDDA, as a bench reference on the tester's analog supply
* does. The reference tie's well follows the higher of VREF and VDDA, so VREF
* ahead of VDDA would not feed the macro either.
VREFS vref_src 0 pulse(0 1.0 {t_vdda} {t_ramp} 1u 1 2)
RREF  vref_src vref 50

* VIN is present from the start. The VIN gate's well follows VIN while VDDA
* is below it, so no junction conducts from VIN into VDDA.
VINS vin_src 0 1.0
RVIN vin_src vin 50
VTS0 tsel0_src 0 0
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 0
RTS1 tsel1_src tsel1 50
VPDS pd_src 0 0
RPD  pd_src pd 50

* ============================================================================
* Macro and FOUT load
* ============================================================================
XDUT  vdda 0 vddl vin vref tsel0 tsel1 pd fout vddl 0 0 0 0 0 0 vfc
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* same solver settings as the whole-circuit fixture (doc/notes/30)
.option method=gear reltol=1e-4 trtol=1

.control
* The macro stays in power-down until VDDL is up, so VINT starts the loop
* from near 0 V. The settle measurement needs six settled periods after the
* edge it reports. At slow_cold the loop settles 5.9 us after the second
* ramp and its six periods end near 33.3 us, so the record runs to 36 us. A
* later settling fails the measurement, and the row with it.
save v(fout) v(xdut.vint) v(xdut.cmp) v(xdut.xbias.nb) v(xdut.pdh)
* The maximum step is 5 ns in place of the 2 ns of doc/notes/30. It ran
* through at every corner with the figures of 2 ns (doc/notes/155).
tran 0.5n 36u 0 5n

* start-up figures for the log
meas tran vint_10us find v(xdut.vint) at=10u
meas tran vint_20us find v(xdut.vint) at=20u
meas tran bias_nb_20us find v(xdut.xbias.nb) at=20u
meas tran pdh_10us find v(xdut.pdh) at=10u
meas tran pdh_20us find v(xdut.pdh) at=20u

* vfcmeasure.py settle reads the pulse train from the end of the second ramp
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(fout) v(xdut.vint) v(xdut.cmp)
.endc
.end
