* ============================================================================
* vfc_fixture.inc   supplies, reference and the macro
* ============================================================================
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ---- supplies and reference ------------------------------------------------
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDL vddl 0 pwl(0 0 200n {vddl})
VREFS vref_src 0 pwl(0 0 200n 1.0)
RREF vref_src vref 50

* ---- power-down held off ---------------------------------------------------
VPDS pd_src 0 0
RPD  pd_src pd 50

* ---- macro -----------------------------------------------------------------
XDUT vdda 0 vddl vin vref tsel0 tsel1 pd fout vfc

* The loop has no DC operating point while the one-shot retriggers, so the
* transients start from .ic values with uic. The supply ramp lets the bias
* start without a step at time zero, which the solver cannot take at tight
* tolerances. It takes 200 ns, because a 50 ns ramp coupled through the oxide
* part of the one-shot's CT and stopped the nl run at slow_cold
* (doc/notes/103). trtol=1 and a 2 ns maximum step keep the comparator flips
* from stopping the run (doc/notes/30).
.option method=gear reltol=1e-4 trtol=1
