# ============================================================================
# bw_bias.tcl  beta-helper bias generator with power-down
# ============================================================================
# Every port ends on the top edge, where the shared bus of the top level runs
# on metal4. CF1, CF2 and CC are drawn by the top level on vb1, vb2 and qref_c.

cellname create bw_bias
load bw_bias

set bias_width  130.0
set bias_height 64.0

# ---------------------------------------------------------------- helpers
proc gate_y {name} {
    return [lindex $::mos($name) 3]
}

# A drain stripe lifted to metal3 and carried up to y2
proc drain_up {name y2} {
    set x [tap_stripe $name 1 $::drain_y 3]
    vwire 3 $x $::drain_y $y2 0.3
    return $x
}

# A gate pad carried on metal3 down to its channel track
proc gate_down {name net side} {
    lassign [mos_gate $name $side] x y
    via $x $y 2 3
    vwire 3 $x $::track($net) $y 0.3
    via $x $::track($net) 2 3
}

# ---------------------------------------------------------------- heights
set vss_y        0.7
set unit_y       2.6
set cascode_y    14.2
set tap_y        25.8
set vdd_y        34.6
set pmos_y       35.6
set vdd2_y       48.0
set row2_y       49.0
set ground_y     49.0
set vbp_strap_y  [expr {$pmos_y + 9.0}]
set qref_strap_y [expr {$pmos_y + 2.6}]

# Channel tracks on metal2, upwards from 27.2 um. vb, helper_c and qref_c
# each sit between quiet nets, because coupling among them adds to the
# feedback paths of the helper loop.
set y 27.2
foreach net {vcas vb en helper_c enb qref_c pre noref} {
    set track($net) $y
    set y [expr {$y + 0.8}]
}

# ---------------------------------------------------------------- mirror row
# Slots from the left. The eight units of vbp and the two of vb sit
# symmetrically round the diode MN0.
set unit_pitch 7.0
set slots {dummy_left 11 9 1 2 3 4 0 5 6 7 8 10 12 dummy_right}
set slot 0
foreach unit $slots {
    set u [expr {3.0 + $slot * $unit_pitch}]
    set unit_x($unit) $u
    if {[string match dummy* $unit]} {
        mos $unit sg13_hv_nmos 10 1 4 $u $unit_y
    } else {
        mos mn$unit sg13_hv_nmos 10 1 4 $u $unit_y
    }
    incr slot
}

# Cascodes and switches above their units
foreach unit {0 1 2 3 4 5 6 7 8 9 10 11 12} {
    mos mns$unit sg13_hv_nmos 10 0.45 1 [expr {$unit_x($unit) + 1.5}] $cascode_y
}
mos mnb sg13_hv_nmos 10 0.45 1 [expr {$unit_x(0) + 4.0}] $cascode_y

# Clamps and the vcas diode right of the mirror
mos mnc1 sg13_hv_nmos 10 0.45 1 109.8 $unit_y
mos mnc2 sg13_hv_nmos 10 0.45 1 112.6 $unit_y
mos mnc3 sg13_hv_nmos 4  0.45 1 115.4 $unit_y
mos mnc4 sg13_hv_nmos 4  0.45 1 118.2 $unit_y
mos mnk  sg13_hv_nmos 4  1    1 121.0 $unit_y

# ---------------------------------------------------------------- PMOS rows
# MP1 and MP2 share one row of 80 fingers. Their drain stripes alternate in
# the order MP1 MP2 MP2 MP1, so the two devices have one centroid.
mos mp   sg13_hv_pmos 10 1   80 0.6   $pmos_y
mos mpu1 sg13_hv_pmos 4  0.4 1  124.0 $pmos_y

# Second row: MPD, MPK, MPU2, then MPHD and the two MPH in one device of
# 24 fingers with MPHD in the middle
mos mpd  sg13_hv_pmos 0.5 5   1  4.0  $row2_y
mos mpk  sg13_hv_pmos 8   1   2  13.0 $row2_y
mos mpu2 sg13_hv_pmos 2   0.4 1  19.5 $row2_y
mos mph  sg13_hv_pmos 10  0.5 24 24.0 $row2_y

# ---------------------------------------------------------------- reference block
set npn_y 54.6
npn qh   1 60.0 $npn_y
npn qc   1 66.7 $npn_y
npn qref 1 73.4 $npn_y

set res_y 50.4
res re  4 1.703  78.0  $res_y
res reh 1 1.393  84.0  $res_y
mos mnc5 sg13_hv_nmos 10 0.45 2 88.0 $res_y
res rb  1 12.111 92.0  $res_y
res rf1 2 2.816  96.0  $res_y
res rf2 2 2.199  99.5  $res_y

