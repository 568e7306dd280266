* ============================================================================
* vfc_lsup.spice   power-down level shifter, VDDL up to VDDA
* ============================================================================
.subckt vfc_lsup VDDA VDDL VSS PD PDH PDB

* NOT PD on VDDL
XMPI PDN  PD   VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNI PDN  PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic

* ratioed up-shift
* A missing VDDL leaves PDN low, and the weak pull-up then asserts power-down.
XMPW PDH  VSS  VDDA VDDA sg13_hv_pmos w=0.5u l=40u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, first cut
XMNO PDH  PDN  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides the pull-up from a 1.08 V gate

* complement on VDDA
XMPB PDB  PDH  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNB PDB  PDH  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic

* wiring
CWH PDH VSS 10f
CWB PDB VSS 20f
.ends vfc_lsup
