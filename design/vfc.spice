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
.include vfc_trim.spice

* ---- Rin: fixed part and trim network, X to VG ------------------------------
* rppd with an rhigh share of 6.2% of the resistance, the share of every trim
* segment: rppd rises by 170 ppm/K and rhigh falls by 2300 ppm/K, and the
* chain's +15 ppm/K cancels the rest of the circuit's full-scale drift
* (doc/notes/130). R(0) is 292.6 kohm, the unit 1.703 kohm, R(64) 401.6 kohm at
* typ, 27 C, so that code 64 reads 1.000 MHz at typ and both ends of the range
* keep the same margin at the crossings (doc/notes/133). The fixed part sits at
* X, the segments at VG, where they see at most 43% of VIN.
.subckt vfc_rin VDDA VDDL VSS X VG TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XRP X RM VSS rppd  w=1u l=1066.29u b=0 $ fixed part, 274.0 kohm
XRH RM A VSS rhigh w=1u l=12.145u b=0 $ fixed part, rhigh share, 18.1 kohm
XTRIM VDDA VDDL VSS A VG TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vfc_trim
.ends vfc_rin

.subckt vfc VDDA VSS VDDL VIN VREF TSEL0 TSEL1 PD FOUT TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ---- power-down and bias ----------------------------------------------------
XLSUP VDDA VDDL VSS PD PDH PDB vfc_lsup
XBIAS VDDA VSS IB_AMP IB_COMP IB_OS IB_SW PDH PDB vfc_bias

* ---- input and integrator --------------------------------------------------
XSW VDDA VSS VIN VREF X VG VINT CT CB PH1 PH2 PH3 TSEL0 TSEL1 IB_SW PDH PDB vfc_switch
XRIN VDDA VDDL VSS X VG TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vfc_rin $ Rin, 401.6 kohm at code 64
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
