* ============================================================================
* vfc_switch.spice   packet switches, input mux and test ties
* ============================================================================
.subckt vfc_switch VDDA VSS VIN VREF X VG VINT CT CB PH1 PH2 PH3 TSEL0 TSEL1 IB PDH PDB

* ---- packet switches -------------------------------------------------------
XS1 CT PH1 VREF VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ S1, ~1 kohm, tau 2.5 ns with Cref
XS2 CB PH1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ S2, ~0.5 kohm at 0 V
XS3 CT PH3 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ S3 hard close, R3 ~ 0.5 kohm
XS4 CB S4G VG VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ S4, R4 ~ 0.1 kohm < R3/5

* ---- Cint reset ------------------------------------------------------------
* Power-down shorts Cint instead of grounding VINT, which would carry the step
* through Cint and pull VG below VSS until S4's junction conducts. XRSG holds
* VG at VSS meanwhile, so the charge of VINT's own capacitance goes to ground.
XRST VINT RSG VG VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 6 kohm at ss, -40 C (0.12 us with Cint), 0.8 pA off at ff, 85 C

* The amplifier's bias is clamped as soon as PDB starts to fall, about 10 ns
* before PDH rises, and its output NMOS then pulls VINT and VG down until its
* gate has discharged. The reset is therefore switched from PDB, at a high
* threshold.
* After release the amplifier's output PMOS returns with the bias, 80 to 160 ns
* before the gate of its output NMOS. The reset stays on until a copy of the
* switch's bias current has emptied XCRD, so that VINT and VG are held while
* the amplifier restarts and the delay follows its bias at every corner. XCRD
* is charged in power-down rather than emptied, so power-up without PD sees no
* reset and starts from the charge that Cint holds.
XRDP RDL  PDB  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ charges XCRD in power-down
XRDN RDL  NSD  VSS  VSS  sg13_hv_nmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ quarter copy of XND, about 1.25 uA
XCRD RDL  VSS  cap_cmim w=20u l=20u $ about 0.6 pF: with 16u VG rose to 84 mV at slow_cold, where n1 needs 0.51 us
XRIP RDD  RDL  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ minimum logic
XRIN RDD  RDL  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ minimum logic
XRGP RSG  PDB  VDDA VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ high threshold: trips as PDB starts to fall
XRGQ RSG  RDD  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ holds the reset until XCRD is empty
XRGN RSG  PDB  RGM  VSS  sg13_hv_nmos w=0.5u l=4u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ weak pull-down raises the threshold
XRGM RGM  RDD  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ stacked, XRGN still sets the pull-down
XRSG VG   RSG  VSS  VSS  sg13_hv_nmos w=8u   l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2u held VG only to -90 mV at entry; 27 pA off at ff, 85 C with VG at 50 mV

* ---- slope-limited top-plate sink -----------------------------------------
* Cref's top plate is pulled down by about 30 uA while S4 already holds the
* bottom plate at VG, so the amplifier sees a ramp it can follow instead of a step.
XPD IB IB VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ receives 5 uA from vfc_bias
XPM NSD IB VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 copy into the NMOS diode
XND NSD NSD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS reference diode
XNK1 SK NSD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink unit 1 of 6
XNK2 SK NSD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink unit 2 of 6
XNK3 SK NSD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink unit 3 of 6
XNK4 SK NSD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink unit 4 of 6
XNK5 SK NSD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink unit 5 of 6
XNK6 SK NSD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink unit 6 of 6
XSE CT SEN SK VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ enable, small so it adds little to CT

* ---- S4 gate driver and sink enable ---------------------------------------
* S4's gate moves slowly so that its channel charge reaches VG as a current
* the amplifier can follow. The slope devices have fixed gates, so the fast
* inverter edge does not couple into S4's gate and through it into Cref. The
* falling ramp is a constant current, which keeps VG quiet as S4 opens.
XD1P  P2B  PH2  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XD1Q  P2B  PDB  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XD1N  P2B  PH2  D1M  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum: stacked, same pull-down as before
XD1M  D1M  PDB  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum: stacked, same pull-down as before
XD2PS S4U  P2B  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch only
XD2PR S4G  VSS  S4U  VDDA sg13_hv_pmos w=0.5u l=3u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slope resistor, about 15 ns into S4's gate
XD2NC S4G  NSD  S4D  VSS  sg13_hv_nmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA: S4 is off within the PH3 lag at slow_cold
XD2NS S4D  P2B  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch only

* Power-down can arrive mid-packet, when the current-source fall above has
* no bias, so S4's gate is also pulled down directly.
XD2NP S4G  PDH  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch only, S4G falls in about 1 ns

* The sink starts only once S4 is fully on, so Cref's bottom plate is never
* pulled below VSS, and its enable ramps so that VG sees no current step.
XE1P  ENB  S4G  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ high threshold: trips once S4 is on
XE1N  ENB  S4G  VSS  VSS  sg13_hv_nmos w=0.5u l=4u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-down raises the threshold
XE2S  SEU  ENB  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch for the ramp source
XE2C  SEN  IB   SEU  VDDA sg13_hv_pmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA ramps the enable at 50 mV/ns
XE2N  SEN  ENB  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast release
XCSE  SEN  VSS  cap_cmim w=8u l=8u $ ramp capacitor, about 100 fF

