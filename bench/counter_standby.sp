* counter_standby.sp  test counter leakage with CLK stopped after reset
.include ../build/counter/vfc_counter.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supply and inputs
* ============================================================================
* FOUT is held low, as the macro holds it in power-down. VDDL ramps over
* 0.5 us, because a 50 ns ramp stopped the solver at slow_cold. Reset until
* 1.2 us, then four CLK cycles at 20 MHz, and CLK stays low from 1.4 us.
VDDLC vddlc 0 pwl(0 0 0.5u {vddl})
VFO   fout_src 0 0
RFO   fout_src fout 50
CWFOUT fout 0 20f
VRST  rst_src 0 pwl(0 0 1.2u 0 1.201u {vddl})
RRST  rst_src rst_n 50
VCLK  clk_src 0 pwl(0 0 1.1u 0 1.101u {vddl} 1.125u {vddl} 1.126u 0
+ 1.15u 0 1.151u {vddl} 1.175u {vddl} 1.176u 0
+ 1.2u 0 1.201u {vddl} 1.225u {vddl} 1.226u 0
+ 1.25u 0 1.251u {vddl} 1.275u {vddl} 1.276u 0
+ 1.3u 0 1.301u {vddl} 1.325u {vddl} 1.326u 0
+ 1.35u 0 1.351u {vddl} 1.375u {vddl} 1.376u 0)
RCLK  clk_src clk 50

* ============================================================================
* Counter and its loads
* ============================================================================
XCNT  vddlc 0 clk rst_n 0 0 vddlc 0 fout sdo sfrm vfc_counter
CSDO  sdo  0 10f
CSFRM sfrm 0 10f

.option method=gear reltol=1e-4 trtol=1

.control
* Nothing switches after 1.4 us, so the step may grow to 20 ns.
save i(vddlc) v(sdo) v(sfrm)
tran 1n 3u 0 20n uic
meas tran iddlc avg i(vddlc) from=2.5u to=3u
let counter_leak_ua = -iddlc*1e6
print counter_leak_ua
.endc
.end
