# ============================================================================
# common.tcl  drawing procedures of the bw_core scripts
# ============================================================================
# Coordinates are in microns. Metal level n is m1 to m7 (m6 and m7 are
# TopMetal1 and TopMetal2), and cut level n joins metal n to metal n+1.

set metal_layer {- m1 m2 m3 m4 m5 m6 m7}
set cut_layer   {- via1 via2 via3 via4 via5 via6}

# Smallest square that holds one cut with its enclosures
set cut_side    {- 0.30 0.30 0.30 0.30 0.72 2.00}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# ---------------------------------------------------------------- wires
# A horizontal or vertical strap on metal level n
proc hwire {level x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect [lindex $::metal_layer $level] $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {level x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect [lindex $::metal_layer $level] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Cuts from metal level `from` up to level `to`, filling the given rectangle,
# which must be at least one cut wide at every level it crosses. The metal
# above the first level reaches 0.1 um past the cuts, for the endcap rules.
proc stack {x1 y1 x2 y2 from to} {
    for {set level [expr {$from + 1}]} {$level <= $to} {incr level} {
        rect [lindex $::metal_layer $level] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] \
            [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $::cut_layer $level] $x1 $y1 $x2 $y2
    }
}

# The same, centred on a point, with the smallest square of each level and a
# metal pad on every level it touches, large enough for the area rules
proc via {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        set half [expr {$level < 5 ? 0.20 : ($level < 6 ? 0.40 : 1.10)}]
        rect [lindex $::metal_layer $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $::cut_side $level] / 2.0}]
        rect [lindex $::cut_layer $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ---------------------------------------------------------------- labels
# A port label of the top cell, on metal level n, which is painted under it
proc pin {net level x1 y1 x2 y2} {
    rect [lindex $::metal_layer $level] $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c [lindex $::metal_layer $level]
    port make
}

# A net name inside a leaf cell, which names the extracted net
proc name {net level x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c [lindex $::metal_layer $level]
}

# ---------------------------------------------------------------- devices
# Every device is a subcell placed with its lower-left corner at (x, y).
# Its bounding box is kept in ::box(NAME) as {x1 y1 x2 y2}.
proc place_cell {name cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    select cell $name
    set ::box($name) [box values]
}

# A cell whose own origin is placed at (x, y), for cells read from GDS
proc place_origin {name cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    select cell $name
    set ::box($name) [box values]
}

proc generate {name device parameters x y} {
    box [um $x] [um $y] [um $x] [um $y]
    set merged [dict merge [sg13g2::${device}_defaults] $parameters]
    magic::gencell sg13g2::$device $name {*}$merged
    select cell $name
    set ::box($name) [box values]
}

# A MOS of nf fingers, each w wide, from the kit's generator, with its gate
# contacts in one row along the top, joined on metal1. The bottom is left
# free, so that stripes can be carried down to a rail. Its diffusion stripes
# are numbered from the left; even stripes are taken as the source and odd
# ones as the drain. ::mos(NAME) holds the stripe centres, the bottom and top
# of the stripe metal and the centre of the gate row. A PMOS box is its
# n-well, 0.62 um round the diffusion; an NMOS box ends at the gate poly,
# 0.19 um further out at the top than at the bottom.
proc mos {name device w l nf x y} {
    generate $name $device [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 \
        conn_gates 1 topc 1 botc 0 guard 0] $x $y
    lassign $::box($name) x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]
    if {[string match *nmos $device]} {
        set centre_y [expr {$centre_y - 0.095}]
    }
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$centre_x + ($i - $nf / 2.0) * $pitch}]
    }
    set half [expr {$w / 2.0}]
    set ::mos($name) [list $stripes \
        [expr {$centre_y - $half + 0.07}] [expr {$centre_y + $half - 0.07}] \
        [expr {$centre_y + $half + 0.22}]]
}

# The stripes of one side (0 source, 1 drain) carried down on metal1 to y
proc mos_legs {name side y} {
    lassign $::mos($name) stripes bottom
    set i 0
    foreach x $stripes {
        if {$i % 2 == $side} {
            rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$bottom + 0.1}]
        }
        incr i
    }
}

# A metal2 strap across a MOS at height y, with via1 on the source stripes
# (side 0) or the drain stripes (side 1). It runs from x1 to x2, which may
# reach past the device to meet a vertical strap, and at least 0.25 um past
# the outer vias.
proc mos_strap {name side y width x1 x2} {
    lassign $::mos($name) stripes
    set first [lindex $stripes $side]
    set last [lindex $stripes [expr {[llength $stripes] - 1 - (([llength $stripes] - 1 - $side) % 2)}]]
    hwire 2 [expr {min($x1, $first - 0.25)}] [expr {max($x2, $last + 0.25)}] $y $width
    set half [expr {min($width, 0.26) / 2.0}]
    set i 0
    foreach x $stripes {
        if {$i % 2 == $side} {
            rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
        }
        incr i
    }
}

