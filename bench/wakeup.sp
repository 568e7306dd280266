* wakeup.sp  PD within a packet, Cint reset, wake-up at full scale
.include wakeup_fixture.inc

* ============================================================================
* Input and PD from a flip-flop clocked by FOUT
* ============================================================================
* Armed at 5.6 us, the flip-flop raises PD at the next FOUT rise, so PD cuts a
* packet whatever the corner's frequency, after the five edges from 0.5 us that
* vfcmeasure.py wakeup needs for the period before power-down. Its reset takes
* PD low again at 8 us, at least 1.6 us later, when the Cint reset has settled.
VINS vin_src 0 1.0
RVIN vin_src vin 50
VPDR pd_rst_src 0 pwl(0 0 5.6u 0 5.601u {vddl} 8u {vddl} 8.001u 0)
RPDR pd_rst_src pd_rst 50
XPDF pd_q pd_qn fout vddl pd_rst vddl 0 sg13g2_dfrbp_1
CPDQ pd_qn 0 5f
RPD  pd_q pd 50

.control
* Four settled periods after the climb from the reset end before 21 us at
* slow_cold.
save v(vdda) v(pd) v(fout) v(xdut.pdh) v(xdut.ph2) v(xdut.vint) v(xdut.vg)
+ v(xdut.xamp.n1)
tran 0.5n 21u 0 2n uic

* where in the packet power-down came
meas tran vdda_run find v(vdda) at=1u
let half = vdda_run/2
meas tran t_pd when v(pd)=0.5 rise=1 td=1u
meas tran t_release when v(pd)=0.5 fall=1 td=$&t_pd
meas tran t_pdh when v(xdut.pdh)=$&half rise=1 td=$&t_pd
* the fall is counted from its own rise, so PH2 high at the arming can't pair
* the fall of one packet with the rise of the next
meas tran t_ph2 when v(xdut.ph2)=$&half rise=1 td=5.6u
meas tran t_ph2_off when v(xdut.ph2)=$&half fall=1 td=$&t_ph2
let pd_delay_ns = (t_pdh - t_pd)*1e9
let pdh_in_packet_ns = (t_pdh - t_ph2)*1e9
let ph2_cut_ns = (t_ph2_off - t_ph2)*1e9
let pd_hold_us = (t_release - t_pd)*1e6
print pd_delay_ns pdh_in_packet_ns ph2_cut_ns pd_hold_us

* Cint before power-down and what is left of its charge at release
meas tran vint_pd find v(xdut.vint) at=$&t_pd
meas tran vint_end find v(xdut.vint) at=$&t_release
meas tran vg_end find v(xdut.vg) at=$&t_release
let vint_pd_mv = vint_pd*1000
let cint_release_mv = (vint_end - vg_end)*1000
let vg_release_mv = vg_end*1000
print vint_pd_mv cint_release_mv vg_release_mv

* amplifier start against the first packet after release
* The output NMOS's gate n1 is back within 10% of its converting value when
* the amplifier holds VG again.
meas tran n1_run find v(xdut.xamp.n1) at=$&t_pd
let n1_held = 0.9*n1_run
meas tran t_n1 when v(xdut.xamp.n1)=$&n1_held rise=1 td=$&t_release
meas tran t_first when v(xdut.ph2)=$&half rise=1 td=$&t_release
let amp_start_ns = (t_n1 - t_release)*1e9
let first_packet_ns = (t_first - t_release)*1e9
let packet_margin_ns = (t_first - t_n1)*1e9
print amp_start_ns first_packet_ns packet_margin_ns

* VG in power-down, after release, and over both
meas tran vgmax_pd max v(xdut.vg) from=$&t_pd to=$&t_release
meas tran vgmin_pd min v(xdut.vg) from=$&t_pd to=$&t_release
meas tran vgmax_wake max v(xdut.vg) from=$&t_release to=21u
meas tran vgmin_wake min v(xdut.vg) from=$&t_release to=21u
let vg_pd_max_mv = vgmax_pd*1000
let vg_pd_min_mv = vgmin_pd*1000
let vg_wake_max_mv = vgmax_wake*1000
let vg_wake_min_mv = vgmin_wake*1000
let vg_max_mv = max(vgmax_pd, vgmax_wake)*1000
let vg_min_mv = min(vgmin_pd, vgmin_wake)*1000
print vg_pd_max_mv vg_pd_min_mv vg_wake_max_mv vg_wake_min_mv vg_max_mv vg_min_mv

set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(fout) v(pd) v(xdut.vint) v(xdut.vg)
.endc
.end
