* supply.sp  analog and logic supply current at full scale
.include vfc_fixture.inc
.include ../build/counter/vfc_counter.spice

* ---- input at full scale ---------------------------------------------------
VINS vin_src 0 1.0
RVIN vin_src vin 50
VTS0 tsel0_src 0 0
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 0
RTS1 tsel1_src tsel1 50

* ---- test counter at a 10 MHz clock, shortest window -----------------------
VCLK clk_src 0 pulse(0 {vddl} 20n 1n 1n 49n 100n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 0.3u 0 0.301u {vddl})
RRST rst_src rst_n 50
XCNT vddl 0 clk rst_n 0 0 vddl 0 fout sdo sfrm vfc_counter
CWFOUT fout 0 20f
CSDO sdo 0 10f
CSFRM sfrm 0 10f

* ---- start near the working point ------------------------------------------
* VINT would otherwise start from a rail, and reaching the threshold from
* VDDA takes over 20 us at full scale.
.ic v(xdut.vint)=1.06 v(xdut.vg)=0

* The counter's transistors make each time step about 12 times dearer, so the
* run is kept short. IDDA repeats to 1e-4 from the first FOUT period on
* (doc/notes/36), and is averaged over one whole FOUT period from the second
* FOUT rise. The first rise comes early, because the supply ramp lifts the
* trim gates' charge onto VG. IDDL is averaged over one whole counter window
* of 16 CLK cycles, from the CLK rise at 0.62 us, three cycles after the
* reset at 0.3 us, so that the window holds the same two FOUT rises.
.control
save i(vdda) i(vddl) v(fout)
tran 0.5n 2.4u 0 5n uic

meas tran ta when v(fout)=0.6 rise=2
meas tran tb when v(fout)=0.6 rise=3
meas tran idda avg i(vdda) from=$&ta to=$&tb
meas tran iddl avg i(vddl) from=0.62u to=2.22u
let idda_ua = -idda*1e6
let iddl_ua = -iddl*1e6
let idd_ua = idda_ua + iddl_ua
print idda_ua iddl_ua idd_ua
.endc
.end
