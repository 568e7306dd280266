* oneshot_mc  one-shot phase timing, one mismatch sample
* ============================================================================
* oneshot_mc.sp  one-shot pulse and gaps under mismatch, short form
* ============================================================================
.include ../design/vfc_bias.spice
.include ../design/vfc_oneshot.spice
.include ../design/vfc_ls.spice
.param vdd=3.3
.param vddl=1.2

* ---- supplies, bias and reference ------------------------------------------
VDDA vdda 0 pwl(0 0 1u {vdd})
VDDL vddl 0 {vddl}
VHALF half 0 {vdd/2}
* The bias block ramps with VDDA on a supply of its own, so that its core is
* left out of the one-shot's current.
VDDB vddb 0 pwl(0 0 1u {vdd})
XB vddb 0 ib_amp ib_comp ib ib_sw 0 vddb vfc_bias
XDA ib_amp ib_amp vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDC ib_comp ib_comp vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDS ib_sw ib_sw vddb vddb sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
CIB  ib 0 50f
VREF ref_s 0 1.0
RREF ref_s ref 50

* ---- trigger: three 50 ns pulses, 1 us apart --------------------------------
VTRG trig_s 0 pulse(0 {vdd} 1.5u 2n 2n 50n 1u 3)
RTRG trig_s trig 50

* ---- one-shot with the switch loads, level shifter and flip-flop ------------
XOS vdda 0 trig ref ib ph1 ph2 ph3 fout 0 vdda vfc_oneshot
CPH1 ph1  0 60f
CPH2 ph2  0 60f
CPH3 ph3  0 40f
XLS vdda vddl 0 fout fout_l vfc_ls
XFF q qn fout_l qn vddl vddl 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(half)
tran 0.2n 4.2u 0 1n
let vh = v(half)[length(v(half))-1]

* third packet only; the first two settle the timer and the latches
* Edges are counted once VDDA is up, because a mismatch sample can fire one
* harmless packet while VDDA ramps through about 1.6 V.
let n = length(v(ph2))
let up2 = v(ph2) gt vh
let edge2 = (up2[1,n-1] - up2[0,n-2]) * (time[1,n-1] gt 1.2u)
let rises2 = mean(edge2 gt 0.5) * (n-1)
echo "packets = $&rises2"
if rises2 = 3
  meas tran t1f when v(ph1)=vh fall=1 from=3.3u
  meas tran t2r when v(ph2)=vh rise=1 from=3.3u
  meas tran t2f when v(ph2)=vh fall=1 from=3.3u
  meas tran t3f when v(ph3)=vh fall=1 from=3.3u
  meas tran t1r when v(ph1)=vh rise=1 from=3.3u
  let tos_ns = (t2f - t2r) * 1e9
  let gap12_ns = (t2r - t1f) * 1e9
  let lag23_ns = (t3f - t2f) * 1e9
  let gap31_ns = (t1r - t3f) * 1e9
  echo "tos_ns = $&tos_ns"
  echo "gap12_ns = $&gap12_ns"
  echo "lag23_ns = $&lag23_ns"
  echo "gap31_ns = $&gap31_ns"
end
.endc
.end