# The gate row carried on metal1 past the device to the right (side 1) or
# left (side 0), where via1 lifts it to a metal2 pad. A via on the row
# itself would come too close to the stripes. Returns the centre of the pad.
proc mos_gate {name side} {
    lassign $::box($name) x1 y1 x2 y2
    lassign $::mos($name) stripes bottom top y
    if {$side} {
        set x [expr {[lindex $stripes end] + 0.60}]
        rect m1 [lindex $stripes end] [expr {$y - 0.08}] [expr {$x + 0.20}] [expr {$y + 0.08}]
    } else {
        set x [expr {[lindex $stripes 0] - 0.60}]
        rect m1 [expr {$x - 0.20}] [expr {$y - 0.08}] [lindex $stripes 0] [expr {$y + 0.08}]
    }
    rect m1 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    via $x $y 1 2
    return [list $x $y]
}

# The centre of stripe i of a MOS
proc stripe {name index} {
    return [lindex [lindex $::mos($name) 0] $index]
}

# A metal2 strap at height y with via1 on the listed stripes only. It
# reaches 0.25 um past the outer vias, and further to every x in reach.
proc strap {name indices y width {reach {}}} {
    set xs {}
    foreach index $indices {
        lappend xs [stripe $name $index]
    }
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

# Cuts on one stripe from metal1 up to level n
proc tap_stripe {name index y level} {
    set x [stripe $name $index]
    stack [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 1 $level
    return $x
}

# ---------------------------------------------------------------- taps
# A p+ substrate tap or an n+ well tap, with its contacts and metal1
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect m1  [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect m1  [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# ---------------------------------------------------------------- passives
# An rppd from the kit's generator, its length running up. ::res(NAME) holds
# the left and right ends of its contact heads and the centres of the bottom
# and top heads.
proc res {name w l x y} {
    generate $name rppd [list w $w l $l bar 0 guard 0] $x $y
    lassign $::box($name) x1 y1 x2 y2
    set centre_y [expr {($y1 + $y2) / 2.0}]
    set head [expr {$l / 2.0 + 0.24}]
    set ::res($name) [list [expr {$x1 + 0.02}] [expr {$x2 - 0.02}] \
        [expr {$centre_y - $head}] [expr {$centre_y + $head}]]
}

# Cuts from the bottom (end 0) or top (end 1) head of a resistor up to metal
# level n, across the head. The kit's rppd already carries via1 and metal2 on
# its heads, and a second via1 array there would break the via spacing, so
# the stack starts from that metal2. Returns the head's centre height.
proc res_head {name end level} {
    lassign $::res($name) x1 x2 bottom top
    set y [expr {$end ? $top : $bottom}]
    rect m2 [expr {$x1 + 0.05}] [expr {$y - 0.23}] [expr {$x2 - 0.05}] [expr {$y + 0.23}]
    if {$level > 2} {
        stack [expr {$x1 + 0.10}] [expr {$y - 0.13}] [expr {$x2 - 0.10}] [expr {$y + 0.13}] 2 $level
    }
    return $y
}

# A cap_cmim from the kit's generator. The bottom plate (metal5) covers its
# box, and ::cap(NAME) holds the top plate, which is TopMetal1.
proc cap {name w x y} {
    generate $name cap_cmim [list w $w l $w wmax 75 lmax 75] $x $y
    lassign $::box($name) x1 y1 x2 y2
    set ::cap($name) [list [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]]
}

# ---------------------------------------------------------------- npn13G2
# The kit's npn13G2 cells, origin at the centre of the first emitter, with
# emitters at a 1.85 um pitch. Emitters are joined on metal2, the base bar
# (0.24 um) runs under them and the collector bar over them, both on metal1.
# ::npn(NAME) holds the left and right ends of the emitter metal and the
# centres of the base bar, the emitter metal and the collector bar, whose
# height is 0.44 um, or 0.24 um for a single emitter.
proc npn {name emitters x y} {
    place_origin $name npn13g2_nx$emitters $x $y
    set right [expr {$x + 1.85 * ($emitters - 1)}]
    set collector [expr {$emitters > 1 ? 1.24 : 1.13}]
    set ::npn($name) [list [expr {$x - 0.925}] [expr {$right + 0.925}] \
        [expr {$y - 1.14}] [expr {$y - 0.0075}] [expr {$y + $collector}]]
}
