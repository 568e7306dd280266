* ============================================================================
* wakeup_fixture.inc   macro and supplies for the power-down benches
* ============================================================================
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ---- supplies and reference ------------------------------------------------
VDDA  vdda 0 pwl(0 0 200n {vdd})
VDDL  vddl 0 pwl(0 0 200n {vddl})
VREFS vref_src 0 pwl(0 0 200n 1.0)
RREF  vref_src vref 50
VTS0  tsel0_src 0 0
RTS0  tsel0_src tsel0 50
VTS1  tsel1_src 0 0
RTS1  tsel1_src tsel1 50

* ---- macro at trim code 64 and FOUT load -----------------------------------
XDUT   vdda 0 vddl vin vref tsel0 tsel1 pd fout vddl 0 0 0 0 0 0 vfc
XLOAD  fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* same start and solver settings as the whole-circuit fixture (doc/notes/30)
.ic v(xdut.vint)=1.06 v(xdut.vg)=0
.option method=gear reltol=1e-4 trtol=1
