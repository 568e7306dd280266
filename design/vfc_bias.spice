* ============================================================================
* vfc_bias.spice   beta-multiplier current reference
* ============================================================================
.subckt vfc_bias VDDA VSS IB_AMP IB_COMP IB_OS IB_SW PDH PDB

* ---- core ------------------------------------------------------------------
XMP1 PB PB VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L for mirror accuracy at 5 uA
XMP2 NB PB VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal to XMP1, 1:1 branches
XMN1 NB NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit device, sets the output mirrors
XMN2 PB NB NS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ K = 4 against XMN1
XRS NS VSS VSS rppd w=1u l=110u b=0 $ 29 kohm sets 5 uA with K = 4

* ---- start-up --------------------------------------------------------------
* XMSP keeps drawing its current through XMSD for as long as the reference
* runs, 1.15 uA at typ and 1.81 uA with ff devices at -40 C and 3.6 V (block
* with its four loads, 30 us after a 10 us ramp). Its gate is PDH, so that
* power-down turns it off.
XMSP SU PDH VDDA VDDA sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, long against XMSD
XMSD SU NB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong against XMSP
XMSK PB SU VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ kick, off once NB is up

* ---- outputs ---------------------------------------------------------------
XMO1 IB_AMP NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy of XMN1
XMO2 IB_COMP NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy of XMN1
XMO3 IB_OS NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy of XMN1
XMO4 IB_SW NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy of XMN1

* ---- power-down ------------------------------------------------------------
* Both core lines are clamped, and so is each output line, because those are
* the gates of PMOS diodes in the loads and would otherwise float.
XMQN NB      PDH VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, nothing fights it once PB is up
XMQP PB      PDB VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMQS SU      PDH VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the kick off
XMQ1 IB_AMP  PDB VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMQ2 IB_COMP PDB VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMQ3 IB_OS   PDB VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMQ4 IB_SW   PDB VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic

CW1 NB VSS 5f $ wire load
CW2 PB VSS 5f $ wire load
.ends vfc_bias
