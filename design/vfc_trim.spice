* ============================================================================
* vfc_trim.spice   gain trim segments, bypass gates and up-shifters
* ============================================================================
* TRIMk high puts segment k into Rin. Segment k is 2^k units of 1.703 kohm
* plus one gate's on-resistance (70 ohm at typ), so R(code) = R(0) + code x
* unit. Every segment carries the fixed part's rhigh share, 6.2% of its
* resistance, so the tempco does not move with the code. Segment 0 sits at VG,
* so a closed gate sees only the drop of the segments below it.
.subckt vfc_trim VDDA VDDL VSS A B TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ---- segments, from A down to B -------------------------------------------
XRP6 A M6 VSS rppd  w=1u   l=397.94u b=0 $ segment 6, 64 units: rppd part
XRH6 M6 N6 VSS rhigh w=1u   l=4.463u  b=0 $ segment 6, rhigh share
XRP5 N6 M5 VSS rppd  w=1u   l=198.97u b=0 $ segment 5, 32 units
XRH5 M5 N5 VSS rhigh w=1u   l=2.178u b=0 $ segment 5, rhigh share
XRP4 N5 M4 VSS rppd  w=1u   l=99.49u b=0 $ segment 4, 16 units
XRH4 M4 N4 VSS rhigh w=1u   l=1.035u b=0 $ segment 4, rhigh share
XRP3 N4 M3 VSS rppd  w=1u   l=49.75u b=0 $ segment 3, 8 units
XRH3 M3 N3 VSS rhigh w=1.06u l=0.5u  b=0 $ segment 3, rhigh share, 0.5 um long, widened to its value
XRP2 N3 M2 VSS rppd  w=1u   l=24.87u  b=0 $ segment 2, 4 units
XRH2 M2 N2 VSS rhigh w=2.03u l=0.5u  b=0 $ segment 2, rhigh share, 0.5 um long, widened to its value
XRP1 N2 M1 VSS rppd  w=1u   l=12.44u  b=0 $ segment 1, 2 units
XRH1 M1 N1 VSS rhigh w=4.0u l=0.5u   b=0 $ segment 1, rhigh share, 0.5 um long, widened to its value
XRP0 N1 M0 VSS rppd  w=1u   l=6.22u  b=0 $ segment 0, 1 unit
XRH0 M0 B VSS rhigh w=8.0u l=0.5u   b=0 $ segment 0, rhigh share, 0.5 um long, widened to its value

* ---- bypass gates ------------------------------------------------------------
* NMOS only. The gates see at most 0.27 V at VIN = 1.0 V (gate 6 at code 63),
* where a PMOS with its gate at 0 V carries nothing, and at fast_hot its
* junctions to the VDDA well put 136 pA into the chain (doc/notes/130).
XBN6 A HB6 N6 VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 70 ohm at typ, wide for a flat Ron
XBN5 N6 HB5 N5 VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 70 ohm at typ, wide for a flat Ron
XBN4 N5 HB4 N4 VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 70 ohm at typ, wide for a flat Ron
XBN3 N4 HB3 N3 VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 70 ohm at typ, wide for a flat Ron
XBN2 N3 HB2 N2 VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 70 ohm at typ, wide for a flat Ron
XBN1 N2 HB1 N1 VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 70 ohm at typ, wide for a flat Ron
XBN0 N1 HB0 B VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 70 ohm at typ, wide for a flat Ron

* ---- up-shifters, VDDL to VDDA, one a bit -----------------------------------
* Cross-coupled: the NMOS pair is driven from VDDL by TRIMk and its inverse,
* the PMOS pair on VDDA holds the state, and no current flows once it has
* flipped. HBk, the inverse of TRIMk, drives gate k. The NMOS must win against the
* PMOS with VDDL at 1.08 V against VDDA at 3.6 V, ss devices, -40 C: a long
* PMOS against a wide NMOS. The state does not matter while PD holds the
* macro off, so a missing VDDL needs no care here.
XI6P TN6 TRIM6 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XI6N TN6 TRIM6 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XL6A HB6 TRIM6 VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL6B H6  TN6   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL6C HB6 H6    VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS
XL6D H6  HB6   VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS

XI5P TN5 TRIM5 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XI5N TN5 TRIM5 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XL5A HB5 TRIM5 VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL5B H5  TN5   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL5C HB5 H5    VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS
XL5D H5  HB5   VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS

XI4P TN4 TRIM4 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XI4N TN4 TRIM4 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XL4A HB4 TRIM4 VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL4B H4  TN4   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL4C HB4 H4    VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS
XL4D H4  HB4   VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS

XI3P TN3 TRIM3 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XI3N TN3 TRIM3 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XL3A HB3 TRIM3 VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL3B H3  TN3   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL3C HB3 H3    VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS
XL3D H3  HB3   VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS

XI2P TN2 TRIM2 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XI2N TN2 TRIM2 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XL2A HB2 TRIM2 VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL2B H2  TN2   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL2C HB2 H2    VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS
XL2D H2  HB2   VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS

XI1P TN1 TRIM1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XI1N TN1 TRIM1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XL1A HB1 TRIM1 VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL1B H1  TN1   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL1C HB1 H1    VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS
XL1D H1  HB1   VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS

XI0P TN0 TRIM0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XI0N TN0 TRIM0 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XL0A HB0 TRIM0 VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL0B H0  TN0   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: only VDDL of gate drive
XL0C HB0 H0    VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS
XL0D H0  HB0   VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: loses to the NMOS
.ends vfc_trim
