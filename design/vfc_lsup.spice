* ============================================================================
* vfc_lsup.spice   power-down level shifter, VDDL up to VDDA
* ============================================================================
.subckt vfc_lsup VDDA VDDL VSS PD PDH PDB

* NOT PD on VDDL
XMPI PDN  PD   VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNI PDN  PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic

* ---- ratioed up-shift ------------------------------------------------------
* PDX is pulled up unless NOT PD holds XMNO on, so a missing or collapsed VDDL
* asserts power-down. The pull-up's gate is PDN, not VSS. While XMNO overrides
* it, it has only VDDA less VDDL of drive, and it gets its full drive as soon
* as PDN falls. A channel long enough to draw as little at full drive takes
* microseconds to charge (doc/notes/120).
XMPW PDX  PDN  VDDA VDDA sg13_hv_pmos w=0.5u l=200u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, 39 to 162 nA against XMNO
XMNO PDX  PDN  VSS  VSS  sg13_hv_nmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 7 times the held pull-up at 3.6 V, 1.08 V, ss, -40 C; long for little leak from a sagging PDN

* ---- hysteresis ------------------------------------------------------------
* Once power-down is asserted XMPS adds XMPK beside XMPW, so the pull-up is
* five times as strong and NOT PD must rise further to release than it fell
* to assert. XMPK is gated by PDN like XMPW, so it has only VDDA less VDDL of
* drive at release and carries nothing once XMNO is off. XMPW split in series
* with a switch across one part left a node between two long channels, which
* both of the kit's models drove below VSS on PD edges (doc/notes/145).
XMPK PDS  PDN  VDDA VDDA sg13_hv_pmos w=0.5u l=50u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ held pull-up with XMPW, 0.68 uA at 3.6 V, 1.08 V, ss, -40 C
XMPS PDX  PDB  PDS  VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch only

* ---- outputs on VDDA -------------------------------------------------------
* Just below the release level XMNO nearly matches the held pull-up and PDX
* sags slowly from VDDA, so PDX's inverter is long to keep its crowbar current
* near a microampere there (doc/notes/147).
XMPB PDB  PDX  VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, little crowbar current
XMNB PDB  PDX  VSS  VSS  sg13_hv_nmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, little crowbar current
XMPH PDH  PDB  VDDA VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the clamps' gates
XMNH PDH  PDB  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the clamps' gates

* wiring
CWX PDX VSS 2f
CWH PDH VSS 20f
CWB PDB VSS 20f
.ends vfc_lsup
