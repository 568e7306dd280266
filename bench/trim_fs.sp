* trim_fs  whole circuit at full scale at one trim code
* ============================================================================
* trim_fs.sp   full-scale frequency at VIN = 1.0 V and one trim code
* ============================================================================
.include vfc_top.spice
.param code=64

* ---- supplies and reference ------------------------------------------------
VDDA  vdda 0 pwl(0 0 200n {vdd})
VDDL  vddl 0 pwl(0 0 200n {vddl})
VREFS vref_src 0 pwl(0 0 200n 1.0)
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

* ---- trim code -------------------------------------------------------------
.param tb6={floor(code/64)}
.param tb5={floor(code/32) - 2*floor(code/64)}
.param tb4={floor(code/16) - 2*floor(code/32)}
.param tb3={floor(code/8) - 2*floor(code/16)}
.param tb2={floor(code/4) - 2*floor(code/8)}
.param tb1={floor(code/2) - 2*floor(code/4)}
.param tb0={code - 2*floor(code/2)}
VTR6  trim6 0 pwl(0 0 200n {vddl*tb6})
VTR5  trim5 0 pwl(0 0 200n {vddl*tb5})
VTR4  trim4 0 pwl(0 0 200n {vddl*tb4})
VTR3  trim3 0 pwl(0 0 200n {vddl*tb3})
VTR2  trim2 0 pwl(0 0 200n {vddl*tb2})
VTR1  trim1 0 pwl(0 0 200n {vddl*tb1})
VTR0  trim0 0 pwl(0 0 200n {vddl*tb0})

* ---- macro and FOUT load: the counter's toggle flip-flop -------------------
XDUT  vdda 0 vddl vin vref tsel0 tsel1 pd fout trim6 trim5 trim4 trim3 trim2 trim1 trim0 vfc
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFO  fout 0 20f

* VINT starts at the working level, because from a rail it takes over 20 us
* to reach the threshold. The ramps take 200 ns as in bench/vfc_fixture.inc.
.ic v(xdut.vint)=1.06 v(xdut.vg)=0
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(fout)
tran 0.5n 5.5u 0 5n uic

* Two periods from the first FOUT edge after 1.5 us, which at 0.75 to
* 1.35 MHz is the second edge or a later one. The first period after the
* start is up to 37% short (fast_hot), and the second is within 10 ppm of the
* settled period at the three corners. The third rise after 1.5 us comes by
* 5.5 us down to 0.75 MHz.
let ta = -1
let tm = -1
let tb = -1
meas tran ta when v(fout)=0.5 rise=1 td=1.5u
meas tran tm when v(fout)=0.5 rise=2 td=1.5u
meas tran tb when v(fout)=0.5 rise=3 td=1.5u

* the two periods must agree within 100 ppm, or the loop had not settled
let settled = abs((tm - ta) - (tb - tm)) lt 1e-4*(tb - ta)/2
if (ta > 1.5u) & (tm > ta) & (tb > tm) & settled
  set numdgt=9
  let f_fs_mhz = 2/(tb - ta)/1e6
  print f_fs_mhz
end
.endc
.end
