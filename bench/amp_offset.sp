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
