# ============================================================================
# bw_settle.tcl  precharge driver, its switches and the release logic
# ============================================================================
# The feed row continues the iref units of bw_bias at the same height. Long
# nets between bands run on metal4 so that they cross the metal3 of the
# logic and the straps freely.

cellname create bw_settle
load bw_settle

set settle_width  124.0
set settle_height 115.5
set settle_vdd_y  27.3

# ---------------------------------------------------------------- helpers
# A gate pad lifted to metal3 and carried to height y2
proc settle_gate_up {name side y2} {
    lassign [mos_gate $name $side] x y
    via $x $y 2 3
    vwire 3 $x $y $y2 0.3
    return $x
}

# Every stripe index of a MOS
proc settle_all {name} {
    set indices {}
    for {set i 0} {$i < [llength [lindex $::mos($name) 0]]} {incr i} {
        lappend indices $i
    }
    return $indices
}

# ---------------------------------------------------------------- heights
set vss_y         0.7
set unit_y        2.6
set band_b_y      14.0
set feed_y        13.4
set vdd_low_y     27.3
set source_1_y    27.6
set vdd_mid_y     39.4
set source_2_y    39.6
set switch_1_y    53.4
set switch_2_y    67.2

# ---------------------------------------------------------------- feed row
# MNR1 to MNR20 share one diffusion of 80 fingers, four to a unit, with a
# dummy of two fingers at each end.
mos mnr_dummy_left  sg13_hv_nmos 10 1 2  0.60  $unit_y
mos mnr             sg13_hv_nmos 10 1 80 4.84  $unit_y
mos mnr_dummy_right sg13_hv_nmos 10 1 2  116.72 $unit_y

# ---------------------------------------------------------------- ground rail
rect m1 0.0 0.0 $settle_width 1.4
rect m2 0.0 0.0 $settle_width 1.4
ptap 0.3 0.25 [expr {$settle_width - 0.3}] 1.15
stack 0.5 0.55 [expr {$settle_width - 0.5}] 0.85 1 2

foreach name {mnr_dummy_left mnr mnr_dummy_right} {
    mos_legs $name 0 $vss_y
}
foreach name {mnr_dummy_left mnr_dummy_right} {
    mos_legs $name 1 $vss_y
    set x [stripe $name 0]
    set y [lindex $::mos($name) 3]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}
name vss 1 60.0 $vss_y

# Feed units' drains, source_d
set source_d_y [expr {$unit_y + 8.5}]
mos_strap mnr 1 $source_d_y 1.0 [stripe mnr 1] [stripe mnr 79]

# ---------------------------------------------------------------- feed cut
# MPFG (well on feed_gate) and MPFI with MPF (well on iref), each well
# tapped on metal1 along the bottom.
mos mpfg sg13_hv_pmos 10 0.4 2 5.30  $feed_y
mos mpfi sg13_hv_pmos 10 0.4 2 10.20 $feed_y
mos mpf  sg13_hv_pmos 10 0.4 4 13.76 $feed_y

set tap_bottom [expr {$feed_y + 0.62}]
set tap_top    [expr {$feed_y + 10.62}]
set bar_y      [expr {$feed_y + 0.30}]
rect nwell 4.47 $feed_y 8.40 [expr {$feed_y + 11.24}]
rect nsd  4.77 $tap_bottom 5.37 $tap_top
rect nsc  4.85 [expr {$tap_bottom + 0.08}] 5.29 [expr {$tap_top - 0.08}]
rect m1   4.72 [expr {$bar_y - 0.15}] 5.42 [expr {$tap_top + 0.05}]
rect nwell 13.30 $feed_y 13.76 [expr {$feed_y + 11.24}]
rect nsd  13.23 $tap_bottom 13.83 $tap_top
rect nsc  13.31 [expr {$tap_bottom + 0.08}] 13.75 [expr {$tap_top - 0.08}]
rect m1   13.18 [expr {$bar_y - 0.15}] 13.88 [expr {$tap_top + 0.05}]

# feed_gate: MPFG, the feed row's gates and the drains of MPF
mos_legs mpfg 0 $bar_y
mos_legs mpfg 1 $bar_y
rect m1 4.72 [expr {$bar_y - 0.15}] [expr {[stripe mpfg 2] + 0.13}] [expr {$bar_y + 0.15}]
set x [stripe mpfg 1]
rect m1 [expr {$x - 0.13}] [expr {[lindex $::mos(mnr) 3] - 0.08}] [expr {$x + 0.13}] [expr {$bar_y + 0.15}]
set feed_strap_y [expr {$feed_y + 3.0}]
mos_strap mpf 1 $feed_strap_y 0.4 [expr {[stripe mpfg 1] - 0.25}] [stripe mpf 3]
rect via1 [expr {$x - 0.13}] [expr {$feed_strap_y - 0.13}] [expr {$x + 0.13}] [expr {$feed_strap_y + 0.13}]

