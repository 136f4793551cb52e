# ============================================================================
# bw_settle.tcl  precharge driver, its switches and the release logic
# ============================================================================
# The feed row continues the iref units of bw_bias at the same height, and
# the replica and the PMOS rows stand above it in the order the current
# flows. Nets that cross bands run on metal4, clear of the straps below and
# of the logic's metal3.

cellname create bw_settle
load bw_settle

set settle_width  124.0
set settle_height 115.5
set settle_vdd_y  27.3

# ---------------------------------------------------------------- helpers
# Every stripe index of a MOS
proc settle_all {name} {
    set indices {}
    for {set i 0} {$i < [llength [lindex $::mos($name) 0]]} {incr i} {
        lappend indices $i
    }
    return $indices
}

# The x of the pad that mos_gate draws on the left of a MOS
proc settle_pad {name} {
    return [expr {[stripe $name 0] - 0.6}]
}

# Logic NMOS, top-aligned on one gate row. A device high in a stack keeps
# its source off the rail.
proc settle_nmos {name w nf x {grounded 1}} {
    mos $name sg13_hv_nmos $w 0.45 $nf $x [expr {$::gate_n_y - $w - 0.4}]
    if {$grounded} {
        mos_legs $name 0 $::logic_vss_y
    }
}

# Logic PMOS on the vdd rail, stripe 0 at the x of its NMOS partner
proc settle_pmos {name w nf x {grounded 1} {l 0.4}} {
    mos $name sg13_hv_pmos $w $l $nf [expr {$x - 0.62}] $::logic_pmos_y
    if {$grounded} {
        mos_legs $name 0 $::logic_vdd_y
    }
}

# Gate pads of an NMOS and its PMOS joined on metal3, with a via to a channel
proc settle_gates {nmos pmos net} {
    lassign [mos_gate $nmos 0] x y1
    lassign [mos_gate $pmos 0] - y2
    via $x $y1 2 3
    via $x $y2 2 3
    vwire 3 $x $y1 $y2 0.3
    if {$net ne {}} {
        via $x $::channel($net) 2 3
    }
    return $x
}

# Stripe 1 of an NMOS and of its PMOS joined on metal3
proc settle_drains {nmos pmos {net {}}} {
    set x [tap_stripe $nmos 1 $::low_n_y 3]
    tap_stripe $pmos 1 $::low_p_y 3
    vwire 3 $x $::low_n_y $::low_p_y 0.3
    if {$net ne {}} {
        via $x $::channel($net) 2 3
    }
    return $x
}

# Two stripes joined on metal2 at height y
proc settle_link {first index_1 second index_2 y} {
    tap_stripe $first $index_1 $y 2
    tap_stripe $second $index_2 $y 2
    hwire 2 [stripe $first $index_1] [stripe $second $index_2] $y 0.3
}

# A row of PMOS segments of l = 0.5 um at one stripe pitch from x = 1.0,
# each top-aligned with a 10 um device placed at y. The generator rounds a
# finger to 10 nm, and the heights that mos keeps are rounded to match.
proc settle_row {y segments} {
    set x 1.0
    set names {}
    foreach {name w nf} $segments {
        set w_drawn [expr {round($w * 100) / 100.0}]
        mos $name sg13_hv_pmos $w 0.5 $nf $x [expr {$y + 10.0 - $w_drawn}]
        lassign $::mos($name) stripes bottom top gate
        set ::mos($name) [list $stripes {*}[lmap value [list $bottom $top $gate] {
            expr {round($value * 200) / 200.0}
        }]]
        set x [expr {[stripe $name end] + 0.11}]
        lappend names $name
    }
    return $names
}

# Stretches from x1 to x2 left between the gaps {from to ...}, in order
proc settle_spans {x1 x2 gaps} {
    set spans {}
    foreach {from to} $gaps {
        lappend spans $x1 $from
        set x1 $to
    }
    lappend spans $x1 $x2
    return $spans
}

# A vdd rail on metal1 and metal2 over an n-tap. Where one of the named
# PMOS hangs down into it, the tap and the metal1 stop short of its
# diffusion and drains, and its sources meet the metal2 through via1.
proc settle_rail {y x2 names} {
    set metal_gaps {}
    set tap_gaps {}
    foreach name $names {
        lappend metal_gaps [expr {[stripe $name 1] - 0.33}] [expr {[stripe $name end] + 0.33}]
        lappend tap_gaps [expr {[stripe $name 0] - 1.15}] [expr {[stripe $name end] + 1.15}]
    }
    rect m2 0.0 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    foreach {left right} [settle_spans 0.0 $x2 $metal_gaps] {
        rect m1 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
    }
    foreach {left right} [settle_spans 1.3 113.1 $tap_gaps] {
        ntap $left [expr {$y - 0.35}] $right [expr {$y + 0.2}]
        stack [expr {$left + 0.2}] [expr {$y - 0.2}] [expr {$right - 0.2}] [expr {$y + 0.06}] 1 2
    }
    # Legs run 0.3 um past the rail centre to give the via1 on them an
    # endcap of metal1.
    foreach name $names {
        mos_legs $name 0 [expr {$y - 0.3}]
        for {set index 2} {$index < [llength [lindex $::mos($name) 0]] - 1} {incr index 2} {
            tap_stripe $name $index $y 2
        }
    }
}