# ---------------------------------------------------------------- wells and taps
rect nwell 0.3 33.4 129.7 46.84
rect nwell 0.3 46.5 52.6  49.0
rect nwell 0.3 46.5 47.2  60.24

# Ground rail with its substrate tap
rect m1 0.0 0.0 $bias_width 1.4
rect m2 0.0 0.0 $bias_width 1.4
ptap 0.3 0.25 [expr {$bias_width - 0.3}] 1.15
stack 0.5 0.55 [expr {$bias_width - 0.5}] 0.85 1 2

# Tap strip between the cascodes and the channel, and its ties
ptap 0.3 [expr {$tap_y - 0.3}] [expr {$bias_width - 0.3}] [expr {$tap_y + 0.3}]
rect m1 0.2 0.0 0.9 [expr {$tap_y + 0.35}]
stack 2.45 [expr {$tap_y - 0.15}] 2.75 [expr {$tap_y + 0.15}] 1 3

# Supply rails over n-taps
rect m1 0.0 [expr {$vdd_y - 0.6}] $bias_width [expr {$vdd_y + 0.6}]
rect m2 0.0 [expr {$vdd_y - 0.6}] $bias_width [expr {$vdd_y + 0.6}]
ntap 0.6 [expr {$vdd_y - 0.45}] [expr {$bias_width - 0.6}] [expr {$vdd_y + 0.45}]
stack 0.8 [expr {$vdd_y - 0.15}] [expr {$bias_width - 0.8}] [expr {$vdd_y + 0.15}] 1 2

rect m1 0.0 [expr {$vdd2_y - 0.6}] 52.0 [expr {$vdd2_y + 0.6}]
rect m2 0.0 [expr {$vdd2_y - 0.6}] 52.0 [expr {$vdd2_y + 0.6}]
ntap 0.6 [expr {$vdd2_y - 0.45}] 51.4 [expr {$vdd2_y + 0.45}]
stack 1.2 [expr {$vdd2_y - 0.15}] 51.2 [expr {$vdd2_y + 0.15}] 1 2

# Ground strip of the reference block
ptap 56.0 [expr {$ground_y - 0.35}] 129.5 [expr {$ground_y + 0.35}]

# ---------------------------------------------------------------- ground
foreach name [concat dummy_left dummy_right [lmap unit {0 1 2 3 4 5 6 7 8 9 10 11 12} {set unit mn$unit}]] {
    mos_legs $name 0 $vss_y
}
mos_legs dummy_left 1 $vss_y
mos_legs dummy_right 1 $vss_y
foreach name {mnc1 mnc2 mnc3 mnc4 mnk} {
    mos_legs $name 0 $vss_y
}

# Dummy gates
set y [gate_y dummy_left]
rect m1 0.5 [expr {$y - 0.08}] [stripe dummy_left 0] [expr {$y + 0.08}]
set y [gate_y dummy_right]
rect m1 [stripe dummy_right 4] [expr {$y - 0.08}] 108.0 [expr {$y + 0.08}]
rect m1 107.6 $vss_y 108.0 [expr {$y + 0.08}]

# Reference block
mos_legs mnc5 0 $ground_y
foreach name {re reh} {
    lassign $::res($name) x1 x2 bottom
    rect m1 $x1 $ground_y $x2 $bottom
}

# Full-height strap on the right edge, also a port stub
set x [expr {$bias_width - 0.6}]
vwire 3 $x 0.0 $bias_height 0.3
stack [expr {$x - 0.15}] [expr {$vss_y - 0.15}] [expr {$x + 0.15}] [expr {$vss_y + 0.15}] 1 3
stack [expr {$x - 0.15}] [expr {$tap_y - 0.15}] [expr {$x + 0.15}] [expr {$tap_y + 0.15}] 1 3
stack [expr {$x - 0.15}] [expr {$ground_y - 0.15}] [expr {$x + 0.15}] [expr {$ground_y + 0.15}] 1 3

# Left stub, also the gate of MPD
vwire 3 2.6 $tap_y $bias_height 0.3
lassign [mos_gate mpd 0] x y
hwire 2 2.6 $x $y 0.3
via 2.6 $y 2 3
name vss 1 65.0 $vss_y

