* lsup_release.sp  power-down released at VDDA 3.6 V, by PD and by VDDL
.include ../design/vfc_lsup.spice
.param vddl=1.2

* ============================================================================
* Supplies and PD
* ============================================================================
* VDDA is 3.6 V whatever the corner's vdd, because the pull-up is strongest
* there against an override from the corner's VDDL. Power-down is asserted
* from the start, so the stronger pull-up holds it, and PD falls at 3 us.
* A second shifter sees PD low while its VDDL ramps over 20 us from 5 us.
VDDA  vdda  0 pwl(0 0 50n 3.6)
VDDL  vddl  0 pwl(0 0 50n {vddl})
VDDLR vddlr 0 pwl(0 0 5u 0 25u {vddl})
VPDS  pd_src 0 pwl(0 0 50n {vddl} 3u {vddl} 3.002u 0)
RPD   pd_src pd 50

* ============================================================================
* Shifters and the clamps' gates
* ============================================================================
* The same stand-in loads as lsup_tb on each.
XUP  vdda vddl  0 pd pdh pdb vfc_lsup
XLB1 vdda pdb vdda vdda sg13_hv_pmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLB2 vdda pdb vdda vdda sg13_hv_pmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLB3 0 pdb 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLH1 0 pdh 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
CWB  pdb 0 100f
CWH  pdh 0 100f

XUR  vdda vddlr 0 0 pdhr pdbr vfc_lsup
XLR1 vdda pdbr vdda vdda sg13_hv_pmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLR2 vdda pdbr vdda vdda sg13_hv_pmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLR3 0 pdbr 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLR4 0 pdhr 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
CWBR pdbr 0 100f
CWHR pdhr 0 100f

.option method=gear reltol=1e-4

.control
save v(vddl) v(vddlr) v(pd) v(pdh) v(pdhr)
tran 2n 27u 0 10n

* held in power-down before PD falls
meas tran pdh_held find v(pdh) at=2.9u

* PD falling to PDH at half of VDDA
let half_l = vddl[length(vddl) - 1]/2
meas tran t_pdf when v(pd)=$&half_l fall=1
meas tran t_pdhf when v(pdh)=1.8 fall=1 td=$&t_pdf
let release_ns = (t_pdhf - t_pdf)*1e9

* VDDL at which the ramped shifter releases
meas tran t_ramp when v(pdhr)=1.8 fall=1 td=5u
meas tran vddl_release find v(vddlr) at=t_ramp
let vddl_release_v = vddl_release
print release_ns vddl_release_v
.endc
.end
