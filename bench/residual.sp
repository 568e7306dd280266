* residual  packet and input terms of the transfer bow at three levels
* ============================================================================
* residual.sp  per-level input current, packet charge and VG at S4 opening
* ============================================================================
.include vfc_fixture.inc

* ---- FOUT load: the counter's toggle flip-flop -----------------------------
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* ---- input: 0.2, 0.6 and 1.0 V, each for 6.5 periods at 0.75 MHz full scale
VINS vin_src 0 pwl(0 0.2 43.33u 0.2 43.335u 0.6 57.78u 0.6 57.785u 1.0 66.45u 1.0)
RVIN vin_src vin 50
VTS0 tsel0_src 0 0
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 0
RTS1 tsel1_src tsel1 50
.ic v(xdut.vint)=1.06 v(xdut.vg)=0

.control
save v(vdda) v(fout) v(vref) i(vins) v(xdut.vg) v(xdut.ct) v(xdut.cb) v(xdut.ph1)
+ v(xdut.xsw.s4g)
tran 0.5n 66.45u 0 2n uic
meas tran vdda_run find v(vdda) at=4u
let half = vdda_run/2
let s4off = 0.8

* Each level skips its first packet; f, the mean input current and VREF come
* from three whole FOUT periods, the packet terms from the mean of the second
* to fourth packets.
let starts = vector(3)
let starts[0] = 0.2u
let starts[1] = 43.335u
let starts[2] = 57.785u
let freq = 0*vector(3)
let iin = 0*vector(3)
let vgopen = 0*vector(3)
let vplate = 0*vector(3)
let vrefavg = 0*vector(3)
let found = 0
let k = 0
repeat 3
  let td = starts[k]
  let ta = -1
  let tb = -1
  meas tran ta when v(fout)=0.5 rise=2 td=$&td
  meas tran tb when v(fout)=0.5 rise=5 td=$&td
  meas tran iavg avg i(vins) from=$&ta to=$&tb
  meas tran vra avg v(vref) from=$&ta to=$&tb
  if (ta > td) & (tb > ta)
    let found = found + 1
  end
  let freq[k] = 3/(tb - ta)
  let iin[k] = -iavg
  let vrefavg[k] = vra
  let n = 2
  repeat 3
    let vgop = -1
    let vct = -1
    meas tran vgop find v(xdut.vg) when v(xdut.xsw.s4g)=$&s4off fall=$&n td=$&td
    meas tran vct find v(xdut.ct) when v(xdut.ph1)=$&half fall=$&n td=$&td
    meas tran vcb find v(xdut.cb) when v(xdut.ph1)=$&half fall=$&n td=$&td
    if (vgop > -0.1) & (vct > 0)
      let found = found + 1
    end
    let vgopen[k] = vgopen[k] + vgop/3
    let vplate[k] = vplate[k] + (vct - vcb)/3
    let n = n + 1
  end
  let k = k + 1
end

* nothing is printed unless every window and packet was found
* Figures at 1.0 V, and each level's departure from proportion to VIN in ppm
* of its own value: f against VIN, the input current against VIN, the packet
* charge (input current over f), and the parts of the packet from VG at S4
* opening and from the plate voltage at S1 opening
if found = 12
set numdgt=9
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = 0.6
let levels[2] = 1.0
let q = iin/freq
let f_fs_hz = freq[2]
let q_fs_fc = q[2]*1e15
let vg_open_fs_mv = vgopen[2]*1000
let vplate_fs_v = vplate[2]
let vref_drop_fs_mv = (vrefavg[2] - 1.0)*1000
let f_ppm = ((freq/levels)/freq[2] - 1)*1e6
let iin_ppm = ((iin/levels)/iin[2] - 1)*1e6
let q_ppm = (q/q[2] - 1)*1e6
let vg_ppm = (vgopen - vgopen[2])/(vplate[2] + vgopen[2])*1e6
let plate_ppm = (vplate - vplate[2])/(vplate[2] + vgopen[2])*1e6
let f_ppm_02 = f_ppm[0]
let f_ppm_06 = f_ppm[1]
let iin_ppm_02 = iin_ppm[0]
let iin_ppm_06 = iin_ppm[1]
let q_ppm_02 = q_ppm[0]
let q_ppm_06 = q_ppm[1]
let vg_ppm_02 = vg_ppm[0]
let vg_ppm_06 = vg_ppm[1]
let plate_ppm_02 = plate_ppm[0]
let plate_ppm_06 = plate_ppm[1]
let vg_open_mv_02 = vgopen[0]*1000
let vg_open_mv_06 = vgopen[1]*1000
print f_fs_hz q_fs_fc vg_open_fs_mv vplate_fs_v vref_drop_fs_mv
print vg_open_mv_02 vg_open_mv_06
print f_ppm_02 f_ppm_06 iin_ppm_02 iin_ppm_06 q_ppm_02 q_ppm_06
print vg_ppm_02 vg_ppm_06 plate_ppm_02 plate_ppm_06
end
.endc
.end
