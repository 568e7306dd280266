* ============================================================================
* vfc_oneshot.spice  level-retriggered one-shot with phase drivers
* ============================================================================
.subckt vfc_oneshot VDDA VSS TRIG VREF IB PH1 PH2 PH3 FOUT_HV PDH PDB

* bias
XMPB    IB    IB    VDDA  VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode for the 5 uA sink

* timing network
XMNSC   VREF  PH2   RT    VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charge switch, Ron well below RT
XRT1    RT    RM    VSS  rppd w=0.5u l=108u b=0 $ upper part of the timing resistor
XRT2    RM    CT    VSS  rppd w=0.5u l=145u b=0 $ lower part, also the hold-off discharge path, hold-off above 110 ns at fast_hot
* CT is 60% PMOS gate oxide held in strong inversion against VDDA. A MIM-only
* CT moves by 10% with the cap corner, on top of the rppd corner, which spread
* T_os and f_max past their limits at the crossings. The oxide moves by 4%.
XCT     CT    VSS   cap_cmim w=23u l=23u $ MIM part of CT, 0.8 pF
XCTP1   VDDA  CT    VDDA  VDDA sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ oxide part of CT, 0.6 pF
XCTP2   VDDA  CT    VDDA  VDDA sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ oxide part of CT, 0.6 pF
XMNSD   RM    H     VSS   VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ hold-off discharge through RT2
XMNRS   CT    RSTG  VSS   VSS  sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reset within the 10 ns non-overlap gap

* thresholds
XRDA    VREF  TOS   VSS  rppd w=0.5u l=308u b=0 $ 0.6 of VREF ends the dump phase
XRDB    TOS   T3R   VSS  rppd w=0.5u l=192u b=0 $ 0.35 of VREF starts PH3 after the sink at slow_cold, and ends the hold-off
XRDC    T3R   DF    VSS  rppd w=0.5u l=270u b=0 $ divider about 400 kohm, 2.5 uA from VREF
XCTOS   TOS   VSS   cap_cmim w=10u l=10u $ holds the tap against kickback
XCT3R   T3R   VSS   cap_cmim w=10u l=10u $ holds the tap against kickback

* comparator against T3R
XMPE3   E3    ENB   VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ supply switch, off while idle
XMPT3   T3    IB    E3    VDDA sg13_hv_pmos w=1.4u l=2u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ tail 1.75 uA, one-shot current within budget at fast_hot
XMPA3   Y3    T3R   T3    VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input pair
XMPB3   X3    CT    T3    VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input pair
XMNC3   Y3    Y3    VSS   VSS  sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
XMND3   X3    Y3    VSS   VSS  sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
XMNE3   Z3    X3    VSS   VSS  sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the diode for zero systematic offset
XMPF3   Z3    IB    E3    VDDA sg13_hv_pmos w=1.4u l=2u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ second stage load 1.75 uA, equal to the tail
XMNZ3   Z3    RSTG  VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds Z low while CT is reset, masks the wake-up

* comparator against TOS
XMPEO   EO    ENO   VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ supply switch, on only from 0.35 of VREF to the end of the dump
XMPTO   TO    IB    EO    VDDA sg13_hv_pmos w=1.4u l=2u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ tail 1.75 uA, one-shot current within budget at fast_hot
XMPAO   YO    TOS   TO    VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input pair
XMPBO   XO    CT    TO    VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input pair
XMNCO   YO    YO    VSS   VSS  sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
XMNDO   XO    YO    VSS   VSS  sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
XMNEO   ZO    XO    VSS   VSS  sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the diode for zero systematic offset
XMPFO   ZO    IB    EO    VDDA sg13_hv_pmos w=1.4u l=2u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ second stage load 1.75 uA, equal to the tail
XMNZO   ZO    ENO   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds Z low while the comparator is off

* enable of the comparator against TOS
* The comparator is switched on only once CT has passed 0.35 of VREF, more than
* 100 ns before it trips, so its 5 uA flows for less than half of the dump.
XMNNEOA SNEO  DUMP  VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ doubled for the series pair
XMNNEOB ENO   C3    SNEO  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ doubled for the series pair
XMPNEOA ENO   DUMP  VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMPNEOB ENO   C3    VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic

* comparator outputs
XMNI3A  C3B   Z3    VSS   VSS  sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel: little crowbar current while Z slews
XMPI3A  C3B   Z3    VDDA  VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel: little crowbar current while Z slews
XMNI3B  C3    C3B   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPI3B  C3    C3B   VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNIOA  COSB  ZO    VSS   VSS  sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel: little crowbar current while Z slews
XMPIOA  COSB  ZO    VDDA  VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel: little crowbar current while Z slews

