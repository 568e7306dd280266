* transfer.sp  f(0.5 V) against the line from 0 Hz to f(1.0 V)
.include vfc_fixture.inc

* ---- FOUT load: the counter's toggle flip-flop -----------------------------
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* ---- input: 0.5 V, then 1.0 V ----------------------------------------------
VINS vin_src 0 pwl(0 0.5 12.5u 0.5 12.505u 1.0)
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
tran 0.5n 19.5u 0 5n uic
* f(0.5 V): three periods after the first 2 us, which end by 12 us at a full
* scale of 0.8 MHz (code 127 at typ)
meas tran ta when v(fout)=0.5 rise=1 td=2u
meas tran tb when v(fout)=0.5 rise=4 td=2u
* f(1.0 V): three periods from 1.5 us after the step
meas tran tc when v(fout)=0.5 rise=1 td=14u
meas tran td when v(fout)=0.5 rise=4 td=14u
let f_half_mhz = 3/(tb - ta)/1e6
let f_fs_mhz = 3/(td - tc)/1e6
let mid_err_pct_fs = (f_half_mhz - f_fs_mhz/2)/f_fs_mhz*100
print f_half_mhz f_fs_mhz mid_err_pct_fs
.endc
.end
