* brownout.sp  VDDL sags to 0.4 V while the macro converts with PD low
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supplies, reference and input
* ============================================================================
* VDDL falls to 0.4 V over 1 us from 1.5 us. PD stays at 0 V, as the output
* of a host on the same sagging supply.
VDDA  vdda 0 pwl(0 0 50n {vdd})
VDDL  vddl 0 pwl(0 0 50n {vddl} 1.5u {vddl} 2.5u 0.4)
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
save i(vdda) v(vdda) v(vddl) v(fout) v(xdut.pdh) v(xdut.ph1)
tran 0.5n 5u 0 2n uic

* converting before the sag, for the log
meas tran t_fout when v(fout)=0.5 rise=1 td=0.2u

* IDDA over the last microsecond, 1.5 us after VDDL reached 0.4 V
meas tran idda avg i(vdda) from=4u to=5u
meas tran pdh_end find v(xdut.pdh) at=5u
meas tran ph1_end find v(xdut.ph1) at=5u
let idda_brownout_ua = -idda*1e6
print idda_brownout_ua
.endc
.end