* ---- test-mode decoder -----------------------------------------------------
XI0P T0B TSEL0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XI0N T0B TSEL0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XI1P T1B TSEL1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XI1N T1B TSEL1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic

* ---- interlock -------------------------------------------------------------
* Each tie's request is low while TSEL and PD ask for it, and its NMOS gate
* rises only once both gates of the other two ties are off: their NMOS gates
* low, and their PMOS gates high, read back through an inverter (SELINP,
* SELREFP). TSEL and PD edges alike therefore break before they make.

* input selected: TSEL = 00 and PD low
XQIP1 REQINB T0B  VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XQIP2 REQINB T1B  VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XQIP3 REQINB PDB  VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XQIN1 REQINB T0B  QI1  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked
XQIN2 QI1    T1B  QI2  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked
XQIN3 QI2    PDB  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked
XNIP1 NI1    REQINB  VDDA VDDA sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four in series, 4u keeps the pull-up of one 1u device
XNIP2 NI2    SELGND  NI1  VDDA sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four in series
XNIP3 NI3    SELREF  NI2  VDDA sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four in series
XNIP4 SELIN  SELREFP NI3  VDDA sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four in series
XNIN1 SELIN  REQINB  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNIN2 SELIN  SELGND  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNIN3 SELIN  SELREF  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNIN4 SELIN  SELREFP VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XSIP  SELINB SELIN NWI  NWI  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic, on the VIN gate's well
XSIN  SELINB SELIN VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XPIP  SELINP SELINB VDDA VDDA sg13_hv_pmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XPIN  SELINP SELINB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic

* reference selected: TSEL = 10 and PD low
XQRP1 REQREFB T0B   VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XQRP2 REQREFB TSEL1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XQRP3 REQREFB PDB   VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XQRN1 REQREFB T0B   QR1  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked
XQRN2 QR1     TSEL1 QR2  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked
XQRN3 QR2     PDB   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked
XNRP1 NR1     REQREFB VDDA VDDA sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four in series, 4u keeps the pull-up of one 1u device
XNRP2 NR2     SELGND  NR1  VDDA sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four in series
XNRP3 NR3     SELIN   NR2  VDDA sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four in series
XNRP4 SELREF  SELINP  NR3  VDDA sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four in series
XNRN1 SELREF  REQREFB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNRN2 SELREF  SELGND  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNRN3 SELREF  SELIN   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNRN4 SELREF  SELINP  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XSRP  SELREFB SELREF NWR  NWR  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic, on the reference tie's well
XSRN  SELREFB SELREF VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XPRP  SELREFP SELREFB VDDA VDDA sg13_hv_pmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XPRN  SELREFP SELREFB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic

* ground selected: TSEL = 01 or 11, or PD high
XQGP1 QG1     TSEL0 VDDA VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
XQGP2 REQGNDB PDH   QG1  VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
XQGN1 REQGNDB TSEL0 VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XQGN2 REQGNDB PDH   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNGP1 NG1    REQGNDB VDDA VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five in series, the ground tie's gate is small
XNGP2 NG2    SELIN   NG1  VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five in series
XNGP3 NG3    SELINP  NG2  VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five in series
XNGP4 NG4    SELREF  NG3  VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five in series
XNGP5 SELGND SELREFP NG4  VDDA sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five in series
XNGN1 SELGND REQGNDB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNGN2 SELGND SELIN   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNGN3 SELGND SELINP  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNGN4 SELGND SELREF  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XNGN5 SELGND SELREFP VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic

* ---- switched wells --------------------------------------------------------
* The PMOS of the VIN gate and of the reference tie sit in wells held at the
* higher of their pin and VDDA, and their gate drivers run from the same well.
* With VDDA off, a pin at 1 V then neither forward-biases the well junction
* nor finds an open channel.
XWIA NWI VIN  VDDA NWI sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well to VDDA, carries only well and gate charge
XWIP NWI VDDA VIN  NWI sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well to VIN while VDDA is off
XWRA NWR VREF VDDA NWR sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well to VDDA, carries only well and gate charge
XWRP NWR VDDA VREF NWR sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well to VREF while VDDA is off

* ---- input mux -------------------------------------------------------------
XTIN X SELIN VIN VSS sg13_hv_nmos w=44u l=0.45u ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u $ VIN gate: Ron change over 0 to 1.0 V is 31 ohm at ss, 3.0 V, 85 C (20u gave 67)
XTIP X SELINB VIN NWI sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ flattens Ron toward 1.2 V
XTRN X SELREF VREF VSS sg13_hv_nmos w=44u l=0.45u ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u $ reference tie, same as the VIN gate
XTRP X SELREFB VREF NWR sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ reference tie, same as the VIN gate
XTGN X SELGND VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ground tie, only sinks VIN/Rin-size currents

* ---- wire loads ------------------------------------------------------------
CWCT CT VSS 10f $ Cref top-plate route
CWCB CB VSS 10f $ Cref bottom-plate route
CWX X VSS 10f $ route to Rin
.ends vfc_switch
