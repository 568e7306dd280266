* model_noise  input-referred noise of the integrator front end in PH1
* ============================================================================
* model_noise.sp   .noise of Rin, the VIN gate and the amplifier
* ============================================================================
.include front_end.inc

* ---- supplies and phases, PH1 ----------------------------------------------
VDDA  vdda 0 {vdd}
VPH   vph 0 {vdd}
VREFS vref_src 0 1.0
RREF  vref_src vref 50
VW    work 0 1.06

* ---- front end with a DC servo on VIN --------------------------------------
* VAC is the input to which the noise is referred. The servo is a
* controlled source and adds no noise, and its DC gain of 10 acts far below
* the lowest frequency of the analysis.
XF    vdda vref vin vg vint x ct cb vph 0 0 ibos front_end
XOSD  ibos ibos vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
GSV   0 sv vint work 1e-5
CSV   sv 0 1
RSV   sv 0 1e6
BSV   xs 0 v = 0.3*tanh(v(sv)/0.3)
VAC   xs xa dc 0 ac 1
RSRC  xa vin 50
.nodeset v(vint)=1.06 v(sv)=0 v(vg)=0
* As in model_dc.sp: Newton's search lost this operating point once the
* switch's interlock and Cint reset were added, and a 1e13 ohm shunt on every
* node gives it its footing (doc/notes/153). Even counted as a resistor's
* thermal noise, its current noise at VG would be 0.02% of Rin's in amplitude
* (the square root of 402 kohm over 10 Tohm).
.option rshunt=1e13

* ---- Rin alone against 4kTR ------------------------------------------------
* The chain carries no DC current into RLN, so it shows its thermal noise
* alone: the flicker of its rhigh needs current (bench/chain_check.sp).
VRN   rn 0 dc 0.5 ac 1
XRN   vdda vddln 0 rn rno tn6 tn5 tn4 tn3 tn2 tn1 tn0 vfc_rin
VDDLN vddln 0 {vddl}
XTWN  vddln tn6 tn5 tn4 tn3 tn2 tn1 tn0 trim_word
RLN   rno 0 1e12

* KLU gives wrong .noise results, so the sparse solver is set here.
.option sparse

.control
set num_threads=1
set numdgt=9

* Rin alone: spot noise at 10 kHz
noise v(rno) vrn dec 10 1k 10k 1
setplot previous
let last = length(frequency) - 1
if abs(frequency[last]/10e3 - 1) < 1e-6
  let rin_nv = onoise_spectrum[last]*1e9
  echo "rin_alone_nv = $&rin_nv"
end

* front end: band of 1 Hz to 10 kHz, with each device's share at VINT
noise v(vint) vac dec 20 1 10k 1
print inoise_total onoise_total
print all > noise_terms.txt

* front end: spectrum for the gate-time estimate
noise v(vint) vac dec 20 0.1 100meg
set wr_singlescale
set wr_vecnames
setplot previous
wrdata noise_spectrum.dat inoise_spectrum
.endc
.end
