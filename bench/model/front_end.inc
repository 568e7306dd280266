* ============================================================================
* front_end.inc   integrator front end with its neighbours
* ============================================================================
* Bias, switches, amplifier, Rin and Cint as at the top level, with the
* comparator on VINT. The phases come in as ports, so that a bench can hold
* them for PH1 or drive them from the one-shot.
.include vfc_top.spice
.include trim_code.inc
.subckt front_end vdda vref vin vg vint x ct cb ph1 ph2 ph3 ib_os

* ---- bias ------------------------------------------------------------------
XB    vdda 0 ib_amp ib_comp ib_os ib_sw 0 vdda vfc_bias

* ---- switches, VIN selected ------------------------------------------------
XSW   vdda 0 vin vref x vg vint ct cb ph1 ph2 ph3 0 0 ib_sw 0 vdda vfc_switch

* ---- integrator ------------------------------------------------------------
XA    vdda 0 0 vg vint ib_amp ct cb vfc_amp
XRIN  vdda vddl 0 x vg t6 t5 t4 t3 t2 t1 t0 vfc_rin $ Rin at the trim code
VTRL  vddl 0 {vddl}
XTW   vddl t6 t5 t4 t3 t2 t1 t0 trim_word
XCI1  vg vint cap_cmim w=57.7u l=57.7u
XCI2  vg vint cap_cmim w=57.7u l=57.7u
XCI3  vg vint cap_cmim w=57.7u l=57.7u
XCI4  vg vint cap_cmim w=57.7u l=57.7u
CWVG  vg 0 20f
CWVI  vint 0 20f

* ---- comparator on VINT, loaded by the one-shot's input inverter -----------
XCMP  vdda 0 vref vint ib_comp cmp 0 vdda vfc_comp
XTRN  trigb cmp 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTRP  trigb cmp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends front_end
