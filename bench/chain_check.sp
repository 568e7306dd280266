* chain_check  rhigh, rppd and the Rin chain: tempco, voltage coefficient, noise
* ============================================================================
* chain_check.sp   Rin's chain at code 64 and its two materials alone
* ============================================================================
.include ../design/vfc.spice
.param ifs=2.5u
.param lref=1522u

* ---- supplies and code 64 --------------------------------------------------
VDDA  vdda 0 {vdd}
VDDL  vddl 0 {vddl}

* ---- full-scale current through each resistor, far end at 0 V --------------
* The current sources are noiseless and open, so the noise at each top node
* is the resistor's own, flicker included.
ICH   0 ch dc {ifs} ac 1
XCH   vdda vddl 0 ch 0 vddl 0 0 0 0 0 0 vfc_rin
IRH   0 rh dc {ifs}
XRH   rh 0 0 rhigh w=1u l=11.90u b=0
IRP   0 rp dc {ifs}
XRP   rp 0 0 rppd w=1u l=1044.77u b=0

* ---- rppd alone at the chain's resistance, for the noise -------------------
IREF  0 ref dc {ifs} ac 1
XREF  ref 0 0 rppd w=1u l={lref} b=0

* ---- chain from VIN to VG as in the macro ----------------------------------
VX    x 0 1.0
VVG   vg 0 0
XCV   vdda vddl 0 x vg vddl 0 0 0 0 0 0 vfc_rin

* ---- temperature, for 4kTR -------------------------------------------------
BTK   tk 0 v = temper
RTK   tk 0 1

.option sparse

.control
set num_threads=1
set numdgt=9
let boltzmann = 1.380649e-23
let ifs = @ich[dc]

* ---- rppd reference matched to the chain -----------------------------------
* rppd is linear in its length but for its heads, so two steps from
* 1522 um match it within a few ppm. Values that outlive a plot are kept in
* variables.
set lref = 1522e-6
repeat 3
  alterparam lref = $lref
  reset
  op
  let length_next = $lref*v(ch)/v(ref)
  set lref = "$&length_next"
end
let r_chain = v(ch)/ifs
let kelvin = v(tk) + 273.15
let r_chain_kohm = r_chain/1000
let r_ref_match_ppm = (v(ref)/v(ch) - 1)*1e6
let thermal = sqrt(4*boltzmann*kelvin*r_chain)
set thermal = "$&thermal"
echo "r_chain_kohm = $&r_chain_kohm"
echo "r_ref_match_ppm = $&r_ref_match_ppm"

* ---- noise at full-scale current, 1 Hz to 10 kHz ---------------------------
noise v(ch) ich dec 20 1 10k 1
set chain_band = "$&onoise_total"
setplot previous
let last = length(frequency) - 1
if abs(frequency[last]/10e3 - 1) < 1e-6
  let noise_chain_10k_nv = onoise_spectrum[last]*1e9
  let noise_4ktr_10k_nv = $thermal*1e9
  let noise_ratio_10k = onoise_spectrum[last]/$thermal
  echo "noise_chain_10k_nv = $&noise_chain_10k_nv"
  echo "noise_4ktr_10k_nv = $&noise_4ktr_10k_nv"
  echo "noise_ratio_10k = $&noise_ratio_10k"
end
noise v(ref) iref dec 20 1 10k 1
let noise_chain_uv = $chain_band*1e6
let noise_rppd_uv = onoise_total*1e6
let noise_band_ratio = $chain_band/onoise_total
echo "noise_chain_uv = $&noise_chain_uv"
echo "noise_rppd_uv = $&noise_rppd_uv"
echo "noise_band_ratio = $&noise_band_ratio"

* ---- voltage coefficient, VIN 0.05 to 1.0 V --------------------------------
dc vx 0.05 1.0 0.05
let current = -i(vx)
let r_all = v(x)/current
let r_high = (v(xcv.rm) - v(xcv.a))/current
let last = length(r_all) - 1
let vc_chain_ppm = (r_all[last]/r_all[0] - 1)*1e6
let vc_chain_span_ppm = (vecmax(r_all) - vecmin(r_all))/vecmin(r_all)*1e6
let vc_rhigh_ppm = (r_high[last]/r_high[0] - 1)*1e6
let vc_rhigh_span_ppm = (vecmax(r_high) - vecmin(r_high))/vecmin(r_high)*1e6
let v_rhigh_fs_mv = (v(xcv.rm)[last] - v(xcv.a)[last])*1000
echo "vc_chain_ppm = $&vc_chain_ppm"
echo "vc_chain_span_ppm = $&vc_chain_span_ppm"
echo "vc_rhigh_ppm = $&vc_rhigh_ppm"
echo "vc_rhigh_span_ppm = $&vc_rhigh_span_ppm"
echo "v_rhigh_fs_mv = $&v_rhigh_fs_mv"

* ---- tempco at -40, 27 and 85 C, last because it moves the temperature -----
setplot const
let chain = vector(3)
let rhigh = vector(3)
let rppd = vector(3)
let index = 0
foreach temperature -40 27 85
  option temp=$temperature
  op
  let const.chain[const.index] = v(ch)/ifs
  let const.rhigh[const.index] = v(rh)/ifs
  let const.rppd[const.index] = v(rp)/ifs
  let const.index = const.index + 1
end
setplot const

* slope: end to end; box: the span of the three over 125 K, never negative
foreach part chain rhigh rppd
  let r = $part
  let r_m40 = r[0]/1000
  let r_27 = r[1]/1000
  let r_85 = r[2]/1000
  let slope = (r[2] - r[0])/(r[1]*125)*1e6
  let box = (vecmax(r) - vecmin(r))/(r[1]*125)*1e6
  echo "r_{$part}_m40_kohm = $&r_m40"
  echo "r_{$part}_27_kohm = $&r_27"
  echo "r_{$part}_85_kohm = $&r_85"
  echo "tc_{$part}_slope_ppm = $&slope"
  echo "tc_{$part}_box_ppm = $&box"
end
.endc
.end
