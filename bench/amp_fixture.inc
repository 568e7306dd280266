* ============================================================================
* amp_fixture.inc  integrator fixture for the amplifier benches
* ============================================================================
.include ../design/vfc_bias.spice
.include ../design/vfc_amp.spice
.include ../design/vfc_comp.spice
.include ../design/vfc_switch.spice
.include ../design/vfc.spice
.param vdd=3.3
.param vwork=1.06

* ============================================================================
* integrator fixture with its neighbours
* ============================================================================
* The amplifier has its own supply pin (vamp) so that its current, IB
* included, can be read apart from the other blocks. OUT (oa) and the
* integrator (vint) are separate ports for the loop probe.
.subckt fixture vdda vamp vload vref_src work vg oa vint ph1 ph2 ph3

* bias and the one-shot's input diode
XB    vdda 0 ib_amp ib_comp ib_os ib_sw 0 vdda vfc_bias
XOSD  ib_os ib_os vload vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference and switches, VIN selected
RREF  vref_src vref 50
XSW   vdda 0 vin vref x vg vint ct cb ph1 ph2 ph3 0 0 ib_sw 0 vdda vfc_switch

* amplifier, Rin and Cint as at the top level (vfc_rin from design/vfc.spice)
XA    vamp 0 0 vg oa ib_amp ct cb vfc_amp
XRIN vdda tvl 0 x vg tvl 0 0 0 0 0 0 vfc_rin $ Rin at code 64, as at the top level
VTRL tvl 0 {vddl} $ TRIM6 high, the other bits low
XCI1  vg vint cap_cmim w=57.7u l=57.7u
XCI2  vg vint cap_cmim w=57.7u l=57.7u
XCI3  vg vint cap_cmim w=57.7u l=57.7u
XCI4  vg vint cap_cmim w=57.7u l=57.7u

* wire load on VG, wire and Cint bottom plate on VINT
CWG   vg 0 30f
CWI   vint 0 100f

* comparator on VINT, loaded by the one-shot's input inverter
XCMP  vdda 0 vref vint ib_comp cmp 0 vdda vfc_comp
XTRN  trigb cmp 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTRP  trigb cmp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DC servo: a slow integrator drives VIN through 50 ohm
* The servo output is clamped to 0.3 V to keep the operating point search bounded.
GSV   0 sv vint work 1e-5
CSV   sv 0 1
RSV   sv 0 1e9
BSV   xs 0 v = 0.3*tanh(v(sv)/0.3)
RSRC  xs vin 50
.ends fixture
