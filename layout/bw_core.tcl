# ============================================================================
# bw_core.tcl  drawn core of beam-wake, leaves and top straps
# ============================================================================
# Run by make in build/layout, where npn.gds lies. The stages sit along the
# bottom edge, where the coils connect, inside a substrate ring. The bias,
# precharge driver and level shifters sit above the ring, under the bias
# filter capacitors, and reach each other through a metal4 bus.

set here [file dirname [file normalize [info script]]]

if {[catch {
    crashbackups stop
    source $here/common.tcl
    gds readonly true
    gds read npn.gds

    foreach leaf {bw_stage1 bw_stage2 bw_bias bw_settle bw_lshift} {
        source $here/$leaf.tcl
    }

    cellname create bw_core
    load bw_core

    # ------------------------------------------------------------ floorplan
    # The band is as tall as the precharge driver, the bus runs above it
    # and the capacitors above the bus.
    set core_width  266.0
    set band_y      148.0
    set band_top    [expr {$band_y + max($bias_height, $settle_height)}]
    set bus_y       [expr {$band_top + 2.0}]
    set cap_y       [expr {$bus_y + 16.5}]
    set cap_row_2   [expr {$cap_y + 70.0}]
    set cap_pitch   69.7
    set cc_x        218.0
    set shift_x     216.0
    set shift_y     [expr {$cap_row_2 + 42.0}]
    set core_height [expr {$cap_row_2 + 68.0}]

    place_origin xstage1  bw_stage1 4.0   0.0
    place_origin xstage2  bw_stage2 134.0 0.0
    place_origin xbias    bw_bias   4.0   $band_y
    place_origin xsettle  bw_settle 136.0 $band_y
    place_origin xls_en   bw_lshift $shift_x $shift_y
    place_origin xls_pre  bw_lshift [expr {$shift_x + $lshift_width}] $shift_y

    # ------------------------------------------------------------ substrate ring
    # The ring is open along the coil edge, where b1 and b2 leave on metal1.
    ptap 0.5   0.0   2.0   144.5
    ptap 0.5   143.0 261.5 144.5
    ptap 260.0 0.0   261.5 144.5

    # ------------------------------------------------------------ bias filter and compensation capacitors
    foreach column {0 1 2} {
        set x [expr {4.0 + $column * $cap_pitch}]
        cap cf1_$column 66.5 $x $cap_y
        cap cf2_$column 66.5 $x $cap_row_2
    }
    cap cc 40.0 $cc_x $cap_y

    # Plates of each row joined across the gaps, bottom plates everywhere
    foreach column {1 2} {
        set x [expr {4.0 + $column * $cap_pitch}]
        rect m6 [expr {$x - 3.5}] [expr {$cap_y + 20.0}] [expr {$x + 1.0}] [expr {$cap_y + 40.0}]
        rect m6 [expr {$x - 3.5}] [expr {$cap_row_2 + 20.0}] [expr {$x + 1.0}] [expr {$cap_row_2 + 40.0}]
        rect m5 [expr {$x - 2.2}] $cap_y $x [expr {$cap_row_2 + 67.7}]
    }
    rect m5 4.0 [expr {$cap_y + 67.0}] 211.1 [expr {$cap_row_2 + 1.0}]

    # ------------------------------------------------------------ ground
    # Metal5 spines from the stages' ground rails meet the bottom plates of
    # the capacitors through a strap above the bus.
    rect m5 120.0 141.0 124.0 [expr {$cap_y + 0.3}]
    rect m5 255.0 141.0 259.0 [expr {$cap_y + 0.3}]
    rect m5 4.0   [expr {$cap_y - 3.5}] 259.0 [expr {$cap_y + 0.3}]
    via 122.0 143.75 1 5
    via 257.0 143.75 1 5

    # Leaf ground rails down to the ring on metal1
    rect m1 4.0   143.0 6.0   [expr {$band_y + 1.0}]
    rect m1 136.0 143.0 138.0 [expr {$band_y + 1.0}]

    # Level shifter ground through metal5 to the compensation capacitor
    set rail [expr {$shift_y + 0.4}]
    rect m1 [expr {$shift_x + 2.0 * $lshift_width}] [expr {$rail - 0.4}] 258.5 [expr {$rail + 0.4}]
    via 258.0 $rail 1 5
    rect m5 256.5 [expr {$cap_y + 1.0}] 258.5 [expr {$rail + 0.4}]

    # ------------------------------------------------------------ supply
    # Stage 1 feeds up the gap between the stages, stage 2 up the right edge,
    # and a metal4 strap under the bias band joins both.
    set vdd_strap 146.75
    set stage1_vdd [lindex $::res(rd1) 3]
    rect m3 124.0 [expr {$stage1_vdd - 0.25}] 127.5 [expr {$stage1_vdd + 0.25}]
    via 127.0 $stage1_vdd 3 4
    vwire 4 127.0 [expr {$stage1_vdd - 0.4}] [expr {$vdd_strap + 0.75}] 2.0
    set stage2_vdd [lindex $::res(rd2) 3]
    rect m3 259.0 [expr {$stage2_vdd - 0.25}] 264.0 [expr {$stage2_vdd + 0.25}]
    via 263.5 $stage2_vdd 3 4
    vwire 4 263.5 [expr {$stage2_vdd - 0.4}] $core_height 2.0
    hwire 4 1.0 264.5 $vdd_strap 1.5

    # Bias rails from the left, precharge driver rail from the right
    vwire 3 2.0 [expr {$vdd_strap - 0.75}] [expr {$band_y + 48.6}] 1.0
    via 2.0 $vdd_strap 3 4
    foreach rail {34.6 48.0} {
        set y [expr {$band_y + $rail}]
        rect m2 1.5 [expr {$y - 0.3}] 5.0 [expr {$y + 0.3}]
        via 2.0 $y 2 3
    }
    set y [expr {$band_y + $settle_vdd_y}]
    rect m2 [expr {136.0 + $settle_width - 0.5}] [expr {$y - 0.3}] 264.0 [expr {$y + 0.3}]
    via 263.5 $y 2 4

    # Level shifter supply
    set rail [expr {$shift_y + 12.3}]
    rect m1 [expr {$shift_x + 2.0 * $lshift_width}] [expr {$rail - 0.4}] 264.0 [expr {$rail + 0.4}]
    via 263.5 $rail 1 4

    # ------------------------------------------------------------ bus
    # One metal4 track for each net that two leaves share. Leaf ports end on
    # metal3 at the top edge of their leaf and climb to their tracks. vb1 and
    # vb2 carry the precharge current into the filter capacitors, so their
    # tracks are wider.
    set y $bus_y
    foreach net {en enb pre preb iref vb vb1 vb2 qref_c} {
        set width [expr {$net in {vb1 vb2} ? 1.6 : 0.6}]
        set bus_track($net) [expr {$y + $width / 2.0}]
        hwire 4 6.0 260.5 $bus_track($net) $width
        set y [expr {$y + $width + 0.6}]
    }
    foreach {x0 top ports} [list \
        4.0   $bias_height   $bias_ports \
        136.0 $settle_height $settle_ports] {
        foreach {net x} $ports {
            set x [expr {$x0 + $x}]
            vwire 3 $x [expr {$band_y + $top - 0.5}] [expr {$bus_track($net) + 0.2}] 0.3
            via $x $bus_track($net) 3 4
        }
    }

    # Level shifter outputs down to the bus, inputs up to the edge
    foreach {copy out outb input} {0 en enb bias_en 1 pre preb precharge} {
        set x0 [expr {$shift_x + $copy * $lshift_width}]
        foreach {net x} [list $out 12.68 $outb 14.88] {
            vwire 3 [expr {$x0 + $x}] [expr {$bus_track($net) - 0.2}] [expr {$shift_y + 0.5}] 0.3
            via [expr {$x0 + $x}] $bus_track($net) 3 4
        }
        vwire 3 [expr {$x0 + 5.0}] [expr {$shift_y + 22.0}] $core_height 0.4
        pin $input 3 [expr {$x0 + 4.8}] [expr {$core_height - 1.0}] [expr {$x0 + 5.2}] $core_height
    }
    hwire 4 [expr {$shift_x + 1.0}] [expr {$shift_x + $lshift_width + 2.2}] [expr {$core_height - 1.5}] 1.0
    foreach copy {0 1} {
        set x [expr {$shift_x + $copy * $lshift_width + 1.5}]
        vwire 3 $x [expr {$shift_y + 22.5}] [expr {$core_height - 1.0}] 0.4
        via $x [expr {$core_height - 1.5}] 3 4
    }
    pin vdd_logic 4 [expr {$shift_x + 8.0}] [expr {$core_height - 2.0}] [expr {$shift_x + 12.0}] [expr {$core_height - 1.0}]

    # Reference current from the top edge
    vwire 3 259.5 [expr {$bus_track(iref) - 0.2}] $core_height 0.4
    via 259.5 $bus_track(iref) 3 4
    pin iref 3 259.3 [expr {$core_height - 1.0}] 259.7 $core_height

    # Filter capacitors: plates on TopMetal1, reached from the bus on metal3
    foreach {net x y plate} [list vb1 212.6 [expr {$cap_y + 52.0}] cf1_2 vb2 214.6 [expr {$cap_row_2 + 22.0}] cf2_2] {
        vwire 3 $x [expr {$bus_track($net) - 0.8}] $y 1.0
        stack [expr {$x - 0.35}] [expr {$bus_track($net) - 0.5}] [expr {$x + 0.35}] [expr {$bus_track($net) + 0.5}] 3 4
        via $x $y 3 6
        rect m6 [expr {$x - 1.1}] [expr {$y - 1.5}] $core_width [expr {$y + 1.5}]
        lassign $::cap($plate) x1
        rect m6 [expr {$x1 + 60.0}] [expr {$y - 1.5}] $x [expr {$y + 1.5}]
        pin $net 6 [expr {$core_width - 2.0}] [expr {$y - 1.5}] $core_width [expr {$y + 1.5}]
    }
    # Compensation capacitor plate down to the bus
    set y [expr {$cap_y + 4.0}]
    via 216.6 $y 3 6
    rect m6 215.5 [expr {$y - 1.1}] 220.0 [expr {$y + 1.1}]
    vwire 3 216.6 [expr {$bus_track(qref_c) - 0.2}] $y 0.4
    via 216.6 $bus_track(qref_c) 3 4

    # ------------------------------------------------------------ ports on the coil edge
    pin rf_in  6 0.0   7.0   8.0   11.5
    pin t1p    5 8.0   0.0   15.5  1.0
    pin e1r    6 19.3  0.0   21.6  1.7
    pin b1     1 25.6  0.0   45.0  1.0
    pin e1     4 32.5  0.0   38.5  1.0
    pin c1     3 46.5  0.0   50.5  1.0
    pin vc1    6 64.0  0.0   66.5  1.7
    pin e2r    6 135.0 0.0   137.3 1.7
    pin b2     1 141.2 0.0   164.6 1.0
    pin e2     4 150.0 0.0   156.0 1.0
    pin c2     3 168.5 0.0   172.5 1.0
    pin rf_out 5 178.0 0.0   185.0 1.0
    pin vc2    6 194.0 0.0   196.5 1.7

    # ------------------------------------------------------------ supply ports
    pin vdd 4 262.5 [expr {$core_height - 1.0}] 264.5 $core_height
    pin vss 5 120.0 [expr {$core_height - 1.3}] 124.0 [expr {$core_height - 0.3}]

    save bw_core
    gds write bw_core.gds
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