# iref: MPFI, the sources of MPF and the tap between them
mos_legs mpfi 0 $bar_y
mos_legs mpfi 1 $bar_y
mos_legs mpf 0 $bar_y
rect m1 [expr {[stripe mpfi 0] - 0.13}] [expr {$bar_y - 0.15}] [expr {[stripe mpf 4] + 0.13}] [expr {$bar_y + 0.15}]
set iref_x 13.53
set iref_y [expr {$feed_y + 6.0}]
stack [expr {$iref_x - 0.13}] [expr {$iref_y - 0.13}] [expr {$iref_x + 0.13}] [expr {$iref_y + 0.13}] 1 4
vwire 4 $iref_x $iref_y [expr {$settle_height - 1.3}] 0.4

# Gates: feed_late on MPFG and MPFI, feed_cut on MPF
lassign [mos_gate mpfg 1] x feed_pad_y
lassign [mos_gate mpfi 0] x2
set feed_late_x 8.0
rect m2 [expr {$feed_late_x - 0.2}] [expr {$feed_pad_y - 0.2}] [expr {$x2 + 0.2}] [expr {$feed_pad_y + 0.2}]
via $feed_late_x $feed_pad_y 2 4
lassign [mos_gate mpf 1] feed_cut_x
via $feed_cut_x $feed_pad_y 2 4

# ---------------------------------------------------------------- replica
# QR1 and QR2 abut, diode connected, over RER. Their emitters reach RER's
# upper head on one metal2 plate; the collectors rise on metal3.
set npn_y 19.65
npn qr1 5 22.70 $npn_y
npn qr2 5 36.80 $npn_y
res rer 20 0.716 23.45 $band_b_y

foreach name {qr1 qr2} {
    lassign $::npn($name) left right base emitter collector
    rect m1 $left [expr {$base - 0.12}] [expr {$left + 0.325}] [expr {$collector + 0.22}]
    rect m1 [expr {$right - 0.325}] [expr {$base - 0.12}] $right [expr {$collector + 0.22}]
    stack [expr {$left + 0.1}] [expr {$collector - 0.1}] [expr {$right - 0.1}] [expr {$collector + 0.1}] 1 3
}
lassign $::npn(qr1) left1 - - emitter collector
lassign $::npn(qr2) - right2
set collector_top [expr {$collector + 0.2}]
rect m3 $left1 [expr {$collector - 0.2}] $right2 $collector_top
rect m2 $left1 [expr {$emitter - 0.7775}] $right2 [expr {$emitter + 0.7775}]
set top [res_head rer 1 2]
lassign $::res(rer) x1 x2
rect m2 [expr {$x1 + 0.05}] [expr {$top - 0.23}] [expr {$x2 - 0.05}] [expr {$emitter - 0.7}]
name replica_e 2 33.45 17.0

# Ground end of RER down to the rail on metal3
set bottom [res_head rer 0 3]
rect m3 24.0 0.3 26.0 [expr {$bottom + 0.2}]
stack 24.1 0.5 25.9 0.9 2 3

# ---------------------------------------------------------------- feed switch
# MNRS: sources on source_d, drains on source_gate, gate on hold
mos mnrs sg13_hv_nmos 10 0.45 20 48.50 $band_b_y
set mnrs_source_y [expr {$band_b_y + 1.2}]
set mnrs_drain_y  [expr {$band_b_y + 8.0}]
mos_strap mnrs 0 $mnrs_source_y 0.6 [stripe mnrs 1] [stripe mnrs 1]
mos_strap mnrs 1 $mnrs_drain_y 0.6 [stripe mnrs 1] [stripe mnrs 1]
rect m2 56.5 $source_d_y 58.5 $mnrs_source_y
lassign [mos_gate mnrs 1] hold_x hold_y
via $hold_x $hold_y 2 4

# ---------------------------------------------------------------- ground strip
set strip_y 25.7
ptap 19.0 [expr {$strip_y - 0.3}] [expr {$settle_width - 0.3}] [expr {$strip_y + 0.3}]


# ---------------------------------------------------------------- source rows
# MPS1 to MPS10 and MPRD1 to MPRD4 share two rows of 126 fingers. In each
# row 13 of the 63 drain stripes go to source_gate, spread symmetrically
# about the centre, and the other 50 to replica.
set lane_vdd  0.6
set lane_vb1  117.9
set lane_vb2  119.9
set lane_vss  122.7

