* comp_tb_long  comp_tb with each comparator loaded by a whole one-shot
.include ../../design/vfc_bias.spice
.include ../../design/vfc_comp.spice
.include ../../design/vfc_oneshot.spice
.param vdd=3.3
.param step_low=0.98

* ============================================================================
* supplies and bias
* ============================================================================
VDDA vdda 0 {vdd}
* The one-shots that load the comparators power up over the first 1 us with
* their own bias block, so that the operating point at time zero has them off:
* with VDDO and the bias already there the operating point does not converge
* at slow_cold.
VDDO vddo 0 pwl(0 0 1u {vdd})
VHALF half 0 {vdd/2}

* The comparators' bias block has a supply of its own, so that VDDA carries
* the comparator under test and its input diode alone.
VDDB vddb 0 {vdd}
XBC vddb 0 ibs ib ibc_os ibc_sw 0 vddb vfc_bias
XDCO ibc_os ibc_os vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDCS ibc_sw ibc_sw vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBO vddo 0 ibor ibos ibo_os ibo_sw 0 vddo vfc_bias
XDOO ibo_os ibo_os vddo vddo sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDOS ibo_sw ibo_sw vddo vddo sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ============================================================================
* inputs
* ============================================================================
VREF ref 0 1.0
RREF ref inp 50

* 40 mV/us triangle for the trip points, then a VINT-like sawtooth. The
* 12 ns delay reads as about 0.5 mV on each trip point at this slope.
VRAMP ramp 0 pwl(0 1.05 1u 1.05 3u 0.97 3.5u 0.97 5.5u 1.05 5.6u 1.10
+ 6.433u 0.975 6.513u 1.10 7.346u 0.975 7.426u 1.10
+ 8.259u 0.975 8.339u 1.10 9.172u 0.975 9.252u 1.10 9.6u 1.10)
* step from 1.1 V to 10 mV beyond the falling trip point
VSTEP step 0 pwl(0 1.10 1u 1.10 1.002u {step_low} 2u {step_low})
RRAMP ramp inm_r 50
RSTEP step inm_s 50

* ============================================================================
* comparators, each loaded by a one-shot
* ============================================================================
XCR vdda 0 inp inm_r ib  out_r 0 vdda vfc_comp
XCS vdds 0 inp inm_s ibs out_s 0 vdds vfc_comp
VDDS vdds 0 {vdd}

XOR vddo 0 out_r refo ibor ph1r ph2r ph3r foutr 0 vddo vfc_oneshot
XOS vddo 0 out_s refo ibos ph1s ph2s ph3s fouts 0 vddo vfc_oneshot
VREFO refo_s 0 1.0
RREFO refo_s refo 50
CP1R ph1r  0 60f
CP2R ph2r  0 60f
CP3R ph3r  0 40f
CFOR foutr 0 10f
CP1S ph1s  0 60f
CP2S ph2s  0 60f
CP3S ph3s  0 40f
CFOS fouts 0 10f

.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(inm_r) v(out_r) v(inm_s) v(out_s) v(half) i(VDDA)
tran 1n 9.6u 0 5n
let vh = v(half)[0]
let outmax = vecmax(v(out_r))
let outmin = vecmin(v(out_r))
if (outmax > vh) & (outmin < vh)
  meas tran vlo find v(inm_r) when v(out_r)=v(half) rise=1
  meas tran vhi find v(inm_r) when v(out_r)=v(half) fall=1
  meas tran iavg avg i(VDDA) from=5.6u to=9.252u
  let hyst_mv = (vhi - vlo) * 1000
  let icomp_ua = -iavg * 1e6
  echo "vlo_v = $&vlo"
  echo "hyst_mv = $&hyst_mv"
  echo "icomp_ua = $&icomp_ua"
  let lvl = vlo - 0.010
  alterparam step_low = $&lvl
  reset
  tran 0.1n 2u 0 1n
  let vh = v(half)[0]
  let before = v(out_s)[0]
  let after = vecmax(v(out_s))
  if (before < vh) & (after > vh)
    meas tran tpd trig v(inm_s) val=1.0 fall=1 targ v(out_s) val=$&vh rise=1
    let tpd_ns = tpd * 1e9
    echo "tpd_ns = $&tpd_ns"
  end
end
.endc
.end
