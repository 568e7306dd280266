* wakeup_low.sp  long power-down at VIN = 0.1 V: Cint reset, then wake-up
.include wakeup_fixture.inc

* ============================================================================
* Input and power-down
* ============================================================================
* PD rises with VDDL, so the macro starts in power-down, as after a long one,
* and the reset discharges Cint from the .ic. PD falls at 2 us. A period is
* 10 us here, so the deck holds no run before power-down, and the settle
* measure takes the mean of the last two periods. Four settled periods after
* the climb end near 57 us, the climb taking up to 15 us.
VINS vin_src 0 0.1
RVIN vin_src vin 50
VPDS pd_src 0 pwl(0 0 200n {vddl} 2u {vddl} 2.001u 0)
RPD  pd_src pd 50

.control
save v(vdda) v(pd) v(fout) v(xdut.pdh) v(xdut.vint) v(xdut.vg)
* The maximum step is 5 ns in place of the 2 ns of doc/notes/30. It ran
* through at typ, the row's only corner, with the figures of 2 ns
* (doc/notes/155).
tran 0.5n 58u 0 5n uic

* what is left of Cint's charge at release
meas tran vint_end find v(xdut.vint) at=2u
meas tran vg_end find v(xdut.vg) at=2u
let vint_release_mv = vint_end*1000
let cint_release_mv = (vint_end - vg_end)*1000
print vint_release_mv cint_release_mv

set wr_singlescale
set wr_vecnames
wrdata wakeup_low.dat v(fout) v(xdut.vint) v(xdut.vg) v(xdut.pdh)
.endc
.end
