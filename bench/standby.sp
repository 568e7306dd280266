* standby.sp  supply, input and reference current with PD high
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supplies, reference and input
* ============================================================================
* Every source ramps from 0 V over 200 ns, and PD rises with VDDL, so the macro
* is in power-down from the start. A 50 ns ramp, or 200 ns without trtol=1,
* stopped the run at slow_cold with the timestep too small during the ramp
* (doc/notes/153), as in vfc_fixture.inc (doc/notes/30, 103). The FOUT load has a VDDL source of its own,
* and the test counter's leakage is taken apart, in counter_standby.
VDDA  vdda  0 pwl(0 0 200n {vdd})
VDDL  vddl  0 pwl(0 0 200n {vddl})
VDDLF vddlf 0 pwl(0 0 200n {vddl})
VREFS vref_src 0 pwl(0 0 200n 1.0)
RREF  vref_src vref 50
VINS  vin_src 0 pwl(0 0 200n 1.0)
RVIN  vin_src vin 50
VTS0  tsel0_src 0 0
RTS0  tsel0_src tsel0 50
VTS1  tsel1_src 0 0
RTS1  tsel1_src tsel1 50
VPDS  pd_src 0 pwl(0 0 200n {vddl})
RPD   pd_src pd 50

* ============================================================================
* Macro and FOUT load
* ============================================================================
XDUT  vdda 0 vddl vin vref tsel0 tsel1 pd fout vddl 0 0 0 0 0 0 vfc
XLOAD fout_q fout_qn fout fout_qn vddlf vddlf 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

.option method=gear reltol=1e-4 trtol=1

.control
* Nothing switches once the supplies are up, so the step may grow to 20 ns.
* The currents are averaged over the last microsecond.
save i(vdda) i(vddl) i(vins) i(vrefs) v(xdut.pdh) v(fout) v(xdut.ph1)
+ v(xdut.ph2) v(xdut.ph3) v(xdut.cmp)
tran 1n 4u 0 20n

meas tran idda avg i(vdda) from=3u to=4u
meas tran iddl avg i(vddl) from=3u to=4u
meas tran iin  avg i(vins) from=3u to=4u
meas tran iref avg i(vrefs) from=3u to=4u

* idle state for the log
meas tran pdh_end  find v(xdut.pdh) at=4u
meas tran ph1_end  find v(xdut.ph1) at=4u
meas tran ph2_end  find v(xdut.ph2) at=4u
meas tran ph3_end  find v(xdut.ph3) at=4u
meas tran cmp_end  find v(xdut.cmp) at=4u
meas tran fout_end find v(fout) at=4u

let idda_ua = -idda*1e6
let iddl_ua = -iddl*1e6
let standby_ua = idda_ua + iddl_ua
let vin_pd_na = abs(iin)*1e9
let vref_pd_na = abs(iref)*1e9
print idda_ua iddl_ua standby_ua vin_pd_na vref_pd_na
.endc
.end
