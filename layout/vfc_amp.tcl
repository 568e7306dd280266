# ============================================================================
# vfc_amp.tcl   integrator amplifier layout from the kit generators
# ============================================================================
# Run from an empty folder. A stale vfc_amp.mag there would be loaded instead
# of a new cell, without the generated subcells that it refers to.

drc off
units microns
load vfc_amp

# ============================================================================
# Rules and constants (um)
# ============================================================================
# wide-line spaces of M1.e, and of Mn.e for Metal2 to Metal5
set M1_WIDE_SPACE   0.22
set MN_WIDE_SPACE   0.24

set STRAP           0.80
set STRAP_PITCH     [expr {$STRAP + 2 * $MN_WIDE_SPACE + 0.5}]
set COLUMN_WIDTH    0.20
set VIA_SIZE        0.62
set VIA_ENDCAP      0.06
set LINE            0.60
set STUB            1.00
set SPACER_PITCH    0.38
set TOPVIA          1.00
set TOPPAD          2.00

# generator geometry, from the diffusion edge or the last column
set GATE_CONTACT    0.22
set RING_Y          0.67
set RING_X          0.59
set RING_WIDTH      0.16
set RING_GAP        0.185
set RING_OVERLAP    0.10
set RZ_CONTACT      0.24
set BRIDGE_REACH    0.56

# A wide supply stub on the ring must keep the wide-line space to the device
# metal inside, which the generator leaves only RING_GAP from the ring.
if {$RING_WIDTH - $RING_OVERLAP + $RING_GAP < $M1_WIDE_SPACE} {
    error "ring stubs break M1.e"
}

set CREF_UNIT       20.36
set CREF_GAP        1.00
set CC_SIDE         25.77
set RZ_LENGTH       25.0

