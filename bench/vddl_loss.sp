* vddl_loss.sp  VDDL collapses while the macro converts with PD low
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supplies, reference and input
* ============================================================================
* VDDL falls to 0 V over 100 ns from 3.5 us. PD stays at 0 V, as the output
* of a host whose own supply went with VDDL.
VDDA  vdda 0 pwl(0 0 50n {vdd})
VDDL  vddl 0 pwl(0 0 50n {vddl} 3.5u {vddl} 3.6u 0)
VREFS vref_src 0 pwl(0 0 50n 1.0)
RREF  vref_src vref 50
VINS  vin_src 0 1.0
RVIN  vin_src vin 50
VTS0  tsel0_src 0 0
RTS0  tsel0_src tsel0 50
VTS1  tsel1_src 0 0
RTS1  tsel1_src tsel1 50
VPDS  pd_src 0 0
RPD   pd_src pd 50

* ============================================================================
* Macro and FOUT load
* ============================================================================
XDUT  vdda 0 vddl vin vref tsel0 tsel1 pd fout vddl 0 0 0 0 0 0 vfc
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* same start and solver settings as the whole-circuit fixture (doc/notes/30)
.ic v(xdut.vint)=1.06 v(xdut.vg)=0
.option method=gear reltol=1e-4 trtol=1

.control
save i(vdda) v(vdda) v(vddl) v(fout) v(xdut.pdh) v(xdut.pdb) v(xdut.vint) v(xdut.ph1)
tran 0.5n 7.6u 0 2n uic

* converting before the collapse. The trim gates' charge, which the supply
* ramp lifts onto VG, gives an early first packet, so the period is read
* from 1 us, which takes until 2.8 us at slow_cold.
meas tran ta when v(fout)=0.5 rise=1 td=1u
meas tran tb when v(fout)=0.5 rise=2 td=1u
let f_before_mhz = 1/(tb - ta)/1e6

* power-down from VDDL at half its level to PDH at half of VDDA
meas tran vdda_run find v(vdda) at=1u
meas tran vddl_run find v(vddl) at=1u
let half = vdda_run/2
let half_l = vddl_run/2
meas tran t_l when v(vddl)=$&half_l fall=1
meas tran t_h when v(xdut.pdh)=$&half rise=1 td=3.5u
let pd_delay_ns = (t_h - t_l)*1e9

* IDDA over the last microsecond, 3 us after the collapse
meas tran idda avg i(vdda) from=6.6u to=7.6u
meas tran ph1_end find v(xdut.ph1) at=7.6u
let idda_loss_ua = -idda*1e6
print f_before_mhz pd_delay_ns idda_loss_ua
.endc
.end