# ---------------------------------------------------------------- supply
mos_legs mp 0 $vdd_y
mos_legs mpu1 0 $vdd_y
foreach name {mpd mpk mpu2 mph} {
    mos_legs $name 0 $vdd2_y
}
vwire 3 0.6 $vdd_y $bias_height 0.3
stack 0.45 [expr {$vdd_y - 0.15}] 0.75 [expr {$vdd_y + 0.15}] 1 3
stack 0.45 [expr {$vdd2_y - 0.15}] 0.75 [expr {$vdd2_y + 0.15}] 1 3
vwire 3 51.0 $vdd2_y $bias_height 0.3
stack 50.85 [expr {$vdd2_y - 0.15}] 51.15 [expr {$vdd2_y + 0.15}] 1 3
name vdd 1 65.0 $vdd_y

# ---------------------------------------------------------------- mirror drains and cascodes
# Each unit's drain strap rises on metal2 to the source of its cascode.
set unit_strap_y [expr {$unit_y + 8.5}]
set source_y     [expr {$cascode_y + 0.8}]
set drain_y      [expr {$cascode_y + 9.4}]
foreach unit {0 1 2 3 4 5 6 7 8 9 10 11 12} {
    mos_strap mn$unit 1 $unit_strap_y 0.3 [stripe mn$unit 1] [stripe mn$unit 3]
    set x [tap_stripe mns$unit 0 $source_y 2]
    vwire 2 $x $unit_strap_y $source_y 0.3
}
set x [tap_stripe mnb 0 $source_y 2]
vwire 2 $x $unit_strap_y $source_y 0.3

# iref: the mirror gates, with MNS0 and MNB drains carried down to them
set y [gate_y mn0]
rect m1 [expr {[stripe mn11 0] - 0.13}] [expr {$y - 0.08}] [expr {[stripe mn12 4] + 0.13}] [expr {$y + 0.08}]
mos_legs mns0 1 [expr {$y - 0.05}]
mos_legs mnb 1 [expr {$y - 0.05}]
set x [tap_stripe mns0 1 $drain_y 3]
vwire 3 $x $drain_y $bias_height 0.3
name iref 3 $x [expr {$bias_height - 0.3}]

# Cascode drains
foreach unit {1 2 3 4 5 6 7 8} {
    set x [drain_up mns$unit $vbp_strap_y]
    via $x $vbp_strap_y 2 3
}
foreach {unit net} {9 vb 10 vb 12 helper_c} {
    set x [drain_up mns$unit $track($net)]
    via $x $track($net) 2 3
}

# Cascode gates
foreach unit {0 1 2 3 4 5 6 7 8} {
    gate_down mns$unit vcas 0
}
foreach unit {9 10 11} {
    gate_down mns$unit en 0
}
gate_down mns12 pre 0
gate_down mnb enb 0

# ---------------------------------------------------------------- clamps
foreach {name drain gate} {mnc1 vb enb mnc2 vb noref mnc3 qref_c enb mnc4 qref_c noref} {
    set y [expr {[lindex $::mos($name) 2] - 0.6}]
    set x [tap_stripe $name 1 $y 3]
    vwire 3 $x $y $track($drain) 0.3
    via $x $track($drain) 2 3
    gate_down $name $gate 0
}

# vcas diode
lassign [mos_gate mnk 0] x y
set drain_x [tap_stripe mnk 1 [expr {$y - 0.6}] 3]
rect m2 [expr {$x - 0.2}] [expr {$y - 0.8}] [expr {$drain_x + 0.23}] [expr {$y + 0.2}]
vwire 3 $drain_x [expr {$y - 0.6}] $track(vcas) 0.3
via $drain_x $track(vcas) 2 3

# ---------------------------------------------------------------- channel
foreach {net x1 x2} {
    vcas     15.8  122.8
    en        9.1  126.4
    enb       5.3  115.2
    pre      90.2   95.3
    noref    12.3  118.0
    vb       19.3  113.8
    helper_c 36.7   96.7
    qref_c   63.2  119.4
} {
    hwire 2 $x1 $x2 $track($net) 0.3
}

# ---------------------------------------------------------------- MP1 and MP2
set vbp_stripes {}
set qref_stripes {}
for {set j 0} {$j < 40} {incr j} {
    if {$j % 4 == 0 || $j % 4 == 3} {
        lappend vbp_stripes [expr {2 * $j + 1}]
    } else {
        lappend qref_stripes [expr {2 * $j + 1}]
    }
}
lassign [mos_gate mp 1] gate_x gate_y
set mpu1_drain [stripe mpu1 1]
strap mp $vbp_stripes $vbp_strap_y 0.4 [expr {$mpu1_drain + 0.25}]
strap mp $qref_stripes $qref_strap_y 0.4
vwire 2 $gate_x $vbp_strap_y $gate_y 0.4

