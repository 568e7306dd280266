* vin_unpowered_long  vin_unpowered without shunts, where operating points fell back
.include ../../design/vfc_switch.spice
.include ../../design/vfc_bias.spice
.include ../../design/vfc_amp.spice
.include ../../design/vfc.spice
.param vdd=3.3

* ---- supplies and reference ------------------------------------------------
* DC values hold VDDA off. The transient brings VIN up first, then VDDA,
* then takes VIN over range, then takes VDDA down again with VIN held.
VDDA  vdda     0 dc 0 pwl(0 0 5u 0 15u {vdd} 25u {vdd} 35u 0)
VREFS vref_src 0 dc 0 pwl(0 0 5u 0 15u 1.0 25u 1.0 35u 0)
RREF  vref_src vref 50

* ---- input -----------------------------------------------------------------
VINS vin_src 0 dc 0 pwl(0 0 0.5u 0 1.5u 1.0 18u 1.0 19u 1.2)
RVIN vin_src vin 50

* ---- controls --------------------------------------------------------------
VTS0 tsel0_src 0 dc 0
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 dc 0
RTS1 tsel1_src tsel1 50
VP1  ph1_src 0 dc 0 pwl(0 0 5u 0 15u {vdd} 25u {vdd} 35u 0)
RP1  ph1_src ph1 50
VP2  ph2_src 0 dc 0
RP2  ph2_src ph2 50
VP3  ph3_src 0 dc 0
RP3  ph3_src ph3 50
* The transient holds power-down, as the shifter does while VDDL is absent,
* so the ground tie is selected and VIN carries no signal current.
VPDH pdh_src 0 dc 0 pwl(0 0 5u 0 15u {vdd} 25u {vdd} 35u 0)
RPDH pdh_src pdh 50
VPDB pdb_src 0 dc 0
RPDB pdb_src pdb 50

* ---- switches and what X reaches -------------------------------------------
XB   vdda 0 ib_amp ib_comp ib_os ib_sw pdh pdb vfc_bias
XL2  ib_comp ib_comp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3  ib_os ib_os vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSW  vdda 0 vin vref x vg vint ct cb ph1 ph2 ph3 tsel0 tsel1 ib_sw pdh pdb vfc_switch
XRIN vdda tvl 0 x vg tvl 0 0 0 0 0 0 vfc_rin $ Rin at code 64, as at the top level
VTRL tvl 0 {vddl} $ TRIM6 high, the other bits low
XA   vdda 0 0 vg vint ib_amp ct cb vfc_amp
XCI1 vg vint cap_cmim w=57.7u l=57.7u
XCI2 vg vint cap_cmim w=57.7u l=57.7u
XCI3 vg vint cap_cmim w=57.7u l=57.7u
XCI4 vg vint cap_cmim w=57.7u l=57.7u
CWVG vg 0 20f
CWVI vint 0 20f

.option method=gear reltol=1e-4

.control
save v(vin) v(vdda) v(xsw.nwi) i(vins) i(vrefs)

* ---- VIN first, then VDDA --------------------------------------------------
tran 10n 40u
let iin = abs(i(vins))
meas tran iin_first avg iin from=3u to=5u
meas tran iin_last avg iin from=37u to=40u
meas tran iin_ramp max iin from=2u to=40u
meas tran nwi_first find v(xsw.nwi) at=4u
meas tran vdd_on find v(vdda) at=22u
meas tran nwi_over find v(xsw.nwi) at=23u
let sag = max(v(vin), v(vdda)) - v(xsw.nwi)
meas tran nwi_sag max sag from=1.5u to=40u
let iin_first_na = iin_first*1e9
let iin_last_na = iin_last*1e9
let iin_ramp_na = iin_ramp*1e9
let nwi_first_mv = (1.0 - nwi_first)*1000
let nwi_over_mv = (vdd_on - nwi_over)*1000
let nwi_sag_mv = nwi_sag*1000

