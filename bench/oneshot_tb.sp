* oneshot_tb  one-shot phases, repetition rate and supply current
.include ../design/vfc_bias.spice
.include ../design/vfc_oneshot.spice
.include ../design/vfc_ls.spice
.param vdd=3.3
.param vddl=1.2
.param trig_width=50n
.param trig_period=1u

* ============================================================================
* supplies, bias and reference
* ============================================================================
* Every supply and VREF ramps from 0 V and the transients start from that
* state with uic. The DC operating point with VDDL up and VDDA at 0 V left the
* level shifter and the flip-flop to the transient fallback at slow_cold.
VDDA vdda 0 pwl(0 0 1u {vdd})
VDDL vddl 0 pwl(0 0 1u {vddl})
VHALF half 0 {vdd/2}
* The bias block ramps with VDDA on a supply of its own, so that its core is
* left out of the one-shot's current.
VDDB vddb 0 pwl(0 0 1u {vdd})
XB vddb 0 ib_amp ib_comp ib ib_sw 0 vddb vfc_bias
XDA ib_amp ib_amp vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDC ib_comp ib_comp vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDS ib_sw ib_sw vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
CIB  ib 0 50f
VREF ref_s 0 pwl(0 0 1u 1.0)
RREF ref_s ref 50

* ============================================================================
* trigger: 50 ns pulses every 1 us, then held high in the second run
* ============================================================================
VTRG trig_s 0 pulse(0 {vdd} 3u 2n 2n {trig_width} {trig_period})
RTRG trig_s trig 50

* ============================================================================
* one-shot, switch loads and the level shifter with its flip-flop
* ============================================================================
XOS vdda 0 trig ref ib ph1 ph2 ph3 fout 0 vdda vfc_oneshot
CPH1 ph1  0 60f
CPH2 ph2  0 60f
CPH3 ph3  0 40f
XLS vdda vddl 0 fout fout_l vfc_ls
XFF q qn fout_l qn vddl vddl 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(half) i(VDDA)

* ---- short triggers every 1 us
tran 0.2n 9u 0 1n uic
let vh = v(half)[length(v(half))-1]
let n = length(v(ph2))
let up2 = v(ph2) gt vh
let edge2 = up2[1,n-1] - up2[0,n-2]
let rises2 = mean(edge2 gt 0.5) * (n-1)
let up3 = v(ph3) gt vh
let edge3 = up3[1,n-1] - up3[0,n-2]
let rises3 = mean(edge3 gt 0.5) * (n-1)
echo "packets_short = $&rises2"
meas tran ph1_idle find v(ph1) at=2.9u
meas tran ph2_idle find v(ph2) at=2.9u
meas tran ph3_idle find v(ph3) at=2.9u
let idle_after_powerup = (ph1_idle gt vh) & (ph2_idle lt vh) & (ph3_idle lt vh)
echo "idle_after_powerup = $&idle_after_powerup"
if (rises2 >= 6) & (rises3 >= 6)
  meas tran t1f when v(ph1)=vh fall=1 from=5u
  meas tran t2r when v(ph2)=vh rise=1 from=5u
  meas tran t3r when v(ph3)=vh rise=1 from=5u
  meas tran t2f when v(ph2)=vh fall=1 from=5u
  meas tran t3f when v(ph3)=vh fall=1 from=5u
  meas tran t1r when v(ph1)=vh rise=1 from=5u
  meas tran iavg avg i(VDDA) from=4u to=8u
  let tos_ns = (t2f - t2r) * 1e9
  let gap12_ns = (t2r - t1f) * 1e9
  let gap21_ns = (t1r - t2f) * 1e9
  let lag23_ns = (t3f - t2f) * 1e9
  let gap31_ns = (t1r - t3f) * 1e9
  let t3_ns = (t3r - t2r) * 1e9
  let ios_ua = -iavg * 1e6
  echo "tos_ns = $&tos_ns"
  echo "gap12_ns = $&gap12_ns"
  echo "gap21_ns = $&gap21_ns"
  echo "lag23_ns = $&lag23_ns"
  echo "gap31_ns = $&gap31_ns"
  echo "t3_ns = $&t3_ns"
  echo "ios_ua = $&ios_ua"
end

* ---- trigger held high
* The period grows with the width. A pulse wider than its period starts again
* from 0 V at every period, which would step TRIG to 0 V each microsecond.
alterparam trig_width = 100u
alterparam trig_period = 200u
reset
tran 0.2n 9u 0 1n uic
let vh = v(half)[length(v(half))-1]
let n = length(v(ph2))
let up2 = v(ph2) gt vh
let edge2 = up2[1,n-1] - up2[0,n-2]
let rises2 = mean(edge2 gt 0.5) * (n-1)
echo "packets_held = $&rises2"
if rises2 >= 10
  meas tran tb1 when v(ph2)=vh rise=5
  meas tran tb2 when v(ph2)=vh rise=9
  meas tran tbd when v(ph2)=vh fall=5
  meas tran tbr when v(ph1)=vh rise=1 td=$&tbd
  meas tran tbn when v(ph1)=vh fall=1 td=$&tbr
  let fmax_mhz = 4 / (tb2 - tb1) * 1e-6
  let hold_ns = (tbn - tbd) * 1e9
  let ph1_ns = (tbn - tbr) * 1e9
  echo "fmax_mhz = $&fmax_mhz"
  echo "hold_ns = $&hold_ns"
  echo "ph1_ns = $&ph1_ns"
end
.endc
.end