* state latches
XMNITR  TRIGB TRIG  VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPITR  TRIGB TRIG  VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNNSAA SA    TRIGB VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNSAB SA    H     VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNSAA SNSA  TRIGB VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNSAB SA    H     SNSA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNNRAA RA    HB    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNRAB RA    C3    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNRAA SNRA  HB    VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNRAB RA    C3    SNRA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNNLAA A     RA    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNLAB A     AB    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNLAA SNLA  RA    VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNLAB A     AB    SNLA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNNLBA AB    SA    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNLBB AB    A     VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNLBA SNLB  SA    VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNLBB AB    A     SNLB  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNNSHA SH    AB    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNSHB SH    COSB  VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNSHA SNSH  AB    VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNSHB SH    COSB  SNSH  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNNHAA H     AB    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNHAB H     HB    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNHAA SNHA  AB    VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNHAB H     HB    SNHA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNNHBA HB    SH    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNHBB HB    H     VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNHBA SNHB  SH    VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNHBB HB    H     SNHB  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNNDUA DUMP  AB    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNDUB DUMP  H     VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNDUA SNDU  AB    VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNDUB DUMP  H     SNDU  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNIDU  DUMPB DUMP  VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPIDU  DUMPB DUMP  VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNNENA ENB   A     VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNENB ENB   H     VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNENA SNEN  A     VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNENB ENB   H     SNEN  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNNRSA RSTG  PH2   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNRSB RSTG  H     VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNRSA SNRS  PH2   VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNRSB RSTG  H     SNRS  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair

* non-overlapping phases
XMNNP1A P1I   DUMP  VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNP1B P1I   D2    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNP1C P1I   D3    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNP1A SNP1  DUMP  VDDA  VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tripled for the series stack
XMPNP1B SNP1B D2    SNP1  VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tripled for the series stack
XMPNP1C P1I   D3    SNP1B VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tripled for the series stack
XMNNP2A P2I   DUMPB VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMNNP2B P2I   D1    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPNP2A SNP2  DUMPB VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMPNP2B P2I   D1    SNP2  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
XMNIP1A P1J   P1I   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPIP1A P1J   P1I   VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNIP1B PH1   P1J   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 60 fF of switch gates
XMPIP1B PH1   P1J   VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives 60 fF of switch gates
XMNIP2A P2J   P2I   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPIP2A P2J   P2I   VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNIP2B PH2   P2J   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 60 fF of switch gates
XMPIP2B PH2   P2J   VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives 60 fF of switch gates
XMNND3A SND3  D2    VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ doubled for the series pair
XMNND3B P3J   C3    SND3  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ doubled for the series pair
XMPND3A P3J   D2    VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMPND3B P3J   C3    VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNIP3B PH3   P3J   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 40 fF of switch gates
XMPIP3B PH3   P3J   VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives 40 fF of switch gates
XMNIFOA FOJ   P2I   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMPIFOA FOJ   P2I   VDDA  VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNIFOB FOUT_HV FOJ   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the level shifter
XMPIFOB FOUT_HV FOJ   VDDA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the level shifter

* gap delay after PH1
* The three delays charge their capacitors from bias mirrors, not from weak
* pull-ups, because a weak pull-up spread the gaps from under 10 ns (ff, cold)
* to 29 ns (ss, hot) and the long ones took PH1 below 50 ns at f_max.
XMNL1   L1    PH1   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast reset
XMPL1C SL1   IB    VDDA  VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA from the bias sets the delay
XMPL1   L1    PH1   SL1   VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch on the drain side keeps IB quiet
XCL1    L1    VSS   cap_cmim w=5.5u l=5.5u $ delay capacitor, gap above 11 ns in the whole circuit with ss and bcs
XMNIL1  D1    L1    VSS   VSS  sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel: little crowbar current on the slow ramp
XMPIL1  D1    L1    VDDA  VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel: little crowbar current on the slow ramp

* S3 holds the top plate while S4 opens
XMNL2   L2    PH2   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast reset
XMPL2C SL2   IB    VDDA  VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA from the bias, PH3 stays on until S4's gate is down
XMPL2   L2    PH2   SL2   VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch on the drain side keeps IB quiet
XCL2    L2    VSS   cap_cmim w=7.5u l=7.5u $ delay capacitor, trimmed so that f_max keeps its margin
XMNIL2  D2    L2    VSS   VSS  sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel: little crowbar current on the slow ramp
XMPIL2  D2    L2    VDDA  VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel: little crowbar current on the slow ramp

* gap delay after PH3
XMNL3   L3    PH3   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast reset
XMPL3C SL3   IB    VDDA  VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA from the bias sets the delay
XMPL3   L3    PH3   SL3   VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch on the drain side keeps IB quiet
XCL3    L3    VSS   cap_cmim w=5.5u l=5.5u $ delay capacitor, gap above 11 ns in the whole circuit with ss and bcs
XMNIL3  D3    L3    VSS   VSS  sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel: little crowbar current on the slow ramp
XMPIL3  D3    L3    VDDA  VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel: little crowbar current on the slow ramp

* ---- power-down ------------------------------------------------------------
* IB is clamped off by vfc_bias, so the delays and the timer comparators stop
* wherever they were. A is pulled low against its series pull-up, which lets
* go as soon as AB rises, and L2 and L3 are held high. That leaves the idle
* state (PH1 high, PH2, PH3 and FOUT_HV low) from any point of a packet.
XMQDF   DF    PDB   VSS   VSS  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ divider foot, about 0.1% of the divider at slow_cold
XMQA    A     PDH   VSS   VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ several times the series pull-up of A
XMQL2   L2    PDB   VDDA  VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMQL3   L3    PDB   VDDA  VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic

* wiring
CWIB      IB      VSS 20f
CWCT      CT      VSS 20f
CWPH1     PH1     VSS 10f
CWPH2     PH2     VSS 10f
CWPH3     PH3     VSS 10f
CWFOUT_HV FOUT_HV VSS 10f
.ends vfc_oneshot
