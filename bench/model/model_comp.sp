* model_comp  comparator delay at 10 mV overdrive for the error model
* ============================================================================
* model_comp.sp   falling trip point of VINT, then a step beyond it
* ============================================================================
.param step_low=0.98

* ---- supplies, bias and reference ------------------------------------------
VDDA  vdda 0 pwl(0 0 50n {vdd})
VREFS vref_src 0 pwl(0 0 50n 1.0)
RREF  vref_src vref 50
XB    vdda 0 iba ibc ibo ibs 0 vdda vfc_bias
XDA   iba iba vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDS   ibs ibs vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VDDL  vddl 0 pwl(0 0 50n {vddl})

* ---- VINT: a 40 mV/us fall through the threshold, or a step ----------------
VRAMP ramp 0 pwl(0 1.06 0.5u 1.06 2.5u 0.98 3u 0.98)
VSTEP step 0 pwl(0 1.10 1u 1.10 1.002u {step_low} 2u {step_low})
VSEL  sel 0 0
BIN   vint_src 0 v = v(sel) > 0.5 ? v(step) : v(ramp)
RIN   vint_src vint 50

* ---- comparator loaded by the one-shot -------------------------------------
XCMP  vdda 0 vref vint ibc cmp 0 vdda vfc_comp
XOS   vdda 0 cmp vref ibo ph1 ph2 ph3 fout_hv 0 vdda vfc_oneshot
CP1   ph1 0 60f
CP2   ph2 0 60f
CP3   ph3 0 40f
XLS   vdda vddl 0 fout_hv fout vfc_ls
CFO   fout 0 20f

.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(vdda) v(vint) v(cmp)
tran 1n 3u 0 5n
meas tran vdda_run find v(vdda) at=0.4u
let half = vdda_run/2
set halfway = "$&half"
let vlo = -1
meas tran vlo find v(vint) when v(cmp)=$&half rise=1
if vlo > 0.9
  set vtrip = "$&vlo"
  let level = vlo - 0.010
  alterparam step_low = $&level
  reset
  alter vsel dc = 1
  tran 0.1n 2u 0 1n
  let tpd = -1
  meas tran tpd trig v(vint) val=1.0 fall=1 targ v(cmp) val=$halfway rise=1
  if tpd > 0
    set numdgt=9
    let trip_mv = $vtrip*1000
    let tpd_ns = tpd*1e9
    print trip_mv tpd_ns
  end
end
.endc
.end