mos mps_lower sg13_hv_pmos 10 0.5 126 1.0 $source_1_y
mos mps_upper sg13_hv_pmos 10 0.5 126 1.0 $source_2_y
mos mpg       sg13_hv_pmos 3  0.5 1   113.6 $source_2_y
rect nwell 0.7 26.6 116.3 50.84

set gate_drains {}
set replica_drains {}
set gate_slots {}
for {set k 0} {$k < 13} {incr k} {
    lappend gate_slots [expr {int(($k + 0.5) * 63 / 13.0)}]
}
for {set j 0} {$j < 63} {incr j} {
    if {$j in $gate_slots} {
        lappend gate_drains [expr {2 * $j + 1}]
    } else {
        lappend replica_drains [expr {2 * $j + 1}]
    }
}

# Supply rails over n-taps; the lower one reaches the right edge
foreach {y x2 tap_x2} [list $vdd_low_y $settle_width 113.1 $vdd_mid_y 116.0 113.1] {
    rect m1 0.0 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect m2 0.0 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    ntap 1.3 [expr {$y - 0.35}] $tap_x2 [expr {$y + 0.2}]
    stack 1.5 [expr {$y - 0.2}] [expr {$tap_x2 - 0.2}] [expr {$y + 0.06}] 1 2
}
mos_legs mps_lower 0 $vdd_low_y
mos_legs mps_upper 0 $vdd_mid_y
mos_legs mpg 0 $vdd_mid_y
name vdd 1 60.0 $vdd_low_y

# replica and source_gate straps, gates joined on the left
set row_straps [list mps_lower 30.5 35.8 mps_upper 42.5 47.8]
foreach {name replica_y gate_y} $row_straps {
    strap $name $replica_drains $replica_y 2.0
    lassign [mos_gate $name 0] x y
    strap $name $gate_drains $gate_y 0.6 [expr {$x - 0.2}]
    vwire 2 $x $gate_y $y 0.4
}

# MPG pulls source_gate up while hold is low
set x [tap_stripe mpg 1 42.0 2]
vwire 2 $x 42.0 47.8 0.3
hwire 2 108.0 [expr {$x + 0.15}] 47.8 0.6

# ---------------------------------------------------------------- source_gate and source_d
set gate_x 57.0
via $gate_x $mnrs_drain_y 2 3
vwire 3 $gate_x $mnrs_drain_y 47.8 0.8
via $gate_x 35.8 2 3
via $gate_x 47.8 2 3

# ---------------------------------------------------------------- switch rows
# Each PMOS switch sits beside its dummy, the dummy on the left. MPW1 and
# MPW2 have their wells on replica, MPX1 and MPX2 on vb1 and vb2, each
# tapped along its bottom.
mos mpx2 sg13_hv_pmos 10 0.4 33  1.0   $switch_1_y
mos mpw2 sg13_hv_pmos 10 0.4 100 30.08 $switch_1_y
mos mpx1 sg13_hv_pmos 10 0.4 27  1.0   $switch_2_y
mos mpw1 sg13_hv_pmos 10 0.4 80  25.42 $switch_2_y

foreach name {mpx2 mpw2 mpx1 mpw1} {
    lassign $::box($name) x1 y1 x2 y2
    rect nwell $x1 [expr {$y1 - 0.76}] $x2 $y2
    ntap [expr {$x1 + 0.62}] [expr {$y1 - 0.45}] [expr {$x2 - 0.62}] [expr {$y1 + 0.05}]
    mos_legs $name 0 [expr {$y1 - 0.2}]
}
mos_legs mpx2 1 [expr {$switch_1_y - 0.2}]
mos_legs mpx1 1 [expr {$switch_2_y - 0.2}]

# NMOS bootstrapped switches beside MPW1
mos mnw1 sg13_hv_nmos 10 0.45 4 91.0 $switch_2_y
mos mnw2 sg13_hv_nmos 10 0.45 5 96.0 $switch_2_y

