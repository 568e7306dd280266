* model_rin  Rin against the voltage across it for the error model
* ============================================================================
* model_rin.sp   Rin alone from 0.1 to 1.0 V, far end at VG = 0 V
* ============================================================================
VRX   rx 0 0.5
.include vfc_top.spice
.include trim_code.inc
VDDA  vdda 0 {vdd}
VDDL  vddl 0 {vddl}
XRIN  vdda vddl 0 rx 0 t6 t5 t4 t3 t2 t1 t0 vfc_rin
XTW   vddl t6 t5 t4 t3 t2 t1 t0 trim_word

.control
set num_threads=1
set numdgt=9
dc vrx 0.1 1.0 0.1
let rin = -v(rx)/i(vrx)

* print carries numdgt, echo only six digits
let rin_ohm_1 = rin[0]
let rin_ohm_2 = rin[1]
let rin_ohm_3 = rin[2]
let rin_ohm_4 = rin[3]
let rin_ohm_5 = rin[4]
let rin_ohm_6 = rin[5]
let rin_ohm_7 = rin[6]
let rin_ohm_8 = rin[7]
let rin_ohm_9 = rin[8]
let rin_ohm_10 = rin[9]
print rin_ohm_1 rin_ohm_2 rin_ohm_3 rin_ohm_4 rin_ohm_5 rin_ohm_6 rin_ohm_7 rin_ohm_8 rin_ohm_9 rin_ohm_10
.endc
.end
