* wakeup.sp  PD asserted within a packet, then released at full scale
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supplies, reference and input
* ============================================================================
VDDA  vdda 0 pwl(0 0 50n {vdd})
VDDL  vddl 0 pwl(0 0 50n {vddl})
VREFS vref_src 0 pwl(0 0 50n 1.0)
RREF  vref_src vref 50
VINS  vin_src 0 1.0
RVIN  vin_src vin 50
VTS0  tsel0_src 0 0
RTS0  tsel0_src tsel0 50
VTS1  tsel1_src 0 0
RTS1  tsel1_src tsel1 50

* ============================================================================
* PD from a flip-flop clocked by FOUT
* ============================================================================
* Armed at 1.5 us, the flip-flop raises PD at the next FOUT rise, so PD comes
* with a packet whatever the corner's frequency. Its reset takes PD low again
* at 4 us, the wake-up.
VPDR pd_rst_src 0 pwl(0 0 1.5u 0 1.501u {vddl} 4u {vddl} 4.001u 0)
RPDR pd_rst_src pd_rst 50
XPDF pd_q pd_qn fout vddl pd_rst vddl 0 sg13g2_dfrbp_1
CPDQ pd_qn 0 5f
RPD  pd_q pd 50

* ============================================================================
* Macro and FOUT load
* ============================================================================
XDUT  vdda 0 vddl vin vref tsel0 tsel1 pd fout vddl 0 0 0 0 0 0 vfc
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* same start and solver settings as the whole-circuit fixture (doc/notes/30)
.ic v(xdut.vint)=1.06 v(xdut.vg)=0
.option method=gear reltol=1e-4 trtol=1

.control
save v(vdda) v(pd) v(fout) v(xdut.pdh) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
+ v(xdut.vint) v(xdut.xbias.nb)
tran 0.5n 20u 0 2n uic

* where in the packet power-down came, for the log
meas tran vdda_run find v(vdda) at=1u
let half = vdda_run/2
meas tran t_pd when v(pd)=0.5 rise=1 td=1u
meas tran t_pdh when v(xdut.pdh)=$&half rise=1
meas tran t_ph2 when v(xdut.ph2)=$&half rise=1 td=1.5u
meas tran t_ph2_off when v(xdut.ph2)=$&half fall=1 td=1.5u
let pd_delay_ns = (t_pdh - t_pd)*1e9
let pdh_in_packet_ns = (t_pdh - t_ph2)*1e9
let ph2_cut_ns = (t_ph2_off - t_ph2)*1e9
meas tran ph1_pd find v(xdut.ph1) at=3.9u
meas tran ph2_pd find v(xdut.ph2) at=3.9u
meas tran ph3_pd find v(xdut.ph3) at=3.9u
meas tran fout_pd find v(fout) at=3.9u
meas tran vint_release find v(xdut.vint) at=4u
print pd_delay_ns pdh_in_packet_ns ph2_cut_ns

* vfcmeasure.py settle reads the pulse train from the release at 4 us
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(fout) v(xdut.vint)
.endc
.end