# MPU1 on vbp
tap_stripe mpu1 1 [expr {$pmos_y + 2.6}] 2
vwire 2 $mpu1_drain [expr {$pmos_y + 2.6}] $vbp_strap_y 0.3
lassign [mos_gate mpu1 1] x y
via $x $y 2 3
vwire 3 $x $track(en) $y 0.3
via $x $track(en) 2 3
name vbp 2 100.0 $vbp_strap_y

# ---------------------------------------------------------------- row 2
# noref rises from MNS11 to the gate of MPK and the drain of MPD
set noref_x [drain_up mns11 [gate_y mpk]]
via $noref_x $track(noref) 2 3
set y [expr {[lindex $::mos(mpd) 1] + 0.18}]
tap_stripe mpd 1 $y 2
hwire 2 [stripe mpd 1] $noref_x $y 0.3
via $noref_x $y 2 3
lassign [mos_gate mpk 0] x y
hwire 2 $noref_x $x $y 0.3
via $noref_x $y 2 3

# vcas from MPK
set vcas_x 16.0
set y [expr {$row2_y + 2.0}]
tap_stripe mpk 1 $y 2
hwire 2 [stripe mpk 1] $vcas_x $y 0.3
via $vcas_x $y 2 3
vwire 3 $vcas_x $track(vcas) $y 0.3
via $vcas_x $track(vcas) 2 3

# en to MPU2 and the top edge
set en_x 9.3
lassign [mos_gate mpu2 0] x y
hwire 2 $en_x $x $y 0.3
via $en_x $y 2 3
vwire 3 $en_x $track(en) $bias_height 0.3
via $en_x $track(en) 2 3
name en 3 $en_x [expr {$bias_height - 0.3}]

# enb to the top edge
set enb_x 5.5
vwire 3 $enb_x $track(enb) $bias_height 0.3
via $enb_x $track(enb) 2 3
name enb 3 $enb_x [expr {$bias_height - 0.3}]

# MPHD and MPH: helper_c strap above, vb strap below
set helper_strap_y [expr {$row2_y + 8.5}]
set vb_strap_y     [expr {$row2_y + 2.5}]
set helper_stripes {}
set vb_stripes {}
for {set j 0} {$j < 12} {incr j} {
    if {$j in {2 5 6 9}} {
        lappend helper_stripes [expr {2 * $j + 1}]
    } else {
        lappend vb_stripes [expr {2 * $j + 1}]
    }
}
set mpu2_drain [stripe mpu2 1]
strap mph $helper_stripes $helper_strap_y 0.4 [list [expr {$mpu2_drain - 0.15}] [expr {[lindex $::npn(qh) 1] - 0.525}]]
strap mph $vb_stripes $vb_strap_y 0.4
lassign [mos_gate mph 0] x y
vwire 2 $x $helper_strap_y $y 0.4
set y [expr {$row2_y + 1.6}]
tap_stripe mpu2 1 $y 2
vwire 2 $mpu2_drain $y $helper_strap_y 0.3
name helper_c 2 40.0 $helper_strap_y

foreach {net x y} [list vb 30.0 $vb_strap_y helper_c 36.9 $helper_strap_y] {
    vwire 3 $x $track($net) $y 0.3
    via $x $track($net) 2 3
    via $x $y 2 3
}

# ---------------------------------------------------------------- reference block
# qref_c joins the bases of QH and QC below and the collectors of QC and Qref
# above, and rises to the top edge between QH and QC.
set qref_x [expr {[lindex $::npn(qh) 1] + 2.425}]
set lower_y [expr {$npn_y - 2.4}]
set upper_y [expr {$npn_y + 2.2}]
foreach name {qh qc} {
    lassign $::npn($name) left right base
    set leg_x [expr {$left + 0.925}]
    rect m1 [expr {$leg_x - 0.5}] [expr {$lower_y - 0.3}] [expr {$leg_x + 0.5}] [expr {$base + 0.12}]
    via $leg_x $lower_y 1 2
}
hwire 2 [expr {[lindex $::npn(qh) 0] + 0.725}] [expr {[lindex $::npn(qc) 0] + 1.125}] $lower_y 0.4
via $qref_x $lower_y 2 3

foreach name {qc qref} {
    lassign $::npn($name) left right base emitter collector
    set leg_x [expr {$left + 0.925}]
    rect m1 [expr {$leg_x - 0.5}] [expr {$collector - 0.12}] [expr {$leg_x + 0.5}] [expr {$upper_y + 0.2}]
}
rect m1 [expr {$qref_x - 0.2}] [expr {$upper_y - 0.2}] [expr {[lindex $::npn(qref) 0] + 1.425}] [expr {$upper_y + 0.2}]
via $qref_x $upper_y 1 3

