* ============================================================================
* vfc_amp.spice  integrator amplifier with packet capacitor
* ============================================================================
.subckt vfc_amp VDDA VSS INP INN OUT IB CT CB

* bias input and current sources
XMB  IB   IB  VDDA VDDA sg13_hv_pmos w=4u  l=2u ng=1  as=1.360p  ad=1.360p  ps=8.68u  pd=8.68u  $ unit finger, receives the 5 uA sink
XM5  TAIL IB  VDDA VDDA sg13_hv_pmos w=24u l=2u ng=6  as=5.760p  ad=4.560p  ps=34.88u pd=26.28u $ tail, 6 units
XM7  OUT  IB  VDDA VDDA sg13_hv_pmos w=56u l=2u ng=14 as=11.840p ad=10.640p ps=69.92u pd=61.32u $ 14 units, over twice the 6-unit slope sink

* input pair
XM1  N1   INP TAIL VDDA sg13_hv_pmos w=60u l=1u ng=6  as=14.400p ad=11.400p ps=82.88u pd=62.28u $ gm1 for GBW with Cc, area for offset
XM2  DM   INN TAIL VDDA sg13_hv_pmos w=60u l=1u ng=6  as=14.400p ad=11.400p ps=82.88u pd=62.28u $ matched to XM1

* mirror load
XM3  DM   DM  VSS  VSS  sg13_hv_nmos w=12u l=4u ng=2  as=4.080p  ad=2.280p  ps=25.36u pd=12.76u $ long for mirror matching
XM4  N1   DM  VSS  VSS  sg13_hv_nmos w=12u l=4u ng=2  as=4.080p  ad=2.280p  ps=25.36u pd=12.76u $ matched to XM3

* second stage
XM6  OUT  N1  VSS  VSS  sg13_hv_nmos w=24u l=1u ng=2  as=8.160p  ad=4.560p  ps=49.36u pd=24.76u $ gm6 sets the second pole, VGS near the mirror's

* compensation
XRZ  N1   NZ  VSS  rppd w=1u l=25u b=0                                                              $ 6.45 kohm, Miller zero on the PH2 second pole
XCC  NZ   OUT cap_cmim w=25.77u l=25.77u                                                            $ 1.0 pF, GBW = gm1/Cc

* packet capacitor, four units in a common-centroid array
XCREF1 CT CB cap_cmim w=20.36u l=20.36u                                                             $ 0.625 pF, four give 2.5 pF for f = VIN/(Rin Cref VREF)
XCREF2 CT CB cap_cmim w=20.36u l=20.36u                                                             $ unit of Cref
XCREF3 CT CB cap_cmim w=20.36u l=20.36u                                                             $ unit of Cref
XCREF4 CT CB cap_cmim w=20.36u l=20.36u                                                             $ unit of Cref
.ends vfc_amp
