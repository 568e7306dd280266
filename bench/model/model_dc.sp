* model_dc  amplifier gain, offset, GBW, Cref and leakage for the error model
* ============================================================================
* model_dc.sp   operating-point and small-signal parameters of the model
* ============================================================================
.include front_end.inc

* ---- supplies and phases, PH1 ----------------------------------------------
VDDA  vdda 0 {vdd}
VPH   vph 0 {vdd}
VREFS vref_src 0 1.0
RREF  vref_src vref 50
VW    work 0 1.06

* ---- front end in PH1 with a DC servo on VIN -------------------------------
* The servo holds VINT at the working level, so the operating point exists
* although the integrator has no DC feedback. Its small-signal source VAC is
* in series with VIN, which gives the amplifier's A(f) = -v(vint)/v(vg).
* The servo's DC gain of 10 holds VINT within 0.1 mV; a gain of 1e4 left the
* operating point unfound at slow_cold (doc/notes/71).
XF    vdda vref vin vg vint x ct cb vph 0 0 ibos front_end
XOSD  ibos ibos vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
GSV   0 sv vint work 1e-5
CSV   sv 0 1
RSV   sv 0 1e6
BSV   xs 0 v = 0.3*tanh(v(sv)/0.3)
VAC   xs xa dc 0 ac 1
RSRC  xa vin 50
.nodeset v(vint)=1.06 v(sv)=0 v(vg)=0
* Newton's search lost this operating point at typ once the switch's
* interlock and Cint reset were added, and the transient fallback stopped
* with VINT far from 1.06 V. A 1e13 ohm shunt on every node (0.3 pA at
* 3.3 V) gives it its footing; VG and the held VG of the leakage copy sit
* near 0 V, so their own shunts carry next to nothing (doc/notes/153).
.option rshunt=1e13

* ---- leakage into VG: the same front end with VG and VINT held -------------
XL    vdda vref vinl vgl vintl xl ctl cbl vph 0 0 ibosl front_end
XOSL  ibosl ibosl vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VINL  vinl 0 0
VHOLD vgl 0 0
VINTL vintl 0 1.06

* ---- Cref between its plates, in a biased amplifier ------------------------
VCT   cta 0 dc 1.0 ac 1
VCB   cba 0 0
* The amplifier is a follower, so that its operating point is well defined.
XACR  vdda 0 0 oaa oaa ibc cta cba vfc_amp
IBC   ibc 0 5u

.control
set num_threads=1
option abstol=1e-15

* offset at the working level, and leakage into VG held at 0 V
op
let vos_mv = v(vg)*1000
let m_vint = v(vint)
let leak_pa = i(vhold)*1e12
if abs(m_vint - 1.06) < 1e-3
  echo "vg_work_mv = $&vos_mv"
  echo "leak_pa = $&leak_pa"
end

* gain, GBW and Cref
ac dec 20 10 10meg
let a = -v(vint)/v(vg)
let amag = mag(a)
let ccb = mag(i(vcb))/(2*pi*frequency)
meas ac a_10 find amag at=10
meas ac a_1meg find amag at=1e6
meas ac cref_1meg find ccb at=1e6
let gain_db = db(a_10)
let gbw_mhz = a_1meg
let cref_pf = cref_1meg*1e12
echo "gain_db = $&gain_db"
echo "gain_dc = $&a_10"
echo "gbw_mhz = $&gbw_mhz"
echo "cref_pf = $&cref_pf"

* leakage at 85 C, last because it moves the temperature
option temp=85
op
let leak_hot_pa = i(vhold)*1e12
if abs(v(vint) - 1.06) < 1e-3
  echo "leak_85c_pa = $&leak_hot_pa"
end
.endc
.end
