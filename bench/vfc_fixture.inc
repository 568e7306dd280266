* ============================================================================
* vfc_fixture.inc   supplies, reference and the macro
* ============================================================================
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2
* trim code, 64 unless a bench sets it (-D or --at code=N)
.param code=64

* ---- supplies and reference ------------------------------------------------
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDL vddl 0 pwl(0 0 200n {vddl})
VREFS vref_src 0 pwl(0 0 200n 1.0)
RREF vref_src vref 50

* ---- power-down held off ---------------------------------------------------
VPDS pd_src 0 0
RPD  pd_src pd 50

* ---- trim code: each bit follows VDDL or stays at 0 V ----------------------
.param tb6={floor(code/64)}
.param tb5={floor(code/32) - 2*floor(code/64)}
.param tb4={floor(code/16) - 2*floor(code/32)}
.param tb3={floor(code/8) - 2*floor(code/16)}
.param tb2={floor(code/4) - 2*floor(code/8)}
.param tb1={floor(code/2) - 2*floor(code/4)}
.param tb0={code - 2*floor(code/2)}
VTR6 trim6 0 pwl(0 0 200n {vddl*tb6})
VTR5 trim5 0 pwl(0 0 200n {vddl*tb5})
VTR4 trim4 0 pwl(0 0 200n {vddl*tb4})
VTR3 trim3 0 pwl(0 0 200n {vddl*tb3})
VTR2 trim2 0 pwl(0 0 200n {vddl*tb2})
VTR1 trim1 0 pwl(0 0 200n {vddl*tb1})
VTR0 trim0 0 pwl(0 0 200n {vddl*tb0})

* ---- macro -----------------------------------------------------------------
XDUT vdda 0 vddl vin vref tsel0 tsel1 pd fout trim6 trim5 trim4 trim3 trim2 trim1 trim0 vfc

* The loop has no DC operating point while the one-shot retriggers, so the
* transients start from .ic values with uic. The supply ramp lets the bias
* start without a step at time zero, which the solver cannot take at tight
* tolerances. It takes 200 ns, because a 50 ns ramp coupled through the oxide
* part of the one-shot's CT and stopped the nl run at slow_cold
* (doc/notes/103). trtol=1 and a maximum step of 2 ns keep the comparator
* flips from stopping the run (doc/notes/30). The decks that ran through at
* every corner with 5 ns and kept their figures use 5 ns (doc/notes/154 to
* 156).
.option method=gear reltol=1e-4 trtol=1
