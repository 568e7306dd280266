* startup.sp  reference start-up from a 10 us supply ramp
.include ../design/vfc_bias.spice
.param vdd=3.3

* ---- supply ramp -----------------------------------------------------------
VDDA vdda 0 pwl(0 0 10u {vdd})

* ---- reference and its loads -----------------------------------------------
XB vdda 0 ib_amp ib_comp ib_os ib_sw 0 vdda vfc_bias
VM1 vdda l_amp 0
XL1 ib_amp ib_amp l_amp vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2 ib_comp ib_comp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3 ib_os ib_os vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL4 ib_sw ib_sw vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.option method=gear reltol=1e-4
.control
tran 10n 60u
meas tran iend avg i(vm1) from=50u to=60u
let ilo = 0.98*iend
let ihi = 1.02*iend
meas tran tlo when i(vm1)=$&ilo cross=last
let tset = tlo

* overshoot band, measured only where the current went above it
let ipeak = vecmax(i(vm1))
if ipeak > ihi
  meas tran thi when i(vm1)=$&ihi cross=last
  if thi > tset
    let tset = thi
  end
end

* A reference that settles far from its 5 uA unit has not started, so its
* settling time is not printed.
let t_settle_us = tset*1e6
let ibias_ua = iend*1e6
echo "ibias_ua = $&ibias_ua"
if (ibias_ua > 2.5) & (ibias_ua < 10)
  echo "t_settle_us = $&t_settle_us"
end
.endc
.end