# Straps of 2 um: sources on replica, drains on vb1 and vb2
set source_d1_y [expr {$switch_1_y + 2.6}]
set drain_d1_y  [expr {$switch_1_y + 7.6}]
set source_d2_y [expr {$switch_2_y + 2.6}]
set drain_d2_y  [expr {$switch_2_y + 7.6}]
set mnw2_y      [expr {$switch_2_y + 5.1}]
mos_strap mpw2 0 $source_d1_y 2.0 [stripe mpw2 1] [stripe mpw2 1]
mos_strap mpw2 1 $drain_d1_y 2.0 [expr {[stripe mpx2 0] - 0.25}] [expr {$lane_vb2 + 0.6}]
strap mpx2 [settle_all mpx2] $drain_d1_y 2.0
mos_strap mpw1 0 $source_d2_y 2.0 [stripe mpw1 1] [expr {[stripe mnw2 5] + 0.25}]
strap mnw1 {1 3} $source_d2_y 2.0
strap mnw2 {1 3 5} $source_d2_y 2.0
mos_strap mpw1 1 $drain_d2_y 2.0 [expr {[stripe mpx1 0] - 0.25}] [expr {$lane_vb1 + 0.6}]
strap mnw1 {0 2 4} $drain_d2_y 2.0
strap mpx1 [settle_all mpx1] $drain_d2_y 2.0
strap mnw2 {0 2 4} $mnw2_y 2.0 [expr {$lane_vb2 + 0.6}]
name replica 2 60.0 $source_d2_y


# replica rises from the collectors through every replica strap
foreach x {33.0 44.0} {
    rect m3 [expr {$x - 1.0}] [expr {$collector - 0.2}] [expr {$x + 1.0}] [expr {$source_d2_y + 1.0}]
    foreach y [list 30.5 42.5 $source_d1_y $source_d2_y] {
        stack [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}] 2 3
    }
}

# Dummy gates, joined on metal2 and dropped from the logic on metal4
lassign [mos_gate mpx2 1] dummy_x dummy_y
via $dummy_x $dummy_y 2 4
lassign [mos_gate mpx1 1] x y
hwire 2 [expr {$x - 0.2}] [expr {$dummy_x + 0.2}] $y 0.4
via $dummy_x $y 2 4

# Switch gates
lassign [mos_gate mpw2 1] switch_2_x switch_2_pad
lassign [mos_gate mpw1 1] switch_1_x switch_1_pad
via $switch_1_x $switch_1_pad 2 3

# Bootstrapped gates of MNW1 and MNW2
lassign [mos_gate mnw1 1] x boost_pad
lassign [mos_gate mnw2 1] x2
hwire 2 [expr {$x - 0.2}] [expr {$x2 + 0.2}] $boost_pad 0.4

# Ground strip under MNW1, MNW2 and MNC, tied to the logic rail
set strip_d_y 65.85
ptap 90.5 [expr {$strip_d_y - 0.3}] [expr {$settle_width - 0.3}] [expr {$strip_d_y + 0.3}]

# ---------------------------------------------------------------- switch driver and timer resistor
# MNC (40 um in one finger) and RT stand in the column right of MNW2.
mos mnc sg13_hv_nmos 40 0.45 1 112.0 66.6
res rt 0.5 40 114.9 67.0
mos_legs mnc 0 $strip_d_y
ptap 113.7 [expr {$strip_d_y - 0.3}] 114.3 106.5

# switch_gate from MNC to MPW2
set x [tap_stripe mnc 1 67.3 2]
rect m2 [expr {$switch_2_x - 0.2}] [expr {$switch_2_pad - 0.2}] [expr {$switch_2_x + 0.2}] 67.5
hwire 2 [expr {$switch_2_x - 0.2}] [expr {$x + 0.23}] 67.3 0.4

# ---------------------------------------------------------------- lanes
# vdd on the left edge, vss on the right edge, vb1 and vb2 up to the top
vwire 3 $lane_vdd $vdd_low_y 96.8 0.5
via $lane_vdd $vdd_low_y 2 3
via $lane_vdd $vdd_mid_y 2 3

vwire 3 $lane_vss 0.3 [expr {$strip_d_y + 0.3}] 1.0
stack [expr {$lane_vss - 0.4}] 0.5 [expr {$lane_vss + 0.4}] 0.9 2 3
foreach y [list $strip_y $strip_d_y] {
    stack [expr {$lane_vss - 0.4}] [expr {$y - 0.15}] [expr {$lane_vss + 0.4}] [expr {$y + 0.15}] 1 3
}

vwire 3 $lane_vb1 $drain_d2_y $settle_height 1.2
stack [expr {$lane_vb1 - 0.5}] [expr {$drain_d2_y - 0.8}] [expr {$lane_vb1 + 0.5}] [expr {$drain_d2_y + 0.8}] 2 3
vwire 3 $lane_vb2 $drain_d1_y $settle_height 1.2
foreach y [list $drain_d1_y $mnw2_y] {
    stack [expr {$lane_vb2 - 0.5}] [expr {$y - 0.8}] [expr {$lane_vb2 + 0.5}] [expr {$y + 0.8}] 2 3
}
name vb1 3 $lane_vb1 [expr {$settle_height - 0.3}]
name vb2 3 $lane_vb2 [expr {$settle_height - 0.3}]

