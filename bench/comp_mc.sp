* comp_mc  comparator hysteresis, one mismatch sample
* ============================================================================
* comp_mc.sp  comparator trip points under mismatch, short form
* ============================================================================
.include ../design/vfc_bias.spice
.include ../design/vfc_comp.spice
.param vdd=3.3

* ---- supply and bias -------------------------------------------------------
VDDA vdda 0 {vdd}
VHALF half 0 {vdd/2}
* The bias block has a supply of its own, so that VDDA carries the comparator
* and its input diode alone.
VDDB vddb 0 {vdd}
XB vddb 0 ib_amp ib ib_os ib_sw 0 vddb vfc_bias
XDA ib_amp ib_amp vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDO ib_os ib_os vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDS ib_sw ib_sw vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- inputs ----------------------------------------------------------------
* One falling and one rising pass at 40 mV/us through both trip points, as in
* comp_tb. The 12 ns delay reads as about 0.5 mV on each trip point.
VREF ref 0 1.0
RREF ref inp 50
VRAMP ramp 0 pwl(0 1.05 0.3u 1.05 2.3u 0.97 2.5u 0.97 4.5u 1.05)
RRAMP ramp inm 50

* ---- comparator, loaded by the one-shot's trigger inverter -----------------
XCMP vdda 0 inp inm ib out 0 vdda vfc_comp
XTRN trigb out 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTRP trigb out vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CWT  trigb 0 5f

.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(inm) v(out) v(half)
tran 1n 4.5u 0 5n
let vh = v(half)[0]
let outmax = vecmax(v(out))
let outmin = vecmin(v(out))
if (outmax > vh) & (outmin < vh)
  meas tran vlo find v(inm) when v(out)=v(half) rise=1
  meas tran vhi find v(inm) when v(out)=v(half) fall=1
  let hyst_mv = (vhi - vlo) * 1000
  echo "vlo_v = $&vlo"
  echo "hyst_mv = $&hyst_mv"
end
.endc
.end
