* mux_edges.sp  VIN and VREF current at TSEL and PD edges of the input mux
.include ../design/vfc_switch.spice
.include ../design/vfc_lsup.spice
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supplies, reference and input
* ============================================================================
* VIN sits halfway to VREF, so that an overlap of the VIN gate with the
* reference tie or with the ground tie each drives current through it.
VDDA  vdda 0 pwl(0 0 50n {vdd})
VDDL  vddl 0 pwl(0 0 50n {vddl})
VREFS vref_src 0 pwl(0 0 50n 1.0)
RREF  vref_src vref 50
VINS  vin_src 0 pwl(0 0 50n 0.5)
RVIN  vin_src vin 50

* ============================================================================
* Edges, one a microsecond
* ============================================================================
* TSEL (TSEL1 TSEL0) runs 00, 01, 10, 00, 10, 01, 00 with PD pulses at 00
* (4 to 5.5 us) and at 10 (7.5 to 9 us). Power-down takes up to 0.45 us to
* reach PDB, hence the longer pulses.
VTS0 tsel0_src 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0 10u 0 10.005u {vdd} 11u {vdd} 11.005u 0)
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 pwl(0 0 2u 0 2.005u {vdd} 3u {vdd} 3.005u 0 6.5u 0 6.505u {vdd} 10u {vdd} 10.005u 0)
RTS1 tsel1_src tsel1 50
VPDS pd_src 0 pwl(0 0 4u 0 4.002u {vddl} 5.5u {vddl} 5.502u 0 7.5u 0 7.502u {vddl} 9u {vddl} 9.002u 0)
RPD  pd_src pd 50

* ============================================================================
* Shifter, switches and Rin to a held virtual ground
* ============================================================================
* The packet switches stay open, and VG is held at 0 V as the converting
* loop holds it, so VIN and VREF carry only Rin's current and the mux's.
* The PDB and PDH loads stand in for the other blocks' clamps, as in lsup_tb.
XUP  vdda vddl 0 pd pdh pdb vfc_lsup
XLB1 vdda pdb vdda vdda sg13_hv_pmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLB2 vdda pdb vdda vdda sg13_hv_pmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLB3 0 pdb 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLH1 0 pdh 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
CWB  pdb 0 100f
CWH  pdh 0 100f

VP1  ph1 0 0
VP2  ph2 0 0
VP3  ph3 0 0
IIB  ib 0 5u
* VINT is tied to the held VG, so the Cint reset between them carries nothing
XSW  vdda 0 vin vref x vg vg ct cb ph1 ph2 ph3 tsel0 tsel1 ib pdh pdb vfc_switch
CCT  ct 0 2.5p
XRIN vdda tvl 0 x vg tvl 0 0 0 0 0 0 vfc_rin $ Rin at code 64, as at the top level
VTRL tvl 0 {vddl} $ TRIM6 high, the other bits low
VVG  vg 0 0

.option method=gear reltol=1e-4

.control
save i(vins) i(vrefs) v(tsel0) v(tsel1) v(pdb)
tran 0.1n 12u 0 1n

* muxedges.py finds the edges and the charge at each
set wr_singlescale
set wr_vecnames
wrdata mux_edges.dat v(tsel0) v(tsel1) v(pdb) i(vins) i(vrefs)
.endc
.end
