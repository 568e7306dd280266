* rin_vc  voltage coefficient of the input resistor
* ============================================================================
* rin_vc.sp  Rin alone from 0.1 to 1.0 V, far end at VG = 0 V
* ============================================================================
.include ../design/vfc.spice
.param vdd=3.3
VDDA vdda 0 {vdd}

* ---- Rin as at the top level -----------------------------------------------
VX x 0 0.1
XRIN vdda tvl 0 x 0 tvl 0 0 0 0 0 0 vfc_rin $ Rin at code 64, as at the top level
VTRL tvl 0 {vddl} $ TRIM6 high, the other bits low

.control
dc vx 0.1 1.0 0.1
let r = -v(x)/i(vx)
let r1 = r[0]
let r5 = r[4]
let r10 = r[9]
let dr_ppm = (r10 - r1)/r1*1e6
print r
let rin_kohm = r5/1000
echo "rin_kohm = $&rin_kohm"
echo "rin_change_ppm = $&dr_ppm"
.endc
.end