# ============================================================================
# Drawing helpers
# ============================================================================
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via {type x y {width 0.62} {height 0.62}} {
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via with both metals grown past the cut box, so that every side is an endcap
proc via_pad {type x y} {
    global VIA_SIZE VIA_ENDCAP
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    set half [expr {$VIA_SIZE / 2.0 + $VIA_ENDCAP}]
    foreach metal $metals($type) {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    via $type $x $y
}

# via2 onto a generated diffusion column, whose Metal2 is 0.2 um wide
proc column_via {x y} {
    global COLUMN_WIDTH VIA_SIZE
    via via2 $x $y $COLUMN_WIDTH $VIA_SIZE
}

proc stack {x y types} {
    foreach type $types { via_pad $type $x $y }
}

proc port_label {name layer x y width height index} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Generate a device and move it so that its cell is centred on (x, y).
proc device {generator name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# x of diffusion column k in a strip of nf fingers centred on x0
proc column {x0 nf pitch k} {
    expr {$x0 + ($k - $nf / 2.0) * $pitch}
}

# x of finger j in the same strip
proc finger {x0 nf pitch j} {
    expr {$x0 + ($j + 0.5 - $nf / 2.0) * $pitch}
}

# ============================================================================
# Placement
# ============================================================================
# NMOS row with its p-tap rings, PMOS above with n-tap rings, capacitors right
set MIRROR_X 16.0 ;  set MIRROR_Y  6.0
set STAGE_X  36.0 ;  set STAGE_Y   9.0
set RZ_X     42.0 ;  set RZ_Y     14.0
set CC_X     60.0 ;  set CC_Y     14.0
set PAIR_X   16.0 ;  set PAIR_Y   22.0
set BIAS_X   27.0 ;  set BIAS_Y   36.0
set CREF_X   99.0 ;  set CREF_Y   22.0

# input pair, 12 fingers of 10/1 and a dummy at each end
device sg13_hv_pmos pair $PAIR_X $PAIR_Y w 10 l 1 nf 14 guard 1 conn_gates 0

# XMB, XM5 and XM7 in one strip of 4/2 fingers
device sg13_hv_pmos bias $BIAS_X $BIAS_Y w 4 l 2 nf 21 guard 1 conn_gates 0

# mirror XM3/XM4, 6/4 fingers with a dummy at each end
device sg13_hv_nmos mirror $MIRROR_X $MIRROR_Y w 6 l 4 nf 6 guard 1 conn_gates 0

# second stage XM6, two 12/1 fingers
device sg13_hv_nmos stage $STAGE_X $STAGE_Y w 12 l 1 nf 2 guard 1 conn_gates 0

# nulling resistor and Miller capacitor beside the second stage
device rppd rz $RZ_X $RZ_Y w 1 l $RZ_LENGTH bar 0 guard 0
device cap_cmim cc $CC_X $CC_Y w $CC_SIDE l $CC_SIDE

# Cref as a 2 x 2 array of equal units
set CREF_PITCH [expr {$CREF_UNIT + 1.2 + $CREF_GAP}]
set unit 0
foreach {dx dy} {-0.5 -0.5  0.5 -0.5  -0.5 0.5  0.5 0.5} {
    device cap_cmim cref$unit [expr {$CREF_X + $dx * $CREF_PITCH}] \
        [expr {$CREF_Y + $dy * $CREF_PITCH}] w $CREF_UNIT l $CREF_UNIT
    incr unit
}

# ============================================================================
# Input pair
# ============================================================================
# Columns d0..d14 carry DM DM T N1 T DM T N1 T DM T N1 T DM DM (T = TAIL).
# Fingers 2 3 6 7 10 11 are XM1 and 1 4 5 8 9 12 are XM2, a common centroid.
# The end dummies take DM on gate and both sides, so they are shorted and off.
# Their diffusion sits on DM, the low-impedance mirror node, because on N1 it
# would load the first stage's output and lower the second pole.
set nf 14
set pitch [expr {1 + $SPACER_PITCH}]
set n1_y   [expr {$PAIR_Y + $STRAP_PITCH}]
set dm_y   $PAIR_Y
set tail_y [expr {$PAIR_Y - $STRAP_PITCH}]
set top_y  [expr {$PAIR_Y + 5 + $GATE_CONTACT}]
set bot_y  [expr {$PAIR_Y - 5 - $GATE_CONTACT}]
set left   [expr {[column $PAIR_X $nf $pitch 0] - 0.4}]
set right  [expr {[column $PAIR_X $nf $pitch $nf] + 0.4}]

set pair_nets {DM DM TAIL N1 TAIL DM TAIL N1 TAIL DM TAIL N1 TAIL DM DM}
foreach net $pair_nets k [lsearch -all $pair_nets *] {
    set x [column $PAIR_X $nf $pitch $k]
    switch $net {
        N1   { column_via $x $n1_y }
        DM   { column_via $x $dm_y }
        TAIL { column_via $x $tail_y }
    }
}
hwire m3 $n1_y   $left $right $STRAP
hwire m3 $dm_y   $left $right $STRAP
hwire m3 $tail_y $left $right $STRAP

# gates: INP on the top contacts, INN on the bottom ones
set gate_right 30.0
hwire m3 $top_y $left $gate_right 0.4
hwire m3 $bot_y $left $gate_right 0.4
foreach j {2 3 6 7 10 11} { via via2 [finger $PAIR_X $nf $pitch $j] $top_y 0.2 0.2 }
foreach j {1 4 5 8 9 12} { via via2 [finger $PAIR_X $nf $pitch $j] $bot_y 0.2 0.2 }

# dummy gates to their outer column on Metal2
if {$pitch - $COLUMN_WIDTH / 2.0 - $BRIDGE_REACH < $MN_WIDE_SPACE} {
    error "dummy bridge breaks M2.e"
}
set outer0 [column $PAIR_X $nf $pitch 0]
set outer1 [column $PAIR_X $nf $pitch $nf]
rect m2 [expr {$outer0 - 0.1}] [expr {$PAIR_Y + 4.8}] [expr {$outer0 + $BRIDGE_REACH}] [expr {$PAIR_Y + 5.2}]
rect m2 [expr {$outer1 - $BRIDGE_REACH}] [expr {$PAIR_Y + 4.8}] [expr {$outer1 + 0.1}] [expr {$PAIR_Y + 5.2}]

# ============================================================================
# Bias strip
# ============================================================================
# d0 is XMB's drain (IB), d2 d4 d6 the tail, d8..d20 the output load,
# odd columns the VDDA sources.
set nf 21
set pitch [expr {2 + $SPACER_PITCH}]
set vdd_y  [expr {$BIAS_Y - 0.9}]
set drain_y [expr {$BIAS_Y + 0.9}]
set gate_y [expr {$BIAS_Y + 2 + $GATE_CONTACT}]

for {set k 1} {$k <= $nf} {incr k 2} {
    column_via [column $BIAS_X $nf $pitch $k] $vdd_y
}
for {set k 0} {$k <= 20} {incr k 2} {
    column_via [column $BIAS_X $nf $pitch $k] $drain_y
}
set bias_d0  [column $BIAS_X $nf $pitch 0]
set bias_d2  [column $BIAS_X $nf $pitch 2]
set bias_d6  [column $BIAS_X $nf $pitch 6]
set bias_d8  [column $BIAS_X $nf $pitch 8]
set bias_d20 [column $BIAS_X $nf $pitch 20]
set bias_d21 [column $BIAS_X $nf $pitch 21]
hwire m3 $vdd_y [expr {[column $BIAS_X $nf $pitch 1] - 0.4}] [expr {$bias_d21 + 2.8}] $STRAP
hwire m3 $drain_y [expr {$bias_d2 - 0.4}] [expr {$bias_d6 + 0.4}] $STRAP
hwire m3 $drain_y [expr {$bias_d8 - 0.4}] [expr {$bias_d20 + 0.4}] $STRAP

# gates joined on Metal3 over the top contacts, XMB's drain column tied in
vwire m3 $bias_d0 [expr {$drain_y - 0.4}] [expr {$gate_y + 0.2}] $LINE
hwire m3 $gate_y -0.5 [expr {[finger $BIAS_X $nf $pitch 20] + 0.3}] 0.4
for {set j 0} {$j < $nf} {incr j} { via via2 [finger $BIAS_X $nf $pitch $j] $gate_y 0.2 0.2 }

# ============================================================================
# Mirror
# ============================================================================
# Columns d0..d6 carry DM DM VSS N1 VSS DM DM: XM3 XM4 XM4 XM3 between dummies.
# Every gate is DM, the dummies included, which leaves them shorted and off.
set nf 6
set pitch [expr {4 + $SPACER_PITCH}]
set dm_mirror_y  [expr {$MIRROR_Y + 1.2}]
set n1_mirror_y  $MIRROR_Y
set vss_mirror_y [expr {$MIRROR_Y - 1.2}]
set mirror_gate_y [expr {$MIRROR_Y + 3 + $GATE_CONTACT}]

foreach k {0 1 5 6} { column_via [column $MIRROR_X $nf $pitch $k] $dm_mirror_y }
foreach k {2 4}     { column_via [column $MIRROR_X $nf $pitch $k] $vss_mirror_y }
set mirror_d0 [column $MIRROR_X $nf $pitch 0]
set mirror_d2 [column $MIRROR_X $nf $pitch 2]
set mirror_d3 [column $MIRROR_X $nf $pitch 3]
set mirror_d4 [column $MIRROR_X $nf $pitch 4]
set mirror_d6 [column $MIRROR_X $nf $pitch 6]
hwire m3 $dm_mirror_y [expr {$mirror_d0 - 0.4}] [expr {$mirror_d6 + 0.4}] $STRAP
hwire m3 $vss_mirror_y [expr {$mirror_d2 - 0.4}] [expr {$mirror_d4 + 0.4}] $STRAP

# gates joined over the top contacts, diode connection from d0
vwire m3 $mirror_d0 $dm_mirror_y [expr {$mirror_gate_y + 0.2}] $LINE
hwire m3 $mirror_gate_y [expr {$mirror_d0 - 0.3}] [expr {[finger $MIRROR_X $nf $pitch 5] + 0.3}] 0.4
for {set j 0} {$j < $nf} {incr j} { via via2 [finger $MIRROR_X $nf $pitch $j] $mirror_gate_y 0.2 0.2 }

# ============================================================================
# Second stage
# ============================================================================
set nf 2
set pitch [expr {1 + $SPACER_PITCH}]
set out_stage_y [expr {$STAGE_Y + 2.0}]
set vss_stage_y [expr {$STAGE_Y - 2.0}]
set stage_gate_y [expr {$STAGE_Y + 6 + $GATE_CONTACT}]
set stage_d0 [column $STAGE_X $nf $pitch 0]
set stage_d1 [column $STAGE_X $nf $pitch 1]
set stage_d2 [column $STAGE_X $nf $pitch 2]
column_via $stage_d0 $out_stage_y
column_via $stage_d2 $out_stage_y
column_via $stage_d1 $vss_stage_y
hwire m3 $stage_gate_y [expr {[finger $STAGE_X $nf $pitch 0] - 0.3}] [expr {[finger $STAGE_X $nf $pitch 1] + 0.3}] 0.4
foreach j {0 1} { via via2 [finger $STAGE_X $nf $pitch $j] $stage_gate_y 0.2 0.2 }
set cc_left [expr {$CC_X - $CC_SIDE / 2.0 - 0.6}]
hwire m3 $out_stage_y [expr {$stage_d0 - 0.4}] [expr {$cc_left - 1.0}] $STRAP

# ============================================================================
# Supplies
# ============================================================================
# VSS rail on Metal1 below the NMOS row, fed from the p-tap rings
set rail_y -1.5
hwire m1 $rail_y -0.5 40.0 1.5
set mirror_ring_bottom [expr {$MIRROR_Y - 3 - $RING_Y}]
set stage_ring_bottom  [expr {$STAGE_Y - 6 - $RING_Y}]
foreach x {5.0 27.0} { vwire m1 $x $rail_y [expr {$mirror_ring_bottom + $RING_OVERLAP}] $STUB }
vwire m1 $STAGE_X $rail_y [expr {$stage_ring_bottom + $RING_OVERLAP}] $STUB

# mirror and stage sources down to the rail
vwire m3 $mirror_d2 $vss_mirror_y $rail_y $LINE
stack $mirror_d2 $rail_y {via1 via2}
vwire m3 $stage_d1 [expr {$vss_stage_y + 0.4}] $rail_y $LINE
stack $stage_d1 $rail_y {via1 via2}

# VDDA: the pair ring joins the bias ring, the source strap reaches the ring
set pair_ring_top    [expr {$PAIR_Y + 5 + $RING_Y}]
set bias_ring_bottom [expr {$BIAS_Y - 2 - $RING_Y}]
foreach x {8.0 24.0} {
    vwire m1 $x [expr {$pair_ring_top - $RING_OVERLAP}] [expr {$bias_ring_bottom + $RING_OVERLAP}] $STUB
}
set bias_ring_right [expr {$bias_d21 + $RING_X}]
set vdd_tap [expr {$bias_d21 + 2.4}]
hwire m1 $vdd_y [expr {$bias_ring_right - $RING_OVERLAP}] [expr {$vdd_tap + 0.5}] $STUB
stack $vdd_tap $vdd_y {via1 via2}

# ============================================================================
# Signal routing
# ============================================================================
# TAIL: bias strip down to the pair on Metal4
set tail_x $bias_d2
vwire m4 $tail_x $tail_y $drain_y $LINE
stack $tail_x $drain_y via3
stack $tail_x $tail_y via3

# DM: pair to mirror
set dm_x 13.24
vwire m4 $dm_x $dm_mirror_y $dm_y $LINE
stack $dm_x $dm_y via3
stack $dm_x $dm_mirror_y via3

# N1: mirror d3, pair, second-stage gate and Rz through a Metal3 bus
set n1_bus_y 13.0
vwire m4 $mirror_d3 $n1_mirror_y $n1_y $LINE
stack $mirror_d3 $n1_mirror_y {via2 via3}
stack $mirror_d3 $n1_y via3
stack $mirror_d3 $n1_bus_y via3
hwire m3 $n1_bus_y [expr {$mirror_d3 - 0.3}] [expr {$RZ_X + 0.3}] $LINE
vwire m3 $STAGE_X $n1_bus_y [expr {$stage_gate_y + 0.2}] $LINE

set rz_bottom [expr {$RZ_Y - $RZ_LENGTH / 2.0 - $RZ_CONTACT}]
set rz_top    [expr {$RZ_Y + $RZ_LENGTH / 2.0 + $RZ_CONTACT}]
vwire m4 $RZ_X $rz_bottom $n1_bus_y $LINE
stack $RZ_X $n1_bus_y via3
stack $RZ_X $rz_bottom {via2 via3}

# OUT: bias load down to the second stage, on to Cc's bottom plate
set out_x 39.5
vwire m4 $out_x $out_stage_y $drain_y $LINE
stack $out_x $drain_y via3
stack $out_x $out_stage_y via3
set out_pad_x [expr {$cc_left - 1.5}]
rect m5 [expr {$out_pad_x - 0.7}] [expr {$out_stage_y - 2.0}] [expr {$cc_left + 0.3}] [expr {$out_stage_y + 2.0}]
vwire m4 $out_pad_x [expr {$out_stage_y - 0.31}] [expr {$out_stage_y + 0.31}] 1.4
stack $out_pad_x $out_stage_y {via3 via4}

# NZ: Rz top to Cc's top plate through a TopMetal1 tab
set nz_y 23.0
set nz_pad_x [expr {$cc_left - 1.5}]
set cc_top_left [expr {$CC_X - $CC_SIDE / 2.0 + 0.2}]
rect m6 [expr {$nz_pad_x - $TOPPAD / 2.0}] [expr {$nz_y - $TOPPAD / 2.0}] \
    [expr {$cc_top_left + 1.0}] [expr {$nz_y + $TOPPAD / 2.0}]
rect m5 [expr {$nz_pad_x - 0.7}] [expr {$nz_y - 0.7}] [expr {$nz_pad_x + 0.7}] [expr {$nz_y + 0.7}]
via via5 $nz_pad_x $nz_y $TOPVIA $TOPVIA
stack $nz_pad_x $nz_y via4
hwire m4 $nz_y $RZ_X $nz_pad_x $LINE
vwire m4 $RZ_X $nz_y $rz_top $LINE
stack $RZ_X $rz_top {via2 via3}

# ============================================================================
# Cref array
# ============================================================================
# Top plates joined on TopMetal1 across the middle, bottom plates on Metal5
set half [expr {$CREF_PITCH / 2.0}]
hwire m6 [expr {$CREF_Y - $half}] [expr {$CREF_X - $half}] [expr {$CREF_X + $half}] $TOPPAD
hwire m6 [expr {$CREF_Y + $half}] [expr {$CREF_X - $half}] [expr {$CREF_X + $half}] $TOPPAD
vwire m6 [expr {$CREF_X - $half}] [expr {$CREF_Y - $half}] [expr {$CREF_Y + $half}] $TOPPAD
set plate [expr {$CREF_UNIT / 2.0 + 0.6}]
foreach dy {-1 1} {
    set y [expr {$CREF_Y + $dy * $half}]
    rect m5 [expr {$CREF_X - $half + $plate - 0.5}] [expr {$y - 1.5}] \
        [expr {$CREF_X + $half - $plate + 0.5}] [expr {$y + 1.5}]
}
foreach dx {-1 1} {
    set x [expr {$CREF_X + $dx * $half}]
    rect m5 [expr {$x - 1.5}] [expr {$CREF_Y - $half + $plate - 0.5}] \
        [expr {$x + 1.5}] [expr {$CREF_Y + $half - $plate + 0.5}]
}

# ============================================================================
# Ports
# ============================================================================
port_label VDDA m1 [expr {$vdd_tap + 0.2}] $vdd_y 1.0 $STUB 1
port_label VSS  m1 0.0 $rail_y 1.0 1.5 2
port_label INP  m3 [expr {$gate_right - 0.3}] $top_y 0.6 0.4 3
port_label INN  m3 [expr {$gate_right - 0.3}] $bot_y 0.6 0.4 4
port_label OUT  m3 [expr {$out_x + 2.0}] $out_stage_y 0.6 $STRAP 5
port_label IB   m3 -0.2 $gate_y 0.6 0.4 6
port_label CT   m6 $CREF_X [expr {$CREF_Y - $half}] $TOPPAD $TOPPAD 7
port_label CB   m5 [expr {$CREF_X - $half}] $CREF_Y 3.0 3.0 8

# ============================================================================
# Output
# ============================================================================
select top cell
gds write vfc_amp.gds
quit -noprompt
