* testmode.sp  input tied to the reference and to ground
.include vfc_fixture.inc

* ---- FOUT load: the counter's toggle flip-flop -----------------------------
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* ---- sequence --------------------------------------------------------------
* 0 to 7.5 us: TSEL = 00, VIN = 1.0 V
* 7.5 to 14 us: TSEL = 10, VIN = 0 V, so only the reference tie can give full scale
* 14 us on: TSEL = 01, VIN = 1.0 V, so X must sit at ground with no VIN current
VINS vin_src 0 pwl(0 1.0 7.5u 1.0 7.505u 0 14u 0 14.005u 1.0)
RVIN vin_src vin 50
VTS0 tsel0_src 0 pwl(0 0 14u 0 14.005u {vdd})
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 pwl(0 0 7.5u 0 7.505u {vdd} 14u {vdd} 14.005u 0)
RTS1 tsel1_src tsel1 50

* ---- start near the working point ------------------------------------------
* VINT would otherwise start from a rail, and reaching the threshold from
* VDDA takes over 20 us at full scale.
.ic v(xdut.vint)=1.06 v(xdut.vg)=0

.control
save v(fout) v(xdut.x) i(vins)
tran 0.5n 17.5u 0 5n uic

* f with VIN = 1.0 V
meas tran ta when v(fout)=0.5 rise=1 td=2.5u
meas tran tb when v(fout)=0.5 rise=4 td=2.5u
let f_vin_mhz = 3/(tb - ta)/1e6

* f with the reference tie
meas tran tc when v(fout)=0.5 rise=1 td=9u
meas tran td when v(fout)=0.5 rise=4 td=9u
let f_ref_mhz = 3/(td - tc)/1e6
let ref_err_pct_fs = (f_ref_mhz - f_vin_mhz)/f_vin_mhz*100

* ground tie
meas tran xgnd avg v(xdut.x) from=15.5u to=17.5u
meas tran iin avg i(vins) from=15.5u to=17.5u
let x_gnd_mv = xgnd*1000
let iin_gnd_na = abs(iin)*1e9

print f_vin_mhz f_ref_mhz ref_err_pct_fs x_gnd_mv iin_gnd_na
.endc
.end
