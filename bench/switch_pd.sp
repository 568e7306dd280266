* switch_pd.sp  switches in power-down, asserted in the middle of a packet
.include ../design/vfc_switch.spice
.include ../design/vfc_bias.spice
.include ../design/vfc_amp.spice
.include ../design/vfc.spice
.param vdd=3.3

* ---- supplies and reference ------------------------------------------------
* The switches have their own supply source, so that their current reads
* apart from the bias and the amplifier.
VDDA  vdda     0 {vdd}
VDDSW vddsw    0 {vdd}
VREFS vref_src 0 1.0
RREF  vref_src vref 50
VINS  vin_src  0 1.0
RVIN  vin_src  vin 50

* ---- packet, then power-down ----------------------------------------------
* PH2 and PH3 stay high after PDH rises, so the switches alone must open S4.
VP1  ph1_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
RP1  ph1_src ph1 50
VP2  ph2_src 0 pwl(0 0 2.02u 0 2.025u {vdd})
RP2  ph2_src ph2 50
VP3  ph3_src 0 pwl(0 0 2.08u 0 2.085u {vdd})
RP3  ph3_src ph3 50
VPDH pdh_src 0 pwl(0 0 2.1u 0 2.105u {vdd})
RPDH pdh_src pdh 50
VPDB pdb_src 0 pwl(0 {vdd} 2.1u {vdd} 2.105u 0)
RPDB pdb_src pdb 50

* ---- TSEL through 00, 10, 01 and 11 in power-down --------------------------
VTS0 tsel0_src 0 pwl(0 0 6u 0 6.005u {vdd})
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 pwl(0 0 4u 0 4.005u {vdd} 6u {vdd} 6.005u 0 8u 0 8.005u {vdd})
RTS1 tsel1_src tsel1 50

* ---- switches and their neighbours -----------------------------------------
XB   vdda 0 ib_amp ib_comp ib_os ib_sw pdh pdb vfc_bias
XL2  ib_comp ib_comp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3  ib_os ib_os vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSW  vddsw 0 vin vref x vg vint ct cb ph1 ph2 ph3 tsel0 tsel1 ib_sw pdh pdb vfc_switch
XRIN vdda tvl 0 x vg tvl 0 0 0 0 0 0 vfc_rin $ Rin at code 64, as at the top level
VTRL tvl 0 {vddl} $ TRIM6 high, the other bits low
XA   vdda 0 0 vg vint ib_amp ct cb vfc_amp
XCI1 vg vint cap_cmim w=57.7u l=57.7u
XCI2 vg vint cap_cmim w=57.7u l=57.7u
XCI3 vg vint cap_cmim w=57.7u l=57.7u
XCI4 vg vint cap_cmim w=57.7u l=57.7u
CWVG vg 0 20f
CWVI vint 0 20f

.option method=gear reltol=1e-4

.control
save v(x) v(xsw.s4g) v(xsw.sen) v(pdh) i(vins) i(vrefs) i(vddsw)
tran 1n 10u

* ---- S4 and the sink ------------------------------------------------------
meas tran s4g_on find v(xsw.s4g) at=2.095u
meas tran t_pdh when v(pdh)=1.5 rise=1
meas tran t_s4g when v(xsw.s4g)=0.3 fall=1 td=2.09u
meas tran s4g_pd max v(xsw.s4g) from=2.5u to=10u
meas tran sen_pd max v(xsw.sen) from=2.5u to=10u
let s4g_on_v = s4g_on
let s4g_off_ns = (t_s4g - t_pdh)*1e9
let s4g_pd_mv = s4g_pd*1000
let sen_pd_mv = sen_pd*1000

* ---- X and the pins, one window per TSEL code -------------------------------
let xabs = abs(v(x))
let iin = abs(i(vins))
let iref = abs(i(vrefs))
meas tran x00 max xabs from=3u to=4u
meas tran x10 max xabs from=5u to=6u
meas tran x01 max xabs from=7u to=8u
meas tran x11 max xabs from=9u to=10u
meas tran iin00 avg iin from=3u to=4u
meas tran iin10 avg iin from=5u to=6u
meas tran iin01 avg iin from=7u to=8u
meas tran iin11 avg iin from=9u to=10u
meas tran iref00 avg iref from=3u to=4u
meas tran iref10 avg iref from=5u to=6u
meas tran iref01 avg iref from=7u to=8u
meas tran iref11 avg iref from=9u to=10u
meas tran isw avg i(vddsw) from=9u to=10u
let x_pd_mv = max(max(x00, x10), max(x01, x11))*1000
let iin_pd_na = max(max(iin00, iin10), max(iin01, iin11))*1e9
let iref_pd_na = max(max(iref00, iref10), max(iref01, iref11))*1e9
let isw_pd_ua = abs(isw)*1e6

print s4g_on_v s4g_off_ns s4g_pd_mv sen_pd_mv x_pd_mv iin_pd_na iref_pd_na isw_pd_ua
.endc
.end
