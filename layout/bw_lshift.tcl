# ============================================================================
# bw_lshift.tcl  level shifter from vdd_logic to vdd
# ============================================================================
# The NMOS row stands on the vss rail with its gates in one row along the
# top, and the PMOS row stands on the vdd rail above it. Both n-wells keep
# 0.9 um from the side edges, so that two copies abut on their rails.

cellname create bw_lshift
load bw_lshift

set lshift_width  20.3
set lshift_height 22.85

# Gate rows and channel tracks
set gate_n  9.70
set track_1 10.40
set track_2 11.10
set gate_p  21.45
set track_3 22.15

# ---------------------------------------------------------------- devices
# Drains share a column with their partner, and every row is top-aligned.
# MND and MPD take their right stripe as the source, which frees the left
# one for logic_off.
mos mni  sg13_hv_nmos 4   0.45 1  2.35  5.30
mos mn1  sg13_hv_nmos 6   0.45 2  6.57  3.30
mos mn2  sg13_hv_nmos 8   0.45 1  9.00  1.30
mos mno1 sg13_hv_nmos 8   0.45 1 11.70  1.30
mos mno2 sg13_hv_nmos 4   0.45 1 13.90  5.30
mos mnk  sg13_hv_nmos 2   0.45 1 15.90  7.30
mos mnd  sg13_hv_nmos 0.5 0.45 1 17.90  8.80

mos mpi  sg13_hv_pmos 8   0.4  1  1.78 12.61
mos mp1  sg13_hv_pmos 8   0.4  1  6.00 12.61
mos mp2  sg13_hv_pmos 4   0.4  1  8.43 16.61
mos mpo1 sg13_hv_pmos 6   0.4  2 11.13 14.61
mos mpo2 sg13_hv_pmos 6   0.4  1 13.33 14.61
mos mpd  sg13_hv_pmos 0.5 2    1 15.40 20.11

# ---------------------------------------------------------------- ground, vss
# The tap stops short of the side edges because its pSD grows 0.03 um past
# the active area and would reach out of the cell.
rect psd   0.20 0.10 [expr {$lshift_width - 0.2}] 0.70
rect psc   0.30 0.18 [expr {$lshift_width - 0.3}] 0.62
rect m1    0.00 0.00 $lshift_width 0.80
foreach device {mni mn1 mn2 mno1 mno2 mnk} {
    mos_legs $device 0 0.4
}
mos_legs mnd 1 0.4
name vss 1 1.0 0.4

# ---------------------------------------------------------------- supply, vdd
rect nwell 6.00 11.60 [expr {$lshift_width - 0.9}] 21.85
rect nsd   6.30 12.00 [expr {$lshift_width - 1.2}] 12.60
rect nsc   6.40 12.08 [expr {$lshift_width - 1.3}] 12.52
rect m1    0.00 11.90 $lshift_width 12.70
foreach device {mp1 mp2 mpo1 mpo2} {
    mos_legs $device 0 12.3
}
mos_legs mpd 1 12.3
name vdd 1 10.0 12.3

# ---------------------------------------------------------------- logic supply, vdd_logic
# MPI has a well of its own, tapped on its left side.
rect nwell 0.90 12.61 4.10 21.85
rect nsd   1.20 13.00 1.80 21.20
rect nsc   1.28 13.08 1.72 21.12
rect m1    1.20 12.95 1.80 22.35
rect m1    1.20 12.95 2.68 13.25
mos_legs mpi 0 12.95

via 1.5 $track_3 1 3
hwire 2 1.5 19.48 $track_3 0.3
vwire 3 1.5 $track_3 $lshift_height 0.4

mos_gate mnd 1
lassign [mos_gate mpd 1] x
hwire 2 $x 19.48 $gate_p 0.4
via 19.48 $gate_n 2 3
via 19.48 $gate_p 2 3
via 19.48 $track_3 2 3
vwire 3 19.48 $gate_n $track_3 0.3
name vdd_logic 3 1.5 22.6

# ---------------------------------------------------------------- input, in
mos_gate mni 1
mos_gate mn1 0
mos_gate mpi 1
mos_gate mp1 0
hwire 2 3.93 6.12 $gate_n 0.3
hwire 2 3.93 6.17 $gate_p 0.3
via 5.0 $gate_n 2 3
via 5.0 $gate_p 2 3
vwire 3 5.0 $gate_n $lshift_height 0.4
name in 3 5.0 22.6

# ---------------------------------------------------------------- in_n
via 3.33 7.5 1 3
via 3.33 17.0 1 3
vwire 3 3.33 7.5 17.0 0.3
via 3.33 $track_1 2 3
hwire 2 3.33 10.58 $track_1 0.3
mos_gate mn2 1
via 10.58 $track_1 2 3
via 10.58 $gate_n 2 3
vwire 3 10.58 $gate_n $track_1 0.3
name in_n 3 3.33 15.0

# ---------------------------------------------------------------- in_hv_n
via 7.55 6.5 1 3
via 7.55 17.0 1 3
via 7.55 $gate_p 2 3
vwire 3 7.55 6.5 $gate_p 0.3
mos_gate mp2 1
lassign [mos_gate mpo1 0] x
hwire 2 7.55 $x $gate_p 0.3
lassign [mos_gate mno1 0] x
via $x $gate_n 2 3
via 11.30 $gate_p 2 3
vwire 3 11.275 $gate_n $gate_p 0.3
name in_hv_n 3 7.55 15.0

# ---------------------------------------------------------------- in_hv
via 9.98 5.0 1 3
via 9.98 19.0 1 3
vwire 3 9.98 5.0 19.0 0.3
via 9.98 $track_2 2 3
hwire 2 9.98 15.48 $track_2 0.3
mos_gate mno2 1
mos_gate mpo2 1
mos_strap mnk 1 8.3 0.3 15.48 16.88
foreach y [list 8.3 $track_2 $gate_n $gate_p] {
    via 15.48 $y 2 3
}
vwire 3 15.48 8.3 $gate_p 0.3
name in_hv 3 9.98 15.0

# ---------------------------------------------------------------- outputs, out and outb
via 12.68 5.0 1 3
via 12.68 18.0 1 3
vwire 3 12.68 0.0 18.0 0.3
name out 3 12.68 0.3

via 14.88 7.0 1 3
via 14.88 18.0 1 3
vwire 3 14.88 0.0 18.0 0.3
name outb 3 14.88 0.3

# ---------------------------------------------------------------- detector, logic_off
lassign [mos_gate mnk 1] x y
rect m2 [expr {$x - 0.2}] 9.08 18.30 [expr {$y + 0.2}]
rect via1 17.93 9.10 18.17 9.36
mos_strap mpd 0 20.98 0.3 16.17 17.48
via 17.48 $gate_n 2 3
via 17.48 20.98 2 3
vwire 3 17.48 $gate_n 20.98 0.3
name logic_off 3 17.48 15.0

save bw_lshift
