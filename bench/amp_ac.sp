* amp_ac: vfc_amp open-loop gain and integrator loop gain in PH1 and PH2
* ============================================================================
* amp_ac.sp  integrator amplifier gain, GBW and phase margin
* ============================================================================
.include amp_fixture.inc

* ============================================================================
* supplies and phases
* ============================================================================
VDDA  vdda 0 {vdd}
VPH   vph 0 {vdd}
VW    work 0 {vwork}
VREF  vref_src 0 1.0
VA1   vamp1 0 {vdd}
VA2   vamp2 0 {vdd}
VA3   vamp3 0 {vdd}
VLOAD vload1 0 {vdd}

* PH1: Cref charged to VREF, away from VG
XF1   vdda vamp1 vload1 vref_src work vg1 oa1 vint1 vph 0 0 fixture
VT1   vint1 oa1 dc 0 ac 1
IT1   0 oa1 dc 0 ac 0

* PH2 with S3 and S4 closed, the heavier load
XF2   vdda vamp2 vdda vref_src work vg2 oa2 vint2 0 vph vph fixture
VT2   vint2 oa2 dc 0 ac 1
IT2   0 oa2 dc 0 ac 0

* PH2 with S4 and the slope sink only
XF3   vdda vamp3 vdda vref_src work vg3 oa3 vint3 0 vph 0 fixture
VT3   vint3 oa3 dc 0 ac 1
IT3   0 oa3 dc 0 ac 0

.nodeset v(vint1)=1.06 v(xf1.sv)=0 v(vg1)=0
.nodeset v(vint2)=1.06 v(xf2.sv)=0 v(vg2)=0
.nodeset v(vint3)=1.06 v(xf3.sv)=0 v(vg3)=0
* the interlock of the input selection starts from VIN selected
.nodeset v(xf1.xsw.selin)={vdd} v(xf1.xsw.selgnd)=0 v(xf1.xsw.selref)=0
.nodeset v(xf2.xsw.selin)={vdd} v(xf2.xsw.selgnd)=0 v(xf2.xsw.selref)=0
.nodeset v(xf3.xsw.selin)={vdd} v(xf3.xsw.selgnd)=0 v(xf3.xsw.selref)=0

.control
set num_threads=1
save vg1 oa1 vint1 vg2 oa2 vint2 vg3 oa3 vint3 xf1.ib_amp
save vt1#branch vt2#branch vt3#branch va1#branch vload#branch

* operating point
op
let m_vint = v(vint1)
let m_vint2 = v(vint2)
let m_vint3 = v(vint3)
let m_idd = -i(va1)*1e6
let m_iunit = -i(vload)*1e6
let m_vib = v(xf1.ib_amp)
echo "vint = $&m_vint"
echo "vint_ph2 = $&m_vint2"
echo "vint_ph2_sink = $&m_vint3"
echo "idd_ua = $&m_idd"
echo "iunit_ua = $&m_iunit"
echo "vib = $&m_vib"

* voltage injection
ac dec 20 10 1g
let a1 = -v(oa1)/v(vg1)
let tv1 = -v(oa1)/v(vint1)
let tv2 = -v(oa2)/v(vint2)
let tv3 = -v(oa3)/v(vint3)

* current injection
* T = (Tv Ti - 1)/(Tv + Ti + 2) combines the two runs (Middlebrook), where Ti is
* the current into the amplifier output over the current into the integrator.
alter vt1 acmag=0
alter vt2 acmag=0
alter vt3 acmag=0
alter it1 acmag=1
alter it2 acmag=1
alter it3 acmag=1
ac dec 20 10 1g
let il1 = -i(vt1)
let il2 = -i(vt2)
let il3 = -i(vt3)
let ti1 = (1 - il1)/il1
let ti2 = (1 - il2)/il2
let ti3 = (1 - il3)/il3
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
let a1db = db(ac1.a1)
let a1mag = mag(ac1.a1)

* loop gain in PH1 and PH2, for doc/plots/plot_loopgain.py
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat t1db t1ph t2db t2ph

* figures
* GBW is |A| at 1 MHz times 1 MHz, on the -20 dB/decade slope, because the
* Miller zero lifts |A| near unity gain and would overstate the ramp tracking.
let m_gain = -1000
let m_fu = -1
let m_gbw = -1
let m_f1 = -1
let m_f2 = -1
let m_f3 = -1
let m_p1 = -1000
let m_p2 = -1000
let m_p3 = -1000
meas ac m_gain find a1db at=10
meas ac m_fu when a1db=0 fall=1
meas ac m_gbw find a1mag at=1e6
meas ac m_f1 when t1db=0 fall=last
meas ac m_f2 when t2db=0 fall=last
meas ac m_f3 when t3db=0 fall=last
if m_f1 > 0
  meas ac m_p1 find t1ph at=m_f1
end
if m_f2 > 0
  meas ac m_p2 find t2ph at=m_f2
end
if m_f3 > 0
  meas ac m_p3 find t3ph at=m_f3
end

if m_gain > -1000
  echo "gain_db = $&m_gain"
end
if m_gbw > 0
  echo "gbw_mhz = $&m_gbw"
end
if m_fu > 0
  let m_fu = m_fu/1e6
  echo "fu_mhz = $&m_fu"
end
if m_p1 > -1000
  let m_pm1 = 180 + m_p1
  let m_fc1 = m_f1/1e6
  echo "fc_ph1_mhz = $&m_fc1"
  echo "pm_ph1_deg = $&m_pm1"
end
if m_p2 > -1000
  let m_pm2 = 180 + m_p2
  let m_fc2 = m_f2/1e6
  echo "fc_ph2_mhz = $&m_fc2"
  echo "pm_ph2_deg = $&m_pm2"
end
if m_p3 > -1000
  let m_pm3 = 180 + m_p3
  let m_fc3 = m_f3/1e6
  echo "fc_ph2_sink_mhz = $&m_fc3"
  echo "pm_ph2_sink_deg = $&m_pm3"
end
if m_p1 > -1000
  if m_p2 > -1000
    let m_pm = min(m_pm1, m_pm2)
    echo "pm_deg = $&m_pm"
  end
end
.endc
.end
