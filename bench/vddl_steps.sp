* vddl_steps.sp  VDDL stepped down and up again while the macro converts
.include ../design/vfc.spice
.param vdd=3.3

* ============================================================================
* Supplies, reference and input
* ============================================================================
* VDDL holds each level for 5 us: 1.2 V down to 0.3 V and up again, in
* 50 mV steps from 0.9 V down to 0.4 V and back, where the shifter trips at
* every corner. The levels are the same at every corner.
VDDA  vdda 0 pwl(0 0 50n {vdd})
VDDL  vddl 0 pwl(0 0 50n 1.2 5u 1.2 5.01u 1.1 10u 1.1 10.01u 1.0
+ 15u 1.0 15.01u 0.9 20u 0.9 20.01u 0.85 25u 0.85 25.01u 0.8 30u 0.8
+ 30.01u 0.75 35u 0.75 35.01u 0.7 40u 0.7 40.01u 0.65 45u 0.65 45.01u 0.6
+ 50u 0.6 50.01u 0.55 55u 0.55 55.01u 0.5 60u 0.5 60.01u 0.45 65u 0.45
+ 65.01u 0.4 70u 0.4 70.01u 0.3 75u 0.3 75.01u 0.4 80u 0.4 80.01u 0.45
+ 85u 0.45 85.01u 0.5 90u 0.5 90.01u 0.55 95u 0.55 95.01u 0.6 100u 0.6
+ 100.01u 0.65 105u 0.65 105.01u 0.7 110u 0.7 110.01u 0.75 115u 0.75
+ 115.01u 0.8 120u 0.8 120.01u 0.85 125u 0.85 125.01u 0.9 130u 0.9
+ 130.01u 1.0 135u 1.0 135.01u 1.1 140u 1.1 140.01u 1.2)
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
* TRIM6 follows VDDL, as from the host's own logic, for code 64.
XDUT  vdda 0 vddl vin vref tsel0 tsel1 pd fout vddl 0 0 0 0 0 0 vfc
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* same start and solver settings as the whole-circuit fixture (doc/notes/30)
.ic v(xdut.vint)=1.06 v(xdut.vg)=0
.option method=gear reltol=1e-4 trtol=1

.control
save v(vdda) v(vddl) i(vdda) v(xdut.pdh) v(fout)
tran 0.5n 145u 0 2n uic

* vddlsteps.py reads each level's last 3 us
set wr_singlescale
set wr_vecnames
wrdata vddl_steps.dat v(vdda) v(vddl) i(vdda) v(xdut.pdh) v(fout)
.endc
.end
