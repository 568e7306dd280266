* ============================================================================
* vfc_comp.spice  continuous-time comparator with hysteresis
* ============================================================================
.subckt vfc_comp VDDA VSS INP INM IB OUT PDH PDB

* bias
XMPB   IB   IB   VDDA VDDA sg13_hv_pmos w=4u    l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           $ diode for the 5 uA sink, node near 2.3 V
XMPT   TAIL IB   VDDA VDDA sg13_hv_pmos w=12u   l=2u    ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u         $ 3x mirror, 15 uA tail, within 40 uA on the 7 uA of fast_hot

* input pair
XMP1   NA   INP  TAIL VDDA sg13_hv_pmos w=20u   l=0.5u  ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u           $ wide and short, low drain swing and fast
XMP2   NB   INM  TAIL VDDA sg13_hv_pmos w=20u   l=0.5u  ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u           $ matched to XMP1

* loads with positive feedback
XMN3   NA   NA   VSS  VSS  sg13_hv_nmos w=2.5u l=2.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u           $ diode load, long and square for matching
XMN4   NB   NB   VSS  VSS  sg13_hv_nmos w=2.5u l=2.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u           $ diode load, long and square for matching
XMN5   NA   NB   VSS  VSS  sg13_hv_nmos w=2.85u l=2.5u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u         $ 1.14x the diode: 20 mV of hysteresis, 2 mV sigma
XMN6   NB   NA   VSS  VSS  sg13_hv_nmos w=2.85u l=2.5u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u         $ 1.14x the diode: 20 mV of hysteresis, 2 mV sigma

* second stage
XMN7   NC   NA   VSS  VSS  sg13_hv_nmos w=1.25u l=2.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u           $ half the XMN3 diode current, keeps the budget
XMN8   NO   NB   VSS  VSS  sg13_hv_nmos w=1.25u l=2.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u           $ half the XMN4 diode current, keeps the budget
XMP9   NC   NC   VDDA VDDA sg13_hv_pmos w=2u    l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ mirror diode
XMP10  NO   NC   VDDA VDDA sg13_hv_pmos w=2u    l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ mirror output, NO falls when INP > INM

* output inverter
XMN11  OUT  NO   VSS  VSS  sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ small, drives the one-shot input only
XMP12  OUT  NO   VDDA VDDA sg13_hv_pmos w=2u    l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ 2x for the hole mobility

* ---- power-down ------------------------------------------------------------
* The tail is off once vfc_bias clamps IB. Every gate line of the two stages
* is then tied to its off rail, and NO high forces OUT low, as when idle.
XMQA   NA   PDH  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ minimum, equal on both sides
XMQB   NB   PDH  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ minimum, equal on both sides
XMQC   NC   PDB  VDDA VDDA sg13_hv_pmos w=1u    l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ minimum logic
XMQO   NO   PDB  VDDA VDDA sg13_hv_pmos w=1u    l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ minimum logic

* wiring
CWA NA  VSS 5f
CWB NB  VSS 5f
CWO OUT VSS 10f
.ends vfc_comp