* Each DC sweep starts from VIN = 0, where the operating point is plain, and
* runs up and then down, because a sweep started below ground found false
* solutions.

* ---- VDDA and VREF at 0 V --------------------------------------------------
dc vins 0 3.6 0.01
let iin = abs(i(vins))
meas dc i_off max iin from=0 to=1.005
meas dc i_off_wide max iin from=0 to=3.6
meas dc nwi_off find v(xsw.nwi) at=1.0
dc vins 0 -1.0 -0.01
let iin = abs(i(vins))
meas dc vin_low_off when iin=10u cross=1

* ---- VDDA at 0 V, VREF at 1.0 V --------------------------------------------
alter vrefs dc=1.0
dc vins 0 3.6 0.01
let iin = abs(i(vins))
meas dc i_ref max iin from=0 to=1.005
meas dc i_ref_wide max iin from=0 to=3.6
let iref = abs(i(vrefs))
meas dc iref_off find iref at=1.0
dc vins 0 -1.0 -0.01
let iin = abs(i(vins))
meas dc vin_low_ref when iin=10u cross=1

* ---- VDDA on, ground tie ---------------------------------------------------
alter vdda dc=tran1.vdd_on
alter vp1 dc=tran1.vdd_on
alter vpdb dc=tran1.vdd_on
alter vts0 dc=tran1.vdd_on
* The sweep runs past VDDA to find where the well's switches hand over.
dc vins 0 4.2 0.01
let iin = abs(i(vins))
meas dc nwi_on find v(xsw.nwi) at=1.2
meas dc vin_high_on when iin=10u cross=1
dc vins 0 -1.0 -0.01
let iin = abs(i(vins))
meas dc vin_low_on when iin=10u cross=1

* ---- VREF swept with VIN at 0 V, VDDA on and then off ----------------------
* Only the switches hang on VREF here, so these are their share of its current.
alter vins dc=0
dc vrefs 0 4.2 0.01
let iref = abs(i(vrefs))
meas dc vref_high_on when iref=10u cross=1
dc vrefs 0 -1.0 -0.01
let iref = abs(i(vrefs))
meas dc vref_low_on when iref=10u cross=1
alter vdda dc=0
alter vp1 dc=0
alter vpdb dc=0
alter vts0 dc=0
dc vrefs 0 3.6 0.01
let iref = abs(i(vrefs))
meas dc iref_off_wide max iref from=0 to=3.6
dc vrefs 0 -1.0 -0.01
let iref = abs(i(vrefs))
meas dc vref_low_off when iref=10u cross=1

* ---- figures ---------------------------------------------------------------
let iin_off_ua = max(dc1.i_off, dc3.i_ref)*1e6
let iin_off_wide_ua = max(dc1.i_off_wide, dc3.i_ref_wide)*1e6
let vin_low_off_v = max(dc2.vin_low_off, dc4.vin_low_ref)
let nwi_off_mv = (1.0 - dc1.nwi_off)*1000
let nwi_on_mv = (tran1.vdd_on - dc5.nwi_on)*1000
let vin_low_on_v = dc6.vin_low_on
let vin_high_on_v = dc5.vin_high_on
print tran1.iin_first_na tran1.iin_last_na tran1.iin_ramp_na tran1.nwi_first_mv tran1.nwi_over_mv tran1.nwi_sag_mv
let iref_off_ua = dc3.iref_off*1e6
let iref_off_wide_ua = dc9.iref_off_wide*1e6
let vref_high_on_v = dc7.vref_high_on
let vref_low_on_v = dc8.vref_low_on
let vref_low_off_v = vref_low_off
print iin_off_ua iin_off_wide_ua vin_low_off_v nwi_off_mv nwi_on_mv vin_low_on_v vin_high_on_v
print iref_off_ua iref_off_wide_ua vref_low_off_v vref_low_on_v vref_high_on_v
.endc
.end