# A metal2 strap at height y with via1 at every x listed, reaching 0.25 um
# past the outer vias and further to every x in reach
proc settle_strap {xs y width {reach {}}} {
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {[lindex $xs end] + 0.25}]
    foreach x $reach {
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    hwire 2 $x1 $x2 $y $width
    foreach x $xs {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# ---------------------------------------------------------------- heights
set vss_rail_y    0.7
set feed_unit_y   2.6
set feed_cut_y    13.4
set band_b_y      14.0
set qr_y          19.65
set strip_b_y     25.7
set vdd_low_y     27.3
set source_1_y    27.6
set vdd_mid_y     39.4
set source_2_y    39.6
set hold_run_y    44.5
set switch_1_y    53.4
set strip_d_y     65.85
set switch_2_y    67.2
set logic_vss_y   79.4
set low_n_y       89.2
set gate_n_y      90.6
set logic_vdd_y   96.8
set logic_pmos_y  97.5
set low_p_y       98.8

# ---------------------------------------------------------------- lanes
set lane_vdd      0.6
set lane_vss_4    3.0
set lane_vdd_3    104.5
set lane_vb1      117.9
set lane_vb2      119.9
set lane_vss      122.7

# ---------------------------------------------------------------- feed row
# MNR1 to MNR20 share one diffusion of 20 fingers, one to a unit, with a
# dummy of two fingers at each end.
mos mnr_dummy_left  sg13_hv_nmos 10 1 2  0.60  $feed_unit_y
mos mnr             sg13_hv_nmos 10 1 20 4.84  $feed_unit_y
mos mnr_dummy_right sg13_hv_nmos 10 1 2  33.92 $feed_unit_y

# Ground rail
rect m1 0.0 0.0 $settle_width 1.4
rect m2 0.0 0.0 $settle_width 1.4
ptap 0.3 0.25 [expr {$settle_width - 0.3}] 1.15
stack 0.5 0.55 [expr {$settle_width - 0.5}] 0.85 1 2
name vss 1 60.0 $vss_rail_y

foreach name {mnr_dummy_left mnr mnr_dummy_right} {
    mos_legs $name 0 $vss_rail_y
}
foreach name {mnr_dummy_left mnr_dummy_right} {
    mos_legs $name 1 $vss_rail_y
    set x [stripe $name 0]
    set y [lindex $::mos($name) 3]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# source_d
set source_d_y [expr {$feed_unit_y + 8.5}]
mos_strap mnr 1 $source_d_y 1.0 [stripe mnr 1] 58.5

# ---------------------------------------------------------------- feed cut
# MPFG has its well on feed_gate, MPFI and MPF share one on iref. Each well
# is tapped by a vertical strip on the left of its devices.
mos mpfg sg13_hv_pmos 10 0.4 2 5.30  $feed_cut_y
mos mpfi sg13_hv_pmos 10 0.4 2 10.20 $feed_cut_y
mos mpf  sg13_hv_pmos 10 0.4 4 13.76 $feed_cut_y

set tap_bottom [expr {$feed_cut_y + 0.62}]
set tap_top    [expr {$feed_cut_y + 10.62}]
set bar_y      [expr {$feed_cut_y + 0.30}]
set well_top   [expr {$feed_cut_y + 11.24}]
rect nwell 4.47 $feed_cut_y 8.40 $well_top
rect nwell 13.30 $feed_cut_y 13.76 $well_top
foreach x {4.77 13.23} {
    rect nsd $x $tap_bottom [expr {$x + 0.6}] $tap_top
    rect nsc [expr {$x + 0.08}] [expr {$tap_bottom + 0.08}] [expr {$x + 0.52}] [expr {$tap_top - 0.08}]
    rect m1 [expr {$x - 0.05}] [expr {$bar_y - 0.15}] [expr {$x + 0.65}] [expr {$tap_top + 0.05}]
}

# feed_gate: MPFG, the gates of the feed row and the drains of MPF
mos_legs mpfg 0 $bar_y
mos_legs mpfg 1 $bar_y
rect m1 4.72 [expr {$bar_y - 0.15}] [expr {[stripe mpfg 2] + 0.13}] [expr {$bar_y + 0.15}]
set x [stripe mpfg 1]
rect m1 [expr {$x - 0.13}] [expr {[lindex $::mos(mnr) 3] - 0.08}] [expr {$x + 0.13}] [expr {$bar_y + 0.15}]
set feed_strap_y [expr {$feed_cut_y + 3.0}]
mos_strap mpf 1 $feed_strap_y 0.4 [expr {$x - 0.25}] [stripe mpf 3]
rect via1 [expr {$x - 0.13}] [expr {$feed_strap_y - 0.13}] [expr {$x + 0.13}] [expr {$feed_strap_y + 0.13}]

# iref: MPFI, the sources of MPF and their tap, up to the top edge
mos_legs mpfi 0 $bar_y
mos_legs mpfi 1 $bar_y
mos_legs mpf 0 $bar_y
rect m1 [expr {[stripe mpfi 0] - 0.13}] [expr {$bar_y - 0.15}] [expr {[stripe mpf 4] + 0.13}] [expr {$bar_y + 0.15}]
set iref_x 13.53
set y [expr {$feed_cut_y + 6.0}]
stack [expr {$iref_x - 0.13}] [expr {$y - 0.13}] [expr {$iref_x + 0.13}] [expr {$y + 0.13}] 1 4
vwire 4 $iref_x $y [expr {$settle_height - 1.3}] 0.4

# Gate pads: feed_late on MPFG and MPFI, feed_cut on MPF
set feed_late_x 8.0
lassign [mos_gate mpfg 1] - feed_pad_y
lassign [mos_gate mpfi 0] x
rect m2 [expr {$feed_late_x - 0.2}] [expr {$feed_pad_y - 0.2}] [expr {$x + 0.2}] [expr {$feed_pad_y + 0.2}]
via $feed_late_x $feed_pad_y 2 4
lassign [mos_gate mpf 1] feed_cut_x
via $feed_cut_x $feed_pad_y 2 4

# ---------------------------------------------------------------- replica
# QR1 and QR2 abut, diode connected, over RER. Their emitters reach the
# upper head of RER on one metal2 plate, and the collectors rise on metal3.
npn qr1 5 22.70 $qr_y
npn qr2 5 36.80 $qr_y
res rer 20 0.716 23.45 $band_b_y

foreach name {qr1 qr2} {
    lassign $::npn($name) left right base emitter collector
    rect m1 $left [expr {$base - 0.12}] [expr {$left + 0.325}] [expr {$collector + 0.22}]
    rect m1 [expr {$right - 0.325}] [expr {$base - 0.12}] $right [expr {$collector + 0.22}]
    stack [expr {$left + 0.1}] [expr {$collector - 0.1}] [expr {$right - 0.1}] [expr {$collector + 0.1}] 1 3
}
lassign $::npn(qr1) left - - emitter collector
lassign $::npn(qr2) - right
rect m3 $left [expr {$collector - 0.2}] $right [expr {$collector + 0.2}]
rect m2 $left [expr {$emitter - 0.7775}] $right [expr {$emitter + 0.7775}]

# replica_e
set top [res_head rer 1 2]
lassign $::res(rer) x1 x2
rect m2 [expr {$x1 + 0.05}] [expr {$top - 0.23}] [expr {$x2 - 0.05}] [expr {$emitter - 0.7}]
name replica_e 2 33.45 17.0

# Lower head of RER down to the ground rail
set bottom [res_head rer 0 3]
rect m3 24.0 0.3 26.0 [expr {$bottom + 0.2}]
stack 24.1 0.5 25.9 0.9 2 3

# ---------------------------------------------------------------- feed switch
# MNRS stands under the hold riser on metal4. Its straps reach back to
# source_d and to the source_gate riser at x = 57.
mos mnrs sg13_hv_nmos 10 0.45 2 63.44 $band_b_y
set mnrs_source_y [expr {$band_b_y + 1.2}]
set mnrs_drain_y  [expr {$band_b_y + 8.0}]
set x [stripe mnrs 1]
mos_strap mnrs 0 $mnrs_source_y 1.0 56.5 $x
mos_strap mnrs 1 $mnrs_drain_y 1.0 56.5 $x
rect m2 56.5 $source_d_y 58.5 $mnrs_source_y
lassign [mos_gate mnrs 1] hold_x hold_y
via $hold_x $hold_y 2 4

# Ground strip above the band
ptap 19.0 [expr {$strip_b_y - 0.3}] [expr {$settle_width - 0.3}] [expr {$strip_b_y + 0.3}]

# ---------------------------------------------------------------- source rows
# MPS1 to MPS10 fill two rows of 100 fingers in one well, and MPRD1 to
# MPRD4 stand between their segments, two in each row, symmetric about the
# centre of the array. The MPRD fingers are 0.67 um wider than the MPS
# fingers, so each MPRD is top-aligned with its row and hangs down into
# the rail below it.
set mprd_w    [expr {32.0 / 3}]
set lower_row [settle_row $source_1_y [list \
    mps_lower_1 10 20 mprd1 $mprd_w 3 mps_lower_2 10 60 mprd4 $mprd_w 3 mps_lower_3 10 20]]
set upper_row [settle_row $source_2_y [list \
    mps_upper_1 10 40 mprd2 $mprd_w 3 mps_upper_2 10 20 mprd3 $mprd_w 3 mps_upper_3 10 40]]
mos mpg sg13_hv_pmos 3 0.5 1 113.6 $source_2_y
rect nwell 0.7 26.6 116.3 50.84

# Supply rails; only the lower one reaches the right edge
settle_rail $vdd_low_y $settle_width {mprd1 mprd4}
settle_rail $vdd_mid_y 116.0 {mprd2 mprd3}
foreach name {mps_lower_1 mps_lower_2 mps_lower_3} {
    mos_legs $name 0 $vdd_low_y
}
foreach name {mps_upper_1 mps_upper_2 mps_upper_3 mpg} {
    mos_legs $name 0 $vdd_mid_y
}
name vdd 1 60.0 $vdd_low_y

# replica and source_gate straps, each row's gates joined and taken down
# on the left
foreach {row replica_y gate_y reach} [list $lower_row 30.5 35.8 {} $upper_row 42.5 47.8 108.0] {
    set replica_drains {}
    set gate_drains {}
    foreach name $row {
        foreach index [settle_all $name] {
            if {$index % 2 == 0} {
                continue
            }
            if {[string match mprd* $name]} {
                lappend gate_drains [stripe $name $index]
            } else {
                lappend replica_drains [stripe $name $index]
            }
        }
    }
    settle_strap $replica_drains $replica_y 2.0
    set first [lindex $row 0]
    hwire 1 [stripe $first 0] [stripe [lindex $row end] end] [lindex $::mos($first) 3] 0.16
    lassign [mos_gate $first 0] x y
    settle_strap $gate_drains $gate_y 0.6 [list [expr {$x - 0.2}] {*}$reach]
    vwire 2 $x $gate_y $y 0.4
}

# MPG holds source_gate at vdd while hold is low
set x [tap_stripe mpg 1 42.0 2]
vwire 2 $x 42.0 47.8 0.3
hwire 2 108.0 [expr {$x + 0.15}] 47.8 0.6

# source_gate from the drains of MNRS to both rows
set x 57.0
via $x $mnrs_drain_y 2 3
vwire 3 $x $mnrs_drain_y 47.8 0.8
via $x 35.8 2 3
via $x 47.8 2 3

# ---------------------------------------------------------------- switch rows
# Each PMOS switch sits right of its dummy. MPW1 and MPW2 have their wells
# on replica, MPX1 and MPX2 on vb1 and vb2, each tapped along its bottom.
mos mpx2 sg13_hv_pmos 10 0.4 33  1.0   $switch_1_y
mos mpw2 sg13_hv_pmos 10 0.4 100 30.08 $switch_1_y
mos mpx1 sg13_hv_pmos 10 0.4 27  1.0   $switch_2_y
mos mpw1 sg13_hv_pmos 10 0.4 80  25.42 $switch_2_y
mos mnw1 sg13_hv_nmos 10 0.45 4  91.0  $switch_2_y
mos mnw2 sg13_hv_nmos 10 0.45 5  96.0  $switch_2_y

foreach name {mpx2 mpw2 mpx1 mpw1} {
    lassign $::box($name) x1 y1 x2 y2
    rect nwell $x1 [expr {$y1 - 0.76}] $x2 $y2
    ntap [expr {$x1 + 0.62}] [expr {$y1 - 0.45}] [expr {$x2 - 0.62}] [expr {$y1 + 0.05}]
    mos_legs $name 0 [expr {$y1 - 0.2}]
}
mos_legs mpx2 1 [expr {$switch_1_y - 0.2}]
mos_legs mpx1 1 [expr {$switch_2_y - 0.2}]

# Straps of 2 um: sources on replica, drains on vb1 and vb2
set source_d1_y [expr {$switch_1_y + 2.6}]
set drain_d1_y  [expr {$switch_1_y + 7.6}]
set source_d2_y [expr {$switch_2_y + 2.6}]
set mnw2_y      [expr {$switch_2_y + 5.1}]
set drain_d2_y  [expr {$switch_2_y + 7.6}]
mos_strap mpw2 0 $source_d1_y 2.0 [stripe mpw2 1] [stripe mpw2 1]
mos_strap mpw2 1 $drain_d1_y 2.0 [expr {[stripe mpx2 0] - 0.25}] [expr {$lane_vb2 + 0.6}]
strap mpx2 [settle_all mpx2] $drain_d1_y 2.0
mos_strap mpw1 0 $source_d2_y 2.0 [stripe mpw1 1] [expr {[stripe mnw2 5] + 0.25}]
strap mnw1 {1 3} $source_d2_y 2.0
strap mnw2 {1 3 5} $source_d2_y 2.0
strap mnw2 {0 2 4} $mnw2_y 2.0 [expr {$lane_vb2 + 0.6}]
mos_strap mpw1 1 $drain_d2_y 2.0 [expr {[stripe mpx1 0] - 0.25}] [expr {$lane_vb1 + 0.6}]
strap mpx1 [settle_all mpx1] $drain_d2_y 2.0
strap mnw1 {0 2 4} $drain_d2_y 2.0
name replica 2 60.0 $source_d2_y

# replica rises from the collectors through every replica strap
foreach x {33.0 44.0} {
    rect m3 [expr {$x - 1.0}] [expr {$collector - 0.2}] [expr {$x + 1.0}] [expr {$source_d2_y + 1.0}]
    foreach y [list 30.5 42.5 $source_d1_y $source_d2_y] {
        stack [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}] 2 3
    }
}

# Gate pads: dummy_gate joined on metal2, switch_gate, boost_gate
lassign [mos_gate mpx2 1] dummy_x dummy_y
via $dummy_x $dummy_y 2 4
lassign [mos_gate mpx1 1] x y
hwire 2 [expr {$x - 0.2}] [expr {$dummy_x + 0.2}] $y 0.4
via $dummy_x $y 2 4

lassign [mos_gate mpw2 1] switch_2_x switch_2_pad
lassign [mos_gate mpw1 1] switch_1_x switch_1_pad
via $switch_1_x $switch_1_pad 2 3

lassign [mos_gate mnw1 1] x boost_pad
lassign [mos_gate mnw2 1] x2
hwire 2 [expr {$x - 0.2}] [expr {$x2 + 0.2}] $boost_pad 0.4

# Ground strip under MNW1, MNW2 and MNC
ptap 90.5 [expr {$strip_d_y - 0.3}] [expr {$settle_width - 0.3}] [expr {$strip_d_y + 0.3}]

# ---------------------------------------------------------------- switch driver and timer resistor
# MNC (40 um in one finger) and RT stand in one column right of MNW2, with
# a tap strip between them.
mos mnc sg13_hv_nmos 40 0.45 1 112.0 66.6
res rt 0.5 40 114.9 67.0
mos_legs mnc 0 $strip_d_y
ptap 113.7 [expr {$strip_d_y - 0.3}] 114.3 106.5

# switch_gate from MNC to MPW2
set x [tap_stripe mnc 1 67.3 2]
rect m2 [expr {$switch_2_x - 0.2}] [expr {$switch_2_pad - 0.2}] [expr {$switch_2_x + 0.2}] 67.5
hwire 2 [expr {$switch_2_x - 0.2}] [expr {$x + 0.23}] 67.3 0.4

# ---------------------------------------------------------------- supply and ground lanes
vwire 3 $lane_vdd $vdd_low_y $logic_vdd_y 0.5
vwire 3 $lane_vdd_3 $vdd_low_y $logic_vdd_y 1.0
foreach y [list $vdd_low_y $vdd_mid_y $logic_vdd_y] {
    via $lane_vdd $y 2 3
    stack [expr {$lane_vdd_3 - 0.4}] [expr {$y - 0.2}] [expr {$lane_vdd_3 + 0.4}] [expr {$y + 0.06}] 2 3
}

vwire 3 $lane_vss 0.3 [expr {$strip_d_y + 0.3}] 1.0
stack [expr {$lane_vss - 0.4}] 0.5 [expr {$lane_vss + 0.4}] 0.9 2 3
foreach y [list $strip_b_y $strip_d_y] {
    stack [expr {$lane_vss - 0.4}] [expr {$y - 0.15}] [expr {$lane_vss + 0.4}] [expr {$y + 0.15}] 1 3
}
vwire 4 $lane_vss_4 0.3 [expr {$logic_vss_y + 0.4}] 1.0
foreach y [list $vss_rail_y $logic_vss_y] {
    stack [expr {$lane_vss_4 - 0.4}] [expr {$y - 0.2}] [expr {$lane_vss_4 + 0.4}] [expr {$y + 0.2}] 2 4
}

# ---------------------------------------------------------------- vb1 and vb2 to the top edge
vwire 3 $lane_vb1 $drain_d2_y $settle_height 1.2
vwire 3 $lane_vb2 $drain_d1_y $settle_height 1.2
foreach {x y} [list $lane_vb1 $drain_d2_y $lane_vb2 $drain_d1_y $lane_vb2 $mnw2_y] {
    stack [expr {$x - 0.5}] [expr {$y - 0.8}] [expr {$x + 0.5}] [expr {$y + 0.8}] 2 3
}
name vb1 3 $lane_vb1 [expr {$settle_height - 0.3}]
name vb2 3 $lane_vb2 [expr {$settle_height - 0.3}]

# ---------------------------------------------------------------- logic band
# NMOS row on the vss rail with its gates in one row along the top, six
# channel tracks, and the PMOS row on the vdd rail above. Every gate pad
# faces left, so the gate and the drain of a column never share an x.
set y 91.4
foreach tier {t0 t1 t2 t3 t4 t5} {
    set channel($tier) $y
    set y [expr {$y + 0.8}]
}
foreach {net          tier} {
         pre_n        t0
         pre_on       t0
         en           t1
         bulk         t1
         switch_gate  t1
         dummy_gate   t2
         hold_n       t2
         bulk_timer   t2
         released     t3
         feed_keep    t3
         hold         t3
         feed_cut     t4
         bulk_n       t4
         feed_late    t5
         timer_r      t5} {
    set channel($net) $channel($tier)
}

# Rails, tied to the ground strip under MNW2 on metal1
rect m1 0.0 [expr {$logic_vss_y - 0.6}] 111.0 [expr {$logic_vss_y + 0.6}]
rect m2 0.0 [expr {$logic_vss_y - 0.6}] 111.0 [expr {$logic_vss_y + 0.6}]
ptap 0.3 [expr {$logic_vss_y - 0.45}] 110.7 [expr {$logic_vss_y + 0.4}]
stack 0.5 [expr {$logic_vss_y - 0.2}] 110.5 [expr {$logic_vss_y + 0.1}] 1 2
rect m1 106.0 [expr {$strip_d_y - 0.3}] 107.0 [expr {$logic_vss_y + 0.6}]

rect m1 0.0 [expr {$logic_vdd_y - 0.6}] 105.2 [expr {$logic_vdd_y + 0.6}]
rect m2 0.0 [expr {$logic_vdd_y - 0.6}] 105.2 [expr {$logic_vdd_y + 0.6}]
ntap 1.2 [expr {$logic_vdd_y - 0.35}] 62.8 [expr {$logic_vdd_y + 0.35}]
stack 1.4 [expr {$logic_vdd_y - 0.13}] 62.6 [expr {$logic_vdd_y + 0.13}] 1 2
rect nwell 0.9 [expr {$logic_vdd_y - 0.6}] 63.13 108.74

# ---------------------------------------------------------------- pre_n = NAND(pre, en)
settle_nmos mna2 4 1 3.0
settle_nmos mna1 4 1 6.0 0
settle_pmos mpa2 4 1 3.0
settle_pmos mpa1 4 1 6.0
set en_stub_x  [settle_gates mna2 mpa2 en]
set pre_stub_x [settle_gates mna1 mpa1 {}]
settle_link mna2 1 mna1 0 $low_n_y
settle_drains mna1 mpa1 pre_n
set x [tap_stripe mpa2 1 $low_p_y 3]
vwire 3 $x $channel(pre_n) $low_p_y 0.3
via $x $channel(pre_n) 2 3

# ---------------------------------------------------------------- dummy_gate and released
settle_nmos mnd 4 1 9.5
settle_pmos mpd 10 4 9.5
settle_gates mnd mpd pre_n
settle_drains mnd mpd dummy_gate
strap mpd {1 3} [expr {$low_p_y + 1.2}] 0.3
hwire 2 [stripe mnd 1] $dummy_x $channel(dummy_gate) 0.3
via $dummy_x $channel(dummy_gate) 2 4
vwire 4 $dummy_x $dummy_y $channel(dummy_gate) 0.4

settle_nmos mne 4 1 14.5
settle_pmos mpe 4 1 14.5
settle_gates mne mpe dummy_gate
settle_drains mne mpe released

# ---------------------------------------------------------------- feed_keep = NAND(en, released, pre_n)
settle_nmos mnl5 3 1 17.5
settle_nmos mnl2 3 1 20.5 0
settle_nmos mnl1 3 1 23.5 0
settle_pmos mpl5 2 1 17.5
settle_pmos mpl2 2 1 20.5
settle_pmos mpl1 2 1 23.5
settle_gates mnl5 mpl5 pre_n
settle_gates mnl2 mpl2 released
settle_gates mnl1 mpl1 en
settle_link mnl5 1 mnl2 0 $low_n_y
settle_link mnl2 1 mnl1 0 $low_n_y
settle_link mpl5 1 mpl2 1 $low_p_y
hwire 2 [stripe mpl2 1] [stripe mpl1 1] $low_p_y 0.3
settle_drains mnl1 mpl1 feed_keep

# ---------------------------------------------------------------- feed_cut and feed_late
# MPL3 is 1 um long, so its drain stripe does not line up with MNL3's and
# each meets the channel on its own.
settle_nmos mnl3 2 1 26.5
settle_pmos mpl3 1 1 26.5 1 1
settle_gates mnl3 mpl3 feed_keep
set x [tap_stripe mnl3 1 $low_n_y 3]
vwire 3 $x $low_n_y $channel(feed_cut) 0.3
set x2 [tap_stripe mpl3 1 $low_p_y 3]
vwire 3 $x2 $channel(feed_cut) $low_p_y 0.3
hwire 3 $x $x2 $channel(feed_cut) 0.4
via $x $channel(feed_cut) 2 3
via $feed_cut_x $channel(feed_cut) 2 4
vwire 4 $feed_cut_x $feed_pad_y $channel(feed_cut) 0.4

settle_nmos mnl4 2 1 30.0
settle_pmos mpl4 4 1 30.0
settle_gates mnl4 mpl4 feed_cut
settle_drains mnl4 mpl4 feed_late
via $feed_late_x $channel(feed_late) 2 4
vwire 4 $feed_late_x $feed_pad_y $channel(feed_late) 0.4

# ---------------------------------------------------------------- hold_n = NAND(feed_late, en), hold
settle_nmos mnk2 4 1 33.0
settle_nmos mnk1 4 1 36.0 0
settle_pmos mpk2 4 1 33.0
settle_pmos mpk1 4 1 36.0
settle_gates mnk2 mpk2 en
settle_gates mnk1 mpk1 feed_late
settle_link mnk2 1 mnk1 0 $low_n_y
tap_stripe mpk2 1 $low_p_y 2
hwire 2 [stripe mpk2 1] [stripe mpk1 1] $low_p_y 0.3
settle_drains mnk1 mpk1 hold_n

settle_nmos mnk3 8 1 39.0
settle_pmos mpk3 8 2 39.0
settle_gates mnk3 mpk3 hold_n
settle_drains mnk3 mpk3 hold
hwire 2 [stripe mnk3 1] $hold_x $channel(hold) 0.3
via $hold_x $channel(hold) 2 4
vwire 4 $hold_x $hold_y $channel(hold) 0.4

# hold also reaches MPG on metal4 over the source rows
lassign [mos_gate mpg 1] x y
via $x $y 2 4
vwire 4 $x $y $hold_run_y 0.4
hwire 4 [expr {$hold_x - 0.2}] [expr {$x + 0.2}] $hold_run_y 0.4

# ---------------------------------------------------------------- bulk timer
# The drains of MNT and MPT share an x and meet their channels from below
# and from above.
settle_nmos mnt 2 1 42.5
settle_pmos mpt 2 1 42.5
settle_gates mnt mpt pre_n
set bulk_timer_x [tap_stripe mnt 1 $low_n_y 3]
vwire 3 $bulk_timer_x $low_n_y $channel(bulk_timer) 0.3
set timer_x [tap_stripe mpt 1 $low_p_y 3]
vwire 3 $timer_x $channel(timer_r) $low_p_y 0.3
via $timer_x $channel(timer_r) 2 3

# bulk = NOR(pre_n, bulk_timer)
settle_nmos mnn1 2 1 45.5
settle_nmos mnn2 2 1 48.5
settle_pmos mpn1 4 1 45.5
settle_pmos mpn2 4 1 48.5 0
settle_gates mnn1 mpn1 pre_n
settle_gates mnn2 mpn2 bulk_timer
tap_stripe mnn1 1 $low_n_y 2
hwire 2 [stripe mnn1 1] [stripe mnn2 1] $low_n_y 0.3
settle_link mpn1 1 mpn2 0 $low_p_y
settle_drains mnn2 mpn2 bulk

# bulk_n and boost_bottom
settle_nmos mni1 2 1 51.5
settle_pmos mpi1 4 1 51.5
settle_gates mni1 mpi1 bulk
settle_drains mni1 mpi1 bulk_n

settle_nmos mni2 10 1 54.5
settle_pmos mpi2 10 2 54.5
settle_gates mni2 mpi2 bulk_n
set boost_bottom_x [settle_drains mni2 mpi2]
set boost_bottom_y 101.5
vwire 3 $boost_bottom_x $low_p_y $boost_bottom_y 0.3

# ---------------------------------------------------------------- pre_on and switch_gate
settle_nmos mnb 8 1 58.5
settle_pmos mpb 16 1 58.5
settle_gates mnb mpb pre_n
settle_drains mnb mpb pre_on

settle_pmos mpc 10 2 60.65
lassign [mos_gate mpc 0] x y
via $x $y 2 3
vwire 3 $x $channel(pre_on) $y 0.3
via $x $channel(pre_on) 2 3
set x [tap_stripe mpc 1 $low_p_y 3]
vwire 3 $x $channel(switch_gate) $low_p_y 0.3
via $x $channel(switch_gate) 2 3
vwire 3 $switch_1_x $switch_1_pad $channel(switch_gate) 0.3
via $switch_1_x $channel(switch_gate) 2 3

# MNC: gate on pre_on, drain on the switch_gate channel
lassign [mos_gate mnc 0] x y
via $x $y 2 3
vwire 3 $x $channel(pre_on) $y 0.3
via $x $channel(pre_on) 2 3
hwire 2 [stripe mnb 1] $x $channel(pre_on) 0.3
set x [tap_stripe mnc 1 $channel(switch_gate) 2]
hwire 2 [stripe mpc 1] [expr {$x + 0.25}] $channel(switch_gate) 0.3

# ---------------------------------------------------------------- bootstrap
# MPBX and MPBT have a well of their own on boost_top, tapped on the right.
# boost_gate rises from the gates of MNW1 and MNW2 through the drain of
# MNBG to MPBX and the gate of MPBT.
settle_nmos mnbg 4 1 97.07
settle_pmos mpbx 8 1 97.07 0
settle_pmos mpbt 4 1 99.5
rect nwell 96.45 $logic_pmos_y 102.0 [expr {$logic_pmos_y + 9.24}]
ntap 101.13 [expr {$logic_pmos_y + 0.62}] 101.73 [expr {$logic_pmos_y + 4.62}]

settle_gates mnbg mpbx bulk_n
set boost_x [tap_stripe mnbg 1 $low_n_y 3]
lassign [mos_gate mpbt 0] x y
tap_stripe mpbx 1 $y 3
vwire 3 $boost_x $boost_pad $y 0.3
via $boost_x $boost_pad 2 3
hwire 2 $boost_x [expr {$x + 0.2}] $y 0.4

# boost_top: source of MPBX, drain of MPBT and the well tap
set boost_top_x 92.0
tap_stripe mpbx 0 $low_p_y 2
tap_stripe mpbt 1 $low_p_y 2
stack 101.30 [expr {$low_p_y - 0.13}] 101.56 [expr {$low_p_y + 0.13}] 1 2
hwire 2 [expr {$boost_top_x - 0.2}] 101.56 $low_p_y 0.3
via $boost_top_x $low_p_y 2 6

# ---------------------------------------------------------------- channel runs
# Runs of the nets that join several columns, drawn once every column is
# placed
hwire 2 [stripe mpa2 1] [settle_pad mnb] $channel(pre_n) 0.3
hwire 2 [stripe mne 1] [settle_pad mnl2] $channel(released) 0.3
hwire 2 [stripe mnl1 1] [settle_pad mnl3] $channel(feed_keep) 0.3
hwire 2 $feed_cut_x [settle_pad mnl4] $channel(feed_cut) 0.3
hwire 2 $feed_late_x [settle_pad mnk1] $channel(feed_late) 0.3
hwire 2 $en_stub_x [settle_pad mnk2] $channel(en) 0.3
hwire 2 [stripe mnk1 1] [settle_pad mnk3] $channel(hold_n) 0.3
hwire 2 [stripe mnn2 1] [settle_pad mni1] $channel(bulk) 0.3
hwire 2 [stripe mni1 1] [settle_pad mnbg] $channel(bulk_n) 0.3

# ---------------------------------------------------------------- timer resistor
# bulk_timer at the lower head of RT returns on metal3 to its channel;
# timer_r meets the upper head.
set bottom [res_head rt 0 3]
set top [res_head rt 1 3]
lassign $::res(rt) x1 x2
set return_x 116.3
rect m3 $x1 [expr {$bottom - 0.23}] [expr {$return_x + 0.15}] [expr {$bottom + 0.23}]
vwire 3 $return_x $bottom $channel(bulk_timer) 0.3
via $return_x $channel(bulk_timer) 2 3
hwire 2 $bulk_timer_x $return_x $channel(bulk_timer) 0.3
set x [expr {($x1 + $x2) / 2.0}]
vwire 3 $x $channel(timer_r) $top 0.3
via $x $channel(timer_r) 2 3
hwire 2 $timer_x $x $channel(timer_r) 0.3

# ---------------------------------------------------------------- capacitors
# CT lies over the NMOS row with its bottom plate on the vss rail. Its top
# plate meets bulk_timer on TopMetal1 just outside its own edge.
cap ct 18 21.5 78.8
via 32.0 $logic_vss_y 1 5
via $bulk_timer_x $channel(bulk_timer) 2 6
lassign $::cap(ct) - - x2
rect m6 [expr {$x2 - 0.4}] [expr {$channel(bulk_timer) - 1.1}] [expr {$bulk_timer_x + 1.1}] [expr {$channel(bulk_timer) + 1.1}]

# CB lies over the right half of the logic. Its bottom plate comes up from
# MNI2 and MPI2, and its top plate reaches out to the bootstrap well.
cap cb 42 46.0 71.5
via $boost_bottom_x $boost_bottom_y 3 5
lassign $::cap(cb) - - x2
rect m6 [expr {$x2 - 0.4}] [expr {$low_p_y - 1.1}] [expr {$boost_top_x + 1.1}] [expr {$low_p_y + 1.1}]

# ---------------------------------------------------------------- ports on the top edge
foreach {net x} [list en $en_stub_x pre $pre_stub_x] {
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

set settle_ports [list pre $pre_stub_x preb 4.05 en $en_stub_x iref $iref_x vb 7.5 vb1 $lane_vb1 vb2 $lane_vb2]

save bw_settle
