* stuck_dump.sp  loop restarted from the state of a stopped dump phase
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

* ============================================================================
* Supplies, reference and input at full scale
* ============================================================================
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VREFS vref_src 0 1.0
RREF  vref_src vref 50
VINS  vin_src 0 1.0
RVIN  vin_src vin 50
VTS0  tsel0_src 0 0
RTS0  tsel0_src tsel0 50
VTS1  tsel1_src 0 0
RTS1  tsel1_src tsel1 50
VPDS  pd_src 0 0
RPD   pd_src pd 50

XDUT vdda 0 vddl vin vref tsel0 tsel1 pd fout vddl 0 0 0 0 0 0 vfc
CWFOUT fout 0 20f

* ============================================================================
* State at the stop
* ============================================================================
* The reltol=1e-3 copy of the supply deck without the counter stopped with
* "timestep too small" at 0.824 us, at the end of a dump phase. A is set, H is
* not, CT has passed the 0.6 x VREF tap and ZO is halfway through its flip.
* The operating point is solved with these nodes held.
.ic
+ v(xdut.vint)         = 1.063
+ v(xdut.vg)           = 0
+ v(xdut.cmp)          = 0
+ v(xdut.xos.ct)       = 0.6656
+ v(xdut.ph1)          = 0
+ v(xdut.ph2)          = 3.3
+ v(xdut.ph3)          = 3.3
+ v(xdut.xos.a)        = 3.3
+ v(xdut.xos.ab)       = 0
+ v(xdut.xos.h)        = 0
+ v(xdut.xos.hb)       = 3.3
+ v(xdut.xos.sa)       = 0
+ v(xdut.xos.ra)       = 0
+ v(xdut.xos.sh)       = 0
+ v(xdut.xos.c3)       = 3.3
+ v(xdut.xos.cosb)     = 3.144
+ v(xdut.xos.dump)     = 3.3
+ v(xdut.xos.enb)      = 0
+ v(xdut.xos.rstg)     = 0
+ v(xdut.xos.trigb)    = 3.3
+ v(xdut.xos.z3)       = 3.295
+ v(xdut.xos.zo)       = 1.129
+ v(xdut.xos.d1)       = 0
+ v(xdut.xos.d2)       = 3.3
+ v(xdut.xos.d3)       = 3.3
+ v(xdut.xos.rm)       = 0.8684
+ v(xdut.xos.rt)       = 0.9972
+ v(xdut.xos.tos)      = 0.6003
+ v(xdut.xos.t3r)      = 0.3507
+ v(xdut.xos.e3)       = 3.294
+ v(xdut.xos.eo)       = 3.289
+ v(xdut.xos.l1)       = 3.3
+ v(xdut.xos.l2)       = 0
+ v(xdut.xos.l3)       = 0
+ v(xdut.xos.x3)       = 0
+ v(xdut.xos.y3)       = 0.7479
+ v(xdut.xos.xo)       = 0.5447
+ v(xdut.xos.yo)       = 0.7124
+ v(xdut.ct)           = 0
+ v(xdut.cb)           = 0

.option method=gear reltol=1e-4 trtol=1

.control
save v(fout) v(xdut.vint) v(xdut.xos.ct) v(xdut.xos.a) v(xdut.xos.h)
tran 0.5n 3u 0 2n

* the loop runs on if FOUT keeps pulsing at full scale
meas tran t1 when v(fout)=0.6 rise=1
meas tran t3 when v(fout)=0.6 rise=3
let t_first_ns = t1*1e9
let f_mhz = 2/(t3 - t1)/1e6
print t_first_ns f_mhz
.endc
.end
