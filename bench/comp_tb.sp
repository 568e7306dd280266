* comp_tb  comparator hysteresis, delay and supply current
.include ../design/vfc_bias.spice
.include ../design/vfc_comp.spice
.param vdd=3.3
.param step_low=0.98

* ============================================================================
* supplies and bias
* ============================================================================
VDDA vdda 0 {vdd}
VHALF half 0 {vdd/2}

* The comparators' bias block and their loads have a supply of their own, so
* that VDDA carries the comparator under test and its input diode alone.
VDDB vddb 0 {vdd}
XBC vddb 0 ibs ib ibc_os ibc_sw 0 vddb vfc_bias
XDCO ibc_os ibc_os vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDCS ibc_sw ibc_sw vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
* comparators, each loaded by the one-shot's input inverter
* ============================================================================
* The inverter is all of the one-shot that OUT drives. Whole one-shots as
* loads gave the same figures (bench/comp_tb_oneshot.sp, make short-compare),
* but their latches had no DC operating point at slow_cold.
XCR vdda 0 inp inm_r ib  out_r 0 vdda vfc_comp
XCS vdds 0 inp inm_s ibs out_s 0 vdds vfc_comp
VDDS vdds 0 {vdd}

XTRNR trigr out_r 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTRPR trigr out_r vddb vddb sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CWTR  trigr 0 5f
XTRNS trigs out_s 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTRPS trigs out_s vddb vddb sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CWTS  trigs 0 5f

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
