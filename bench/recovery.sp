* recovery.sp  TSEL 01 to 10 with VINT starting at the upper rail
.include vfc_fixture.inc

* ---- FOUT load: the counter's toggle flip-flop -----------------------------
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* ---- sequence --------------------------------------------------------------
* TSEL = 01 until 3 us; then TSEL = 10 with VIN at 0 V.
* A positive VG offset drives VINT to the upper rail over milliseconds while the
* input is tied to VSS. The bench puts the charge in faster: IPARK draws 30 uA
* out of VG from 0.2 us, for as long as it takes to lift VINT from about 0.9 V
* to 0.1 V above VDDA. VINT clips at the amplifier's highest output and the
* rest of the charge leaves VG below 0 V at the change, which is more charge
* to remove than a real offset leaves. vint_park and vg_park print the start.
VINS vin_src 0 0
RVIN vin_src vin 50
.param tpark={(vdd + 0.1 - 0.9)*20p/30u}
IPARK xdut.vg 0 pwl(0 0 0.2u 0 0.21u 30u {0.21u + tpark} 30u {0.22u + tpark} 0)
VTS0 tsel0_src 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 pwl(0 0 3u 0 3.005u {vdd})
RTS1 tsel1_src tsel1 50
.ic v(xdut.vint)=1.06 v(xdut.vg)=0

.control
* The change is at 3 us; vfcmeasure.py settle reads the pulse train. It
* needs six settled periods after the edge it reports, so the 38.5 us record
* reads a settling of up to 28 us at slow_cold, which settles in 25 us. A
* later settling fails the measurement, and the row with it.
save v(fout) v(xdut.vint) v(xdut.vg)
* The maximum step is 5 ns in place of the 2 ns of doc/notes/30. It ran
* through at every corner with the figures of 2 ns (doc/notes/155).
tran 0.5n 38.5u 0 5n uic
meas tran vint_park find v(xdut.vint) at=2.9u
meas tran vg_park find v(xdut.vg) at=2.9u
set wr_singlescale
set wr_vecnames
wrdata recovery.dat v(fout) v(xdut.vint)
.endc
.end
