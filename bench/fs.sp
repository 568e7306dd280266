* fs.sp  full-scale frequency, packet figures and over-range
.include vfc_fixture.inc

* ---- FOUT load: the counter's toggle flip-flop -----------------------------
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* ---- input: 1.0 V, then 1.2 V over range -----------------------------------
VINS vin_src 0 pwl(0 1.0 6.5u 1.0 6.505u 1.2)
RVIN vin_src vin 50
VTS0 tsel0_src 0 0
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 0
RTS1 tsel1_src tsel1 50

* ---- start near the working point ------------------------------------------
* VINT would otherwise start from a rail, and reaching the threshold from
* VDDA takes over 20 us at full scale.
.ic v(xdut.vint)=1.06 v(xdut.vg)=0

.control
save v(vdda) v(fout) v(xdut.vg) v(xdut.cb) v(xdut.ct) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.ph3) v(xdut.xsw.s4g) v(xdut.xsw.sen) v(xdut.cmp) v(xdut.vint)
tran 0.5n 12.5u 0 5n uic
* phase edges are read at half of this corner's VDDA
meas tran vdda_run find v(vdda) at=1.5u
let half = vdda_run/2
* S4 is off once its gate is below about 0.8 V with both ends near 0 V
let s4off = 0.8

* full scale: three periods from the first packet after 1.5 us, which is the
* second packet or a later one
meas tran ta when v(fout)=0.5 rise=1 td=1.5u
meas tran tb when v(fout)=0.5 rise=4 td=1.5u
let f_fs_mhz = 3/(tb - ta)/1e6

* packet figures over the same periods
meas tran vgop find v(xdut.vg) when v(xdut.xsw.s4g)=$&s4off fall=2 td=1.5u
meas tran vgmax max v(xdut.vg) from=$&ta to=$&tb
meas tran vgmin min v(xdut.vg) from=$&ta to=$&tb
meas tran cbmin min v(xdut.cb) from=$&ta to=$&tb
* T_os: the fall is counted from its own rise, so PH2 high at 1.5 us can't pair
* the fall of one packet with the rise of the next
meas tran t2on when v(xdut.ph2)=$&half rise=2 td=1.5u
meas tran t2off when v(xdut.ph2)=$&half fall=1 td=$&t2on

* non-overlap around the second packet, with the one-shot on the macro's bias
meas tran t1f when v(xdut.ph1)=$&half fall=2 td=1.5u
meas tran t2r when v(xdut.ph2)=$&half rise=1 td=$&t1f
meas tran t3f when v(xdut.ph3)=$&half fall=1 td=$&t2r
meas tran t1r when v(xdut.ph1)=$&half rise=1 td=$&t3f
let vg_open_mv = vgop*1000
let vg_max_mv = vgmax*1000
let vg_min_mv = vgmin*1000
let cb_min_mv = cbmin*1000
let tos_ns = (t2off - t2on)*1e9
let gap12_ns = (t2r - t1f)*1e9
let gap31_ns = (t1r - t3f)*1e9

* over range: the output must keep running at f_max
meas tran tc when v(fout)=0.5 rise=1 td=8u
meas tran td when v(fout)=0.5 rise=4 td=8u
let f_1v2_mhz = 3/(td - tc)/1e6
let f_ratio_1v2 = f_1v2_mhz/f_fs_mhz

print f_fs_mhz vg_open_mv vg_max_mv vg_min_mv cb_min_mv tos_ns f_1v2_mhz f_ratio_1v2 gap12_ns gap31_ns

* the packet waveforms, for doc/plots/plot_packet.py
set wr_singlescale
set wr_vecnames
wrdata fs_packet.dat v(fout) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.xsw.s4g)
+ v(xdut.xsw.sen) v(xdut.cmp) v(xdut.vg) v(xdut.cb) v(xdut.ct) v(xdut.vint)
.endc
.end
