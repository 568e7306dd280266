* switch_tb.sp  on-resistance of the input gate and the packet switches
.include ../design/vfc_switch.spice
.include ../design/vfc_bias.spice
.param vdd=3.3

* ---- supplies, bias, controls ----------------------------------------------
VDDA vdda 0 {vdd}
XB vdda 0 ib_amp ib_comp ib_os ib_sw 0 vdda vfc_bias
XL1 ib_amp ib_amp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2 ib_comp ib_comp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3 ib_os ib_os vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VTS0 tsel0 0 0
VTS1 tsel1 0 0
VP1 ph1 0 0
VP2 ph2 0 {vdd}
VP3 ph3 0 0
VREF vref 0 1.0

* ---- input gate: 10 uA drawn from X while VIN sweeps -----------------------
VIN vin 0 0
IX x 0 10u
VVG vg 0 0
XSW vdda 0 vin vref x vg vg ct cb ph1 ph2 ph3 tsel0 tsel1 ib_sw 0 vdda vfc_switch
CCT ct 0 2.5p

* The interlock's cross-coupled gates and the reset's delay node left the
* first point to ngspice's transient fallback. A 1e13 ohm shunt on every node
* gives the search its footing; it carries 0.1 pA at 1 V against the 10 uA
* drawn from X (doc/notes/153).
.option rshunt=1e13

.control
dc vin 0 1.2 0.01
let ron = (v(vin) - v(x))/10u
meas dc ron_max max ron from=0 to=1.0
meas dc ron_min min ron from=0 to=1.0
meas dc ron_1v2 find ron at=1.2
let ron_in_max_ohm = ron_max
let ron_in_delta_ohm = ron_max - ron_min
print ron_in_max_ohm ron_in_delta_ohm ron_1v2
.endc
.end
