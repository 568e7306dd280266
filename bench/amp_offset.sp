* amp_offset: vfc_amp input offset at the integrator working level
* ============================================================================
* amp_offset.sp  input offset of the integrator amplifier, one sample
* ============================================================================
.include amp_fixture.inc

* ============================================================================
* supplies, amplifier in PH1
* ============================================================================
VDDA  vdda 0 {vdd}
VPH   vph 0 {vdd}
VW    work 0 {vwork}
VREF  vref_src 0 1.0

XF    vdda vdda vdda vref_src work vg vint vint vph 0 0 fixture
.nodeset v(vint)=1.06 v(xf.sv)=0 v(vg)=0
* The servo around the amplifier has a loop gain near 1e8, and Newton's
* search reached the operating point in only 12 of 50 samples once the
* switch's interlock and Cint reset were added; the transient fallback then
* stopped with VINT far from its target. A 1e13 ohm shunt on every node
* (0.3 pA at 3.3 V; VG sits at its offset, so its own shunt carries none)
* gives the search its footing and moved the offset by less than 20 nV in
* the samples tried (doc/notes/153).
.option rshunt=1e13

.control
set num_threads=1
save vg vint work
op
let m_vos = v(vg)*1000
let m_vint = v(vint)
echo "vint = $&m_vint"

* offset only where the servo holds VINT within 1 mV of its target
if abs(m_vint - v(work)) < 1e-3
  echo "vos_mv = $&m_vos"
end
.endc
.end
