* ============================================================================
* vfc.spice   charge-balance VFC macro, top level
* ============================================================================
.include vfc_bias.spice
.include vfc_amp.spice
.include vfc_comp.spice
.include vfc_oneshot.spice
.include vfc_switch.spice
.include vfc_ls.spice
.include vfc_lsup.spice

.subckt vfc VDDA VSS VDDL VIN VREF TSEL0 TSEL1 PD FOUT

* ---- power-down and bias ----------------------------------------------------
XLSUP VDDA VDDL VSS PD PDH PDB vfc_lsup
XBIAS VDDA VSS IB_AMP IB_COMP IB_OS IB_SW PDH PDB vfc_bias

* ---- input and integrator --------------------------------------------------
XSW VDDA VSS VIN VREF X VG CT CB PH1 PH2 PH3 TSEL0 TSEL1 IB_SW PDH PDB vfc_switch
XRIN X VG VSS rppd w=1u l=1540u b=0 $ Rin 400 kohm, 1540 squares at 260 ohm
XAMP VDDA VSS VSS VG VINT IB_AMP CT CB vfc_amp
XCI1 VG VINT cap_cmim w=57.7u l=57.7u $ Cint unit 1 of 4, 5 pF under the MIM.g area
XCI2 VG VINT cap_cmim w=57.7u l=57.7u $ Cint unit 2 of 4
XCI3 VG VINT cap_cmim w=57.7u l=57.7u $ Cint unit 3 of 4
XCI4 VG VINT cap_cmim w=57.7u l=57.7u $ Cint unit 4 of 4

* ---- comparator and packet timing ------------------------------------------
XCMP VDDA VSS VREF VINT IB_COMP CMP PDH PDB vfc_comp
XOS VDDA VSS CMP VREF IB_OS PH1 PH2 PH3 FOUT_HV PDH PDB vfc_oneshot
XLS VDDA VDDL VSS FOUT_HV FOUT vfc_ls

* ---- wire loads ------------------------------------------------------------
CWVG VG VSS 20f $ virtual-ground node, Rin end and Cint plates
CWVI VINT VSS 20f $ integrator output to comparator
CWPH1 PH1 VSS 15f $ phase line to S1 and S2
CWPH2 PH2 VSS 15f $ phase line to S4 and the sink enable
CWPH3 PH3 VSS 15f $ phase line to S3
.ends vfc
