* model_packet  packet charge in the integrator with Rin in place
* ============================================================================
* model_packet.sp   packets fired by a trigger at mid-scale input
* ============================================================================
.include front_end.inc
.param vin_level=0.5
.param trig_period=2u

* ---- supplies and reference ------------------------------------------------
VDDA  vdda 0 pwl(0 0 50n {vdd})
VDDL  vddl 0 pwl(0 0 50n {vddl})
VREFS vref_src 0 pwl(0 0 50n 1.0)
RREF  vref_src vref 50

* ---- input and trigger -----------------------------------------------------
* The trigger period matches the packet rate at 0.5 V, so VINT stays near
* the comparator threshold as it does in the loop.
VINS  vin_src 0 {vin_level}
RVIN  vin_src vin 50
VTRG  trig_src 0 pulse(0 {vdd} 1.5u 2n 2n 50n {trig_period})
RTRG  trig_src trig 50

* ---- front end, one-shot and its output stage ------------------------------
XF    vdda vref vin vg vint x ct cb ph1 ph2 ph3 ibos front_end
XOS   vdda 0 trig vref ibos ph1 ph2 ph3 fout_hv 0 vdda vfc_oneshot
XLS   vdda vddl 0 fout_hv fout vfc_ls
CWFO  fout 0 20f
CWP1  ph1 0 15f
CWP2  ph2 0 15f
CWP3  ph3 0 15f

.ic v(vint)=1.06 v(vg)=0
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(vdda) v(vint) v(vg) v(x) v(ct) v(cb) v(ph1) v(xf.xsw.s4g)
tran 0.5n 7.4u 0 2n uic
let vrin = v(x) - v(vg)
meas tran vdda_run find v(vdda) at=1u
let half = vdda_run/2
let s4off = 0.8

* Packets 2 and 3 fire at 3.5 and 5.5 us. Each jump of VINT is taken from
* 0.2 us before the trigger to 1.0 us after it, with the ramp on both sides
* added back, so that the charge that VG's excursion draws through Rin is
* part of the packet.
let found = 0
let jump = 0
let slope = 0
let vxg = 0
let vgramp = 0
let vgopen = 0
let vplate = 0
let tk = 3.5u
let n = 2
repeat 2
  let t0 = tk - 1.0u
  let t1 = tk - 0.2u
  let t2 = tk + 1.0u
  let t3 = tk + 1.8u
  meas tran v0 find v(vint) at=$&t0
  meas tran v1 find v(vint) at=$&t1
  meas tran v2 find v(vint) at=$&t2
  meas tran v3 find v(vint) at=$&t3
  meas tran rxg avg vrin from=$&t2 to=$&t3
  meas tran vgr avg v(vg) from=$&t2 to=$&t3
  let vgop = -1
  let vct = -1
  meas tran vgop find v(vg) when v(xf.xsw.s4g)=$&s4off fall=$&n
  meas tran vct find v(ct) when v(ph1)=$&half fall=$&n
  meas tran vcb find v(cb) when v(ph1)=$&half fall=$&n
  let sk = ((v0 - v1)/0.8u + (v2 - v3)/0.8u)/2
  if (sk > 0) & (vgop > -0.1) & (vct > 0)
    let found = found + 1
  end
  let slope = slope + sk/2
  let jump = jump + (v2 - v1 + sk*1.2u)/2
  let vxg = vxg + rxg/2
  let vgramp = vgramp + vgr/2
  let vgopen = vgopen + vgop/2
  let vplate = vplate + (vct - vcb)/2
  let tk = tk + 2u
  let n = n + 1
end

* nothing is printed unless both packets were found
if found = 2
  set numdgt=9
  let slope_v_per_us = slope*1e-6
  let jump_mv = jump*1000
  let vrin_v = vxg
  let vg_ramp_mv = vgramp*1000
  let vg_open_mv = vgopen*1000
  let vplate_v = vplate
  print slope_v_per_us jump_mv vrin_v vg_ramp_mv vg_open_mv vplate_v
end
.endc
.end
