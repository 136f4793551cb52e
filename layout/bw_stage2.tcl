# ============================================================================
# bw_stage2.tcl  second stage: Q2, feed, decoupling and output match
# ============================================================================
# The coil side is the bottom edge, where e2r, b2, e2, c2, rf_out and vc2
# end. vdd and vss leave on the right edge.

cellname create bw_stage2
load bw_stage2

# ---------------------------------------------------------------- devices
npn q2a  5      7.95  7.5
npn q2b  5      22.05 7.5
cap cout 12.6   40.5  3.0
res rso  1  2.36  56.0 3.0
res rd2  14 5.58  64.0 2.5
res re2  24 0.81  80.0 2.5
cap ce2a 57.7   0.0  21.0
cap ce2b 57.7   0.0  82.0
cap cd2  50.0   63.5 21.0

# ---------------------------------------------------------------- Q2 base, b2
foreach q {q2a q2b} {
    lassign $::npn($q) left right base
    rect m1 [expr {$left + 0.2}] 1.6 [expr {$left + 1.7}] [expr {$base + 0.12}]
    rect m1 [expr {$right - 1.7}] 1.6 [expr {$right - 0.2}] [expr {$base + 0.12}]
}
rect m1 7.2 0.0 30.6 1.6
name b2 1 18.0 0.8

# ---------------------------------------------------------------- Q2 emitter, e2
foreach q {q2a q2b} {
    lassign $::npn($q) left right base emitter
    stack [expr {$left + 0.1}] [expr {$emitter - 0.66}] [expr {$right - 0.1}] [expr {$emitter + 0.66}] 2 4
}
rect m4 7.125 6.83 30.675 8.15
rect m4 16.0 0.0 22.0 8.15
name e2 4 19.0 0.5

# ---------------------------------------------------------------- Q2 collector, c2
foreach q {q2a q2b} {
    lassign $::npn($q) left right base emitter collector
    stack [expr {$left + 0.1}] [expr {$collector - 0.1}] [expr {$right - 0.1}] [expr {$collector + 0.1}] 1 3
}
rect m3 7.025 8.52 38.5 12.5
rect m3 34.5 0.0 38.5 15.2
via 36.5 14.0 3 6
rect m6 35.4 12.0 42.0 16.0
name c2 3 36.5 0.5

# ---------------------------------------------------------------- output, rf_out
rect m5 44.0 0.0 51.0 3.2
set top [res_head rso 1 4]
via 56.5 $top 4 5
rect m5 53.0 [expr {$top - 0.4}] 57.0 [expr {$top + 0.4}]
name rf_out 5 47.5 0.5

# ---------------------------------------------------------------- load feed, vc2
res_head rd2 0 3
rect m3 60.5 2.45 78.0 3.15
via 61.25 2.8 3 6
rect m6 60.0 0.0 62.5 26.0
rect m6 60.0 22.0 66.0 26.0
name vc2 6 61.25 1.0

# ---------------------------------------------------------------- emitter return, e2r
rect m6 1.0 0.0 3.3 23.0
rect m6 20.0 78.0 40.0 84.0
rect m4 1.0 16.0 104.5 17.5
via 2.15 16.75 4 6
res_head re2 1 4
rect m4 102.5 3.6 104.5 17.5
name e2r 6 2.15 1.0

# ---------------------------------------------------------------- supply
set top [res_head rd2 1 3]
rect m3 70.0 [expr {$top - 0.25}] 125.0 [expr {$top + 0.25}]
name vdd 3 124.5 $top

# ---------------------------------------------------------------- ground
res_head re2 0 3
rect m3 100.0 2.35 124.0 2.95
via 123.0 2.65 3 5
rect m5 121.0 0.0 125.0 141.0
rect m5 114.0 21.0 125.0 30.0
rect m5 0.0 79.0 58.9 83.0
rect m5 58.0 21.0 64.5 30.0

set bottom [res_head rso 0 3]
rect m3 56.0 [expr {$bottom - 0.2}] 58.3 [expr {$bottom + 0.2}]
rect m3 57.5 [expr {$bottom - 0.2}] 58.3 21.0
via 57.9 20.4 3 5
rect m5 57.5 20.0 58.9 21.5
name vss 5 123.0 140.0

# Substrate ties beside Q2
foreach x {3.9 33.6} {
    rect psd  [expr {$x - 0.3}] 4.0 [expr {$x + 0.3}] 19.0
    rect psc  [expr {$x - 0.22}] 4.1 [expr {$x + 0.22}] 18.9
    rect m1   [expr {$x - 0.3}] 4.0 [expr {$x + 0.3}] 20.2
    via $x 19.8 1 5
    rect m5   [expr {$x - 0.4}] 19.4 [expr {$x + 0.4}] 21.5
}

save bw_stage2
