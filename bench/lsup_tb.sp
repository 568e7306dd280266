* lsup_tb  power-down shifter: pull-up current and switching delays
.include ../design/vfc_lsup.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supplies and PD
* ============================================================================
* VDDL is up at 1 us. PD is high from 10 to 20 us, and VDDL falls to 0 V over
* 100 ns from 30 us with PD low.
VDDA vdda 0 pwl(0 0 50n {vdd})
VDDL vddl 0 pwl(0 0 1u 0 1.05u {vddl} 30u {vddl} 30.1u 0)
VPDS pd_src 0 pwl(0 0 10u 0 10.002u {vddl} 20u {vddl} 20.002u 0)
RPD  pd_src pd 50

* ============================================================================
* Shifter and the clamps' gates
* ============================================================================
* The loads stand for the power-down clamps of the other blocks: about 14 um
* of PMOS gate and 5 um of NMOS gate on PDB, 5 um of NMOS gate on PDH.
XUP  vdda vddl 0 pd pdh pdb vfc_lsup
XLB1 vdda pdb vdda vdda sg13_hv_pmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLB2 vdda pdb vdda vdda sg13_hv_pmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLB3 0 pdb 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLH1 0 pdh 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
CWB  pdb 0 100f
CWH  pdh 0 100f

.option method=gear reltol=1e-4

.control
save v(vdda) v(vddl) v(pd) v(pdh) v(pdb) i(vdda)
tran 2n 40u 0 10n

meas tran vdda_run find v(vdda) at=5u
meas tran vddl_run find v(vddl) at=5u
let half = vdda_run/2
let half_l = vddl_run/2

* VDDA current while released: the pull-up against XMNO
meas tran ipull avg i(vdda) from=8u to=10u
let pullup_na = -ipull*1e9

* held in power-down until VDDL is up
meas tran pdh_early find v(pdh) at=0.9u

* PD edges to PDH at half of VDDA
meas tran t_pdr when v(pd)=$&half_l rise=1
meas tran t_pdhr when v(pdh)=$&half rise=1 td=2u
meas tran t_pdf when v(pd)=$&half_l fall=1
meas tran t_pdhf when v(pdh)=$&half fall=1 td=$&t_pdf
let assert_ns = (t_pdhr - t_pdr)*1e9
let release_ns = (t_pdhf - t_pdf)*1e9

* VDDL lost: from VDDL at half its level to PDH at half of VDDA
meas tran t_lf when v(vddl)=$&half_l fall=1
meas tran t_lh when v(pdh)=$&half rise=1 td=30u
let loss_ns = (t_lh - t_lf)*1e9

* VDDA current in power-down and after the loss
meas tran ipd avg i(vdda) from=18u to=20u
meas tran iloss avg i(vdda) from=38u to=40u
let pd_na = -ipd*1e9
let loss_na = -iloss*1e9
print pullup_na pdh_early assert_ns release_ns loss_ns pd_na loss_na
.endc
.end