# ---------------------------------------------------------------- logic band
# NMOS row on the vss rail with its gates in one row along the top, six
# channel tracks, and the PMOS row on the vdd rail above. Every gate pad
# faces left, so a gate and the drain of the same column never share an x.
set logic_vss_y 79.4
set gate_n_y    90.6
set low_n_y     89.2
set logic_vdd_y 96.8
set pmos_y      97.5
set low_p_y     98.8
set y 91.4
foreach net {t0 t1 t2 t3 t4 t5} {
    set track($net) $y
    set y [expr {$y + 0.8}]
}
foreach {net slot} {pre_n t0 pre_on t0 en t1 bulk t1 switch_gate t1 dummy_gate t2
        hold_n t2 bulk_timer t2 released t3 feed_keep t3 hold t3 feed_cut t4
        bulk_n t4 feed_late t5 timer_r t5} {
    set track($net) $track($slot)
}

# NMOS top-aligned on the gate row; a device high in a stack keeps its
# source off the rail
proc settle_nmos {name w nf x {grounded 1}} {
    mos $name sg13_hv_nmos $w 0.45 $nf $x [expr {$::gate_n_y - $w - 0.4}]
    if {$grounded} {
        mos_legs $name 0 $::logic_vss_y
    }
}

proc settle_pmos {name w nf x {l 0.4}} {
    mos $name sg13_hv_pmos $w $l $nf [expr {$x - 0.62}] $::pmos_y
}

# A gate column: both pads on the left, joined on metal3, with a via to the
# net's track
proc settle_gates {nmos pmos net} {
    lassign [mos_gate $nmos 0] x y1
    lassign [mos_gate $pmos 0] - y2
    via $x $y1 2 3
    via $x $y2 2 3
    vwire 3 $x $y1 $y2 0.3
    if {$net ne {}} {
        via $x $::track($net) 2 3
    }
    return $x
}

# A drain column: stripe 1 of the NMOS and of the PMOS joined on metal3
proc settle_drains {nmos pmos {net {}}} {
    set x [tap_stripe $nmos 1 $::low_n_y 3]
    tap_stripe $pmos 1 $::low_p_y 3
    vwire 3 $x $::low_n_y $::low_p_y 0.3
    if {$net ne {}} {
        via $x $::track($net) 2 3
    }
    return $x
}

# Rails
rect m1 0.0 [expr {$logic_vss_y - 0.6}] 111.0 [expr {$logic_vss_y + 0.6}]
rect m2 0.0 [expr {$logic_vss_y - 0.6}] 111.0 [expr {$logic_vss_y + 0.6}]
ptap 0.3 [expr {$logic_vss_y - 0.45}] 110.7 [expr {$logic_vss_y + 0.4}]
stack 0.5 [expr {$logic_vss_y - 0.2}] 110.5 [expr {$logic_vss_y + 0.1}] 1 2
rect m1 106.0 [expr {$strip_d_y - 0.3}] 107.0 [expr {$logic_vss_y + 0.6}]

rect m1 0.0 [expr {$logic_vdd_y - 0.6}] 102.0 [expr {$logic_vdd_y + 0.6}]
rect m2 0.0 [expr {$logic_vdd_y - 0.6}] 102.0 [expr {$logic_vdd_y + 0.6}]
ntap 1.2 [expr {$logic_vdd_y - 0.35}] 62.8 [expr {$logic_vdd_y + 0.35}]
stack 1.4 [expr {$logic_vdd_y - 0.13}] 62.6 [expr {$logic_vdd_y + 0.13}] 1 2
rect nwell 0.9 [expr {$logic_vdd_y - 0.6}] 63.13 108.74
via $lane_vdd $logic_vdd_y 2 3

# ---------------------------------------------------------------- pre_n = NAND(pre, en)
settle_nmos mna2 4 1 3.0
settle_nmos mna1 4 1 6.0 0
settle_pmos mpa2 4 1 3.0
settle_pmos mpa1 4 1 6.0
mos_legs mpa2 0 $logic_vdd_y
mos_legs mpa1 0 $logic_vdd_y
set en_x  [settle_gates mna2 mpa2 en]
set pre_x [settle_gates mna1 mpa1 {}]
tap_stripe mna2 1 $low_n_y 2
tap_stripe mna1 0 $low_n_y 2
hwire 2 [stripe mna2 1] [stripe mna1 0] $low_n_y 0.3
settle_drains mna1 mpa1 pre_n
set x [tap_stripe mpa2 1 $low_p_y 3]
vwire 3 $x $track(pre_n) $low_p_y 0.3
via $x $track(pre_n) 2 3


