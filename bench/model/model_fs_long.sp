* model_fs_long  model_fs with its 8.5 us record
* ============================================================================
* model_fs_long.sp   model_fs.sp before its record was shortened
* ============================================================================
.include vfc_top.spice
.include trim_code.inc

* ---- supplies and reference ------------------------------------------------
VDDA  vdda 0 pwl(0 0 50n {vdd})
VDDL  vddl 0 pwl(0 0 50n {vddl})
VREFS vref_src 0 pwl(0 0 50n 1.0)
RREF  vref_src vref 50

* ---- input 1.0 V, VIN selected ---------------------------------------------
VINS  vin_src 0 1.0
RVIN  vin_src vin 50
VTS0  tsel0_src 0 0
RTS0  tsel0_src tsel0 50
VTS1  tsel1_src 0 0
RTS1  tsel1_src tsel1 50
VPDS  pd_src 0 0
RPD   pd_src pd 50

* ---- macro at the trim code, FOUT load: the counter's toggle flip-flop -----
XDUT  vdda 0 vddl vin vref tsel0 tsel1 pd fout trim6 trim5 trim4 trim3 trim2 trim1 trim0 vfc
XTW   vddl trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_word
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFO  fout 0 20f

* VINT starts at the working level, because from a rail it takes over 20 us
* to reach the threshold.
.ic v(xdut.vint)=1.06 v(xdut.vg)=0
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(vdda) v(fout) v(xdut.vg) v(xdut.xsw.s4g)
tran 0.5n 8.5u 0 2n uic

* three periods from the first FOUT edge after 3 us
let ta = -1
let tb = -1
meas tran ta when v(fout)=0.5 rise=1 td=3u
meas tran tb when v(fout)=0.5 rise=4 td=3u
let vgop = -1
meas tran vgop find v(xdut.vg) when v(xdut.xsw.s4g)=0.8 fall=2 td=3u
meas tran vgavg avg v(xdut.vg) from=$&ta to=$&tb
if (ta > 3u) & (tb > ta) & (vgop > -0.1)
  set numdgt=9
  let f_fs_mhz = 3/(tb - ta)/1e6
  let vg_open_fs_mv = vgop*1000
  let vg_mean_fs_mv = vgavg*1000
  print f_fs_mhz vg_open_fs_mv vg_mean_fs_mv
end
.endc
.end