vwire 3 $qref_x $track(qref_c) $bias_height 0.3
via $qref_x $track(qref_c) 2 3
via $qref_x $qref_strap_y 2 3
name qref_c 3 $qref_x [expr {$bias_height - 0.3}]

# helper_c to the collector of QH
lassign $::npn(qh) left right base emitter collector
set leg_x [expr {$left + 0.925}]
rect m1 [expr {$leg_x - 0.5}] [expr {$collector - 0.12}] [expr {$leg_x + 0.5}] [expr {$helper_strap_y + 0.2}]
via $leg_x $helper_strap_y 1 2

# qref_b from the base of Qref to RB, below the heads of RE and REH
lassign $::npn(qref) left right base
set leg_x [expr {$left + 0.925}]
set bottom [res_head rb 0 2]
set y [expr {$ground_y + 0.95}]
rect m1 [expr {$leg_x - 0.5}] [expr {$y - 0.2}] [expr {$leg_x + 0.5}] [expr {$base + 0.12}]
via $leg_x $y 1 2
hwire 2 $leg_x [lindex $::res(rb) 1] $y 0.3
rect m2 [lindex $::res(rb) 0] $y [lindex $::res(rb) 1] $bottom

# qref_e: the emitter of Qref meets RE on a metal3 plate. The emitter path
# is part of the mirror's degeneration, so it gets a full via array.
lassign $::npn(qref) left right base emitter
stack [expr {$left + 0.1}] [expr {$emitter - 0.66}] [expr {$right - 0.1}] [expr {$emitter + 0.66}] 2 3
set top [res_head re 1 3]
rect m3 $left [expr {$top - 0.23}] [lindex $::res(re) 1] [expr {$emitter + 0.76}]
name qref_e 3 [expr {$right + 1.0}] $top

# helper_e to REH and clamp_e to MNC5 on metal4
set helper_e_y [expr {$npn_y - 0.25}]
set clamp_e_y  [expr {$npn_y + 0.55}]
foreach {name y} [list qh $helper_e_y qc $clamp_e_y] {
    lassign $::npn($name) left
    set x [expr {$left + 0.925}]
    stack [expr {$x - 0.6}] [expr {$y - 0.13}] [expr {$x + 0.6}] [expr {$y + 0.13}] 2 4
}
set top [res_head reh 1 4]
lassign $::res(reh) x1 x2
set x [expr {($x1 + $x2) / 2.0}]
hwire 4 [expr {[lindex $::npn(qh) 0] + 0.225}] [expr {$x + 0.2}] $helper_e_y 0.4
rect m4 [expr {$x - 0.2}] $top [expr {$x + 0.2}] $helper_e_y
set x [tap_stripe mnc5 1 $clamp_e_y 4]
hwire 4 [expr {[lindex $::npn(qc) 0] + 0.225}] [expr {$x + 0.23}] $clamp_e_y 0.4
name helper_e 4 [expr {[lindex $::npn(qh) 1] + 1.0}] $helper_e_y

# pre to MNC5 and the top edge
lassign [mos_gate mnc5 1] x y
via $x $y 2 3
vwire 3 $x $track(pre) $bias_height 0.3
via $x $track(pre) 2 3
name pre 3 $x [expr {$bias_height - 0.3}]

# vb: RB above, RF1 and RF2 below
set vb_x 93.9
res_head rf1 0 2
res_head rf2 0 2
hwire 2 [expr {$vb_x - 0.2}] [lindex $::res(rf2) 1] $bottom 0.3
vwire 3 $vb_x $track(vb) $bias_height 0.3
via $vb_x $track(vb) 2 3
via $vb_x $bottom 2 3
set top [res_head rb 1 3]
rect m3 [lindex $::res(rb) 0] [expr {$top - 0.23}] [expr {$vb_x + 0.15}] [expr {$top + 0.23}]
name vb 3 $vb_x [expr {$bias_height - 0.3}]

# Filtered outputs
foreach {name net} {rf1 vb1 rf2 vb2} {
    set top [res_head $name 1 3]
    lassign $::res($name) x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    vwire 3 $x $top $bias_height 0.3
    name $net 3 $x [expr {$bias_height - 0.3}]
}

# Top stubs of the ports, as x in the cell
set bias_ports {enb 5.5 en 9.3 iref 54.48 qref_c 63.35 pre 90.41 vb 93.9 vb1 97.0 vb2 100.5}

save bw_bias