# ---------------------------------------------------------------- dummy_gate and released
settle_nmos mnd 4  1 9.5
settle_pmos mpd 10 4 9.5
mos_legs mpd 0 $logic_vdd_y
settle_gates mnd mpd pre_n
settle_drains mnd mpd dummy_gate
strap mpd {1 3} [expr {$low_p_y + 1.2}] 0.3
hwire 2 [stripe mnd 1] $dummy_x $track(dummy_gate) 0.3
via $dummy_x $track(dummy_gate) 2 4
vwire 4 $dummy_x $dummy_y $track(dummy_gate) 0.4

settle_nmos mne 4 1 14.5
settle_pmos mpe 4 1 14.5
mos_legs mpe 0 $logic_vdd_y
settle_gates mne mpe dummy_gate
settle_drains mne mpe released

# ---------------------------------------------------------------- feed_keep = NAND(en, released, pre_n)
settle_nmos mnl5 3 1 17.5
settle_nmos mnl2 3 1 20.5 0
settle_nmos mnl1 3 1 23.5 0
foreach name {mpl5 mpl2 mpl1} x {17.5 20.5 23.5} {
    settle_pmos $name 2 1 $x
    mos_legs $name 0 $logic_vdd_y
}
settle_gates mnl5 mpl5 pre_n
settle_gates mnl2 mpl2 released
settle_gates mnl1 mpl1 en
foreach {lower upper} {mnl5 mnl2 mnl2 mnl1} {
    tap_stripe $lower 1 $low_n_y 2
    tap_stripe $upper 0 $low_n_y 2
    hwire 2 [stripe $lower 1] [stripe $upper 0] $low_n_y 0.3
}
foreach name {mpl5 mpl2} {
    tap_stripe $name 1 $low_p_y 2
}
hwire 2 [stripe mpl5 1] [stripe mpl1 1] $low_p_y 0.3
settle_drains mnl1 mpl1 feed_keep

# ---------------------------------------------------------------- feed_cut and feed_late
settle_nmos mnl3 2 1 26.5
settle_pmos mpl3 1 1 26.5 1
mos_legs mpl3 0 $logic_vdd_y
settle_gates mnl3 mpl3 feed_keep
set x [tap_stripe mnl3 1 $low_n_y 3]
vwire 3 $x $low_n_y $track(feed_cut) 0.3
set x2 [tap_stripe mpl3 1 $low_p_y 3]
vwire 3 $x2 $track(feed_cut) $low_p_y 0.3
hwire 3 $x $x2 $track(feed_cut) 0.4
via $x $track(feed_cut) 2 3
hwire 2 $feed_cut_x $x $track(feed_cut) 0.3
via $feed_cut_x $track(feed_cut) 2 4
vwire 4 $feed_cut_x $feed_pad_y $track(feed_cut) 0.4

settle_nmos mnl4 2 1 30.0
settle_pmos mpl4 4 1 30.0
mos_legs mpl4 0 $logic_vdd_y
settle_gates mnl4 mpl4 feed_cut
settle_drains mnl4 mpl4 feed_late
hwire 2 $feed_late_x [stripe mnl4 1] $track(feed_late) 0.3
via $feed_late_x $track(feed_late) 2 4
vwire 4 $feed_late_x $feed_pad_y $track(feed_late) 0.4

# ---------------------------------------------------------------- hold_n = NAND(feed_late, en), hold
settle_nmos mnk2 4 1 33.0
settle_nmos mnk1 4 1 36.0 0
settle_pmos mpk2 4 1 33.0
settle_pmos mpk1 4 1 36.0
mos_legs mpk2 0 $logic_vdd_y
mos_legs mpk1 0 $logic_vdd_y
settle_gates mnk2 mpk2 en
settle_gates mnk1 mpk1 feed_late
tap_stripe mnk2 1 $low_n_y 2
tap_stripe mnk1 0 $low_n_y 2
hwire 2 [stripe mnk2 1] [stripe mnk1 0] $low_n_y 0.3
tap_stripe mpk2 1 $low_p_y 2
hwire 2 [stripe mpk2 1] [stripe mpk1 1] $low_p_y 0.3
settle_drains mnk1 mpk1 hold_n

settle_nmos mnk3 8 1 39.0
settle_pmos mpk3 8 2 39.0
mos_legs mpk3 0 $logic_vdd_y
settle_gates mnk3 mpk3 hold_n
settle_drains mnk3 mpk3 hold
hwire 2 [stripe mnk3 1] $hold_x $track(hold) 0.3
via $hold_x $track(hold) 2 4
vwire 4 $hold_x $hold_y $track(hold) 0.4

