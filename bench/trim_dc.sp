* trim_dc  Rin chain by DC at every trim code
* ============================================================================
* trim_dc.sp   Rin chain by DC at every trim code
* ============================================================================
.include ../design/vfc.spice
.param vdd=3.3
.param vddl=1.2

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VX   x    0 1.0
VVG  vg   0 0
VT6  t6 0 0
VT5  t5 0 0
VT4  t4 0 0
VT3  t3 0 0
VT2  t2 0 0
VT1  t1 0 0
VT0  t0 0 0
XR vdda vddl 0 x vg t6 t5 t4 t3 t2 t1 t0 vfc_rin

.control
set num_threads=1
set numdgt=10
op
let vl0 = v(vddl)
set vl = "$&vl0"
set code = 0
let c = 0
while c < 128
  let b0 = floor(c/1) - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64) - 2*floor(c/128)
  let d0 = b0*$vl
  alter vt0 dc = d0
  let d1 = b1*$vl
  alter vt1 dc = d1
  let d2 = b2*$vl
  alter vt2 dc = d2
  let d3 = b3*$vl
  alter vt3 dc = d3
  let d4 = b4*$vl
  alter vt4 dc = d4
  let d5 = b5*$vl
  alter vt5 dc = d5
  let d6 = b6*$vl
  alter vt6 dc = d6
  dc vx 0.05 1.0 0.475
  * the bits again, in the sweep's plot
  let c = $code
  let b0 = floor(c/1) - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64) - 2*floor(c/128)
  let ix = -i(vx)
  let r = v(x)/ix
  * closed gates: bit low; their drop over the current
  let g0 = (1 - b0)*(v(xr.xtrim.n1) - v(vg))
  let g1 = (1 - b1)*(v(xr.xtrim.n2) - v(xr.xtrim.n1))
  let g2 = (1 - b2)*(v(xr.xtrim.n3) - v(xr.xtrim.n2))
  let g3 = (1 - b3)*(v(xr.xtrim.n4) - v(xr.xtrim.n3))
  let g4 = (1 - b4)*(v(xr.xtrim.n5) - v(xr.xtrim.n4))
  let g5 = (1 - b5)*(v(xr.xtrim.n6) - v(xr.xtrim.n5))
  let g6 = (1 - b6)*(v(xr.a) - v(xr.xtrim.n6))
  let ron = (g0 + g1 + g2 + g3 + g4 + g5 + g6)/ix
  * what the chain loses to its wells and substrate
  let leak = ix - i(vvg)
  * levels 1 to 3: 0.05, 0.525 and 1.0 V across the chain
  let rk = r[0]
  let gk = ron[0]
  let r1_$code = rk
  print r1_$code
  let ron1_$code = gk
  print ron1_$code
  let rk = r[1]
  let gk = ron[1]
  let r2_$code = rk
  print r2_$code
  let ron2_$code = gk
  print ron2_$code
  let rk = r[2]
  let gk = ron[2]
  let r3_$code = rk
  print r3_$code
  let ron3_$code = gk
  print ron3_$code
  let lk = leak[2]
  let leak_$code = lk
  print leak_$code
  let c = c + 1
  set code = "$&c"
  destroy all
  let c = $code
end
.endc
.end