# hold also reaches MPG through metal4 over the source rows
lassign [mos_gate mpg 1] x y
via $x $y 2 4
set hold_run_y 44.5
vwire 4 $x $y $hold_run_y 0.4
hwire 4 [expr {$hold_x - 0.2}] [expr {$x + 0.2}] $hold_run_y 0.4

# ---------------------------------------------------------------- bulk timer
settle_nmos mnt 2 1 42.5
settle_pmos mpt 2 1 42.5
mos_legs mpt 0 $logic_vdd_y
settle_gates mnt mpt pre_n
set bulk_timer_x [tap_stripe mnt 1 $low_n_y 3]
vwire 3 $bulk_timer_x $low_n_y $track(bulk_timer) 0.3
set timer_x [tap_stripe mpt 1 $low_p_y 3]
vwire 3 $timer_x $track(timer_r) $low_p_y 0.3
via $timer_x $track(timer_r) 2 3

# bulk = NOR(pre_n, bulk_timer)
settle_nmos mnn1 2 1 45.5
settle_nmos mnn2 2 1 48.5
settle_pmos mpn1 4 1 45.5
settle_pmos mpn2 4 1 48.5
mos_legs mpn1 0 $logic_vdd_y
settle_gates mnn1 mpn1 pre_n
settle_gates mnn2 mpn2 bulk_timer
tap_stripe mnn1 1 $low_n_y 2
hwire 2 [stripe mnn1 1] [stripe mnn2 1] $low_n_y 0.3
tap_stripe mpn1 1 $low_p_y 2
tap_stripe mpn2 0 $low_p_y 2
hwire 2 [stripe mpn1 1] [stripe mpn2 0] $low_p_y 0.3
settle_drains mnn2 mpn2 bulk

# bulk_n and boost_bottom
settle_nmos mni1 2 1 51.5
settle_pmos mpi1 4 1 51.5
mos_legs mpi1 0 $logic_vdd_y
settle_gates mni1 mpi1 bulk
settle_drains mni1 mpi1 bulk_n

settle_nmos mni2 10 1 54.5
settle_pmos mpi2 10 2 54.5
mos_legs mpi2 0 $logic_vdd_y
settle_gates mni2 mpi2 bulk_n
set boost_bottom_x [settle_drains mni2 mpi2]
set boost_bottom_y 101.5
vwire 3 $boost_bottom_x $low_p_y $boost_bottom_y 0.3

# ---------------------------------------------------------------- pre_on and switch_gate
settle_nmos mnb 8  1 58.5
settle_pmos mpb 16 1 58.5
mos_legs mpb 0 $logic_vdd_y
settle_gates mnb mpb pre_n
settle_drains mnb mpb pre_on

settle_pmos mpc 10 2 60.65
mos_legs mpc 0 $logic_vdd_y
lassign [mos_gate mpc 0] x y
via $x $y 2 3
vwire 3 $x $track(pre_on) $y 0.3
via $x $track(pre_on) 2 3
set x [tap_stripe mpc 1 $low_p_y 3]
vwire 3 $x $track(switch_gate) $low_p_y 0.3
via $x $track(switch_gate) 2 3
vwire 3 $switch_1_x $switch_1_pad $track(switch_gate) 0.3
via $switch_1_x $track(switch_gate) 2 3

# MNC: gate from pre_on, drain on the switch_gate track
lassign [mos_gate mnc 0] x y
via $x $y 2 3
vwire 3 $x $track(pre_on) $y 0.3
via $x $track(pre_on) 2 3
hwire 2 [stripe mnb 1] $x $track(pre_on) 0.3
set x [tap_stripe mnc 1 $track(switch_gate) 2]
hwire 2 [stripe mpc 1] [expr {$x + 0.25}] $track(switch_gate) 0.3

# ---------------------------------------------------------------- bootstrap
# MPBX and MPBT have a well of their own on boost_top, tapped on the right.
# boost_gate rises from the gates of MNW1 and MNW2 through MNBG to MPBX.
settle_nmos mnbg 4 1 97.07
settle_pmos mpbx 8 1 97.07
settle_pmos mpbt 4 1 99.5
mos_legs mpbt 0 $logic_vdd_y
rect nwell 96.45 $pmos_y 102.0 [expr {$pmos_y + 9.24}]
ntap 101.13 [expr {$pmos_y + 0.62}] 101.73 [expr {$pmos_y + 4.62}]

set x [settle_gates mnbg mpbx bulk_n]
set boost_x [tap_stripe mnbg 1 $low_n_y 3]
lassign [mos_gate mpbt 0] x2 y2
tap_stripe mpbx 1 $y2 3
vwire 3 $boost_x $boost_pad $y2 0.3
via $boost_x $boost_pad 2 3
hwire 2 $boost_x [expr {$x2 + 0.2}] $y2 0.4

set boost_top_x 92.0
tap_stripe mpbx 0 $low_p_y 2
tap_stripe mpbt 1 $low_p_y 2
stack 101.30 [expr {$low_p_y - 0.13}] 101.56 [expr {$low_p_y + 0.13}] 1 2
hwire 2 [expr {$boost_top_x - 0.2}] 101.56 $low_p_y 0.3
via $boost_top_x $low_p_y 2 6

# ---------------------------------------------------------------- track runs
# pre_n, en and bulk_n as one run each; the other tracks are joined where
# their columns sit.
hwire 2 [stripe mpa2 1] [lindex [mos_gate mnb 0] 0] $track(pre_n) 0.3
hwire 2 $en_x [lindex [mos_gate mnk2 0] 0] $track(en) 0.3
hwire 2 [stripe mni1 1] [lindex [mos_gate mnbg 0] 0] $track(bulk_n) 0.3
hwire 2 [stripe mne 1] [lindex [mos_gate mnl2 0] 0] $track(released) 0.3
hwire 2 [stripe mnl1 1] [lindex [mos_gate mnl3 0] 0] $track(feed_keep) 0.3
hwire 2 [stripe mnk1 1] [lindex [mos_gate mnk3 0] 0] $track(hold_n) 0.3
hwire 2 [stripe mnn2 1] [lindex [mos_gate mni1 0] 0] $track(bulk) 0.3
hwire 2 [expr {$feed_cut_x}] [lindex [mos_gate mnl4 0] 0] $track(feed_cut) 0.3
hwire 2 $feed_late_x [lindex [mos_gate mnk1 0] 0] $track(feed_late) 0.3


# ---------------------------------------------------------------- timer resistor and capacitor
# RT: bulk_timer at its lower head, timer_r at its upper head
set bottom [res_head rt 0 3]
set top [res_head rt 1 3]
lassign $::res(rt) x1 x2
set return_x 116.3
rect m3 $x1 [expr {$bottom - 0.23}] [expr {$return_x + 0.15}] [expr {$bottom + 0.23}]
vwire 3 $return_x $bottom $track(bulk_timer) 0.3
via $return_x $track(bulk_timer) 2 3
hwire 2 $bulk_timer_x $return_x $track(bulk_timer) 0.3
set x [expr {($x1 + $x2) / 2.0}]
vwire 3 $x $track(timer_r) $top 0.3
via $x $track(timer_r) 2 3
hwire 2 $timer_x $x $track(timer_r) 0.3

# CT over the NMOS row: bottom plate on the vss rail, top plate reached on
# TopMetal1 at the bulk_timer track
cap ct 18 21.5 78.8
via 32.0 $logic_vss_y 1 5
via $bulk_timer_x $track(bulk_timer) 2 6
lassign $::cap(ct) x1 y1 x2 y2
rect m6 [expr {$x2 - 0.4}] [expr {$track(bulk_timer) - 1.1}] [expr {$bulk_timer_x + 1.1}] [expr {$track(bulk_timer) + 1.1}]

# CB over the right half of the logic: bottom plate from MNI2 and MPI2,
# top plate reached on TopMetal1 from the bootstrap well
cap cb 42 46.0 72.3
via $boost_bottom_x $boost_bottom_y 3 5
lassign $::cap(cb) x1 y1 x2 y2
rect m6 [expr {$x2 - 0.4}] [expr {$low_p_y - 1.1}] [expr {$boost_top_x + 1.1}] [expr {$low_p_y + 1.1}]

# ---------------------------------------------------------------- ports on the top edge
foreach {net x} [list en $en_x pre $pre_x] {
    vwire 3 $x $gate_n_y $settle_height 0.3
    name $net 3 $x [expr {$settle_height - 0.3}]
}
foreach {net x} {preb 4.05 vb 7.5} {
    vwire 3 $x [expr {$settle_height - 2.0}] $settle_height 0.3
    name $net 3 $x [expr {$settle_height - 0.3}]
}
set y [expr {$settle_height - 1.5}]
via $iref_x $y 3 4
vwire 3 $iref_x $y $settle_height 0.3
name iref 3 $iref_x [expr {$settle_height - 0.3}]

set settle_ports [list pre $pre_x preb 4.05 en $en_x iref $iref_x vb 7.5 vb1 $lane_vb1 vb2 $lane_vb2]

save bw_settle
