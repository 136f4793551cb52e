# ============================================================================
# bw_stage1.tcl  input stage: Q1, feed, decoupling and DC block
# ============================================================================
# The coil side is the bottom edge, where rf_in, t1p, e1r, b1, e1, c1 and
# vc1 end. vdd and vss leave on the right edge.

cellname create bw_stage1
load bw_stage1

# ---------------------------------------------------------------- devices
cap cin  11.35  1.5   3.0
npn q1a  4      22.35 7.5
npn q1b  4      34.6  7.5
res rp1  1  5.5   48.5 3.0
res rd1  12 5.77  64.0 2.5
res re1  20 0.7   80.0 2.5
cap ce1a 57.7   0.0  21.0
cap ce1b 57.7   0.0  82.0
cap cd1  50.0   63.5 21.0

# ---------------------------------------------------------------- input and DC block
rect m6 0.0 7.0 3.0 11.5
name rf_in 6 1.0 9.0
rect m5 4.0 0.0 11.5 3.2
name t1p 5 7.0 1.0

# ---------------------------------------------------------------- Q1 base, b1
# Two narrow metal1 legs from each base bar keep the capacitance of b1 low.
foreach q {q1a q1b} {
    lassign $::npn($q) left right base
    rect m1 [expr {$left + 0.2}] 1.6 [expr {$left + 1.7}] [expr {$base + 0.12}]
    rect m1 [expr {$right - 1.7}] 1.6 [expr {$right - 0.2}] [expr {$base + 0.12}]
}
rect m1 21.6 0.0 41.0 1.6
name b1 1 30.0 0.8

# ---------------------------------------------------------------- Q1 emitter, e1
foreach q {q1a q1b} {
    lassign $::npn($q) left right base emitter
    stack [expr {$left + 0.1}] [expr {$emitter - 0.66}] [expr {$right - 0.1}] [expr {$emitter + 0.66}] 2 4
}
rect m4 21.525 6.83 40.975 8.15
rect m4 28.5 0.0 34.5 8.15
name e1 4 31.5 0.5

# ---------------------------------------------------------------- Q1 collector, c1
foreach q {q1a q1b} {
    lassign $::npn($q) left right base emitter collector
    stack [expr {$left + 0.1}] [expr {$collector - 0.1}] [expr {$right - 0.1}] [expr {$collector + 0.1}] 1 3
}
rect m3 21.425 8.52 46.5 12.5
rect m3 42.5 0.0 46.5 12.5
name c1 3 44.5 0.5

# ---------------------------------------------------------------- stability resistor and feed, vc1
set top [res_head rp1 1 3]
rect m3 46.5 [expr {$top - 0.28}] 49.5 [expr {$top + 0.28}]
res_head rp1 0 3
res_head rd1 0 3
rect m3 48.6 2.5 76.0 3.4
via 61.25 2.95 3 6
rect m6 60.0 0.0 62.5 26.0
rect m6 60.0 22.0 66.0 26.0
name vc1 6 61.25 1.0

# ---------------------------------------------------------------- emitter return, e1r
rect m6 15.3 0.0 17.6 23.0
rect m6 20.0 78.0 40.0 84.0
rect m4 15.3 16.0 98.5 17.5
via 16.45 16.75 4 6
res_head re1 1 4
rect m4 96.5 3.6 98.5 17.5
name e1r 6 16.45 1.0

# ---------------------------------------------------------------- supply
set top [res_head rd1 1 3]
rect m3 70.0 [expr {$top - 0.25}] 120.0 [expr {$top + 0.25}]
name vdd 3 119.5 $top

# ---------------------------------------------------------------- ground
res_head re1 0 3
rect m3 99.0 2.4 118.5 2.95
via 118.0 2.68 3 5
rect m5 116.0 0.0 120.0 141.0
rect m5 114.0 21.0 120.0 30.0
rect m5 0.0 79.0 58.9 83.0
rect m5 58.0 21.0 64.5 30.0
name vss 5 118.0 140.0

# Substrate ties beside Q1
foreach x {17.9 47.1} {
    rect psd  [expr {$x - 0.3}] 4.0 [expr {$x + 0.3}] 19.0
    rect psc  [expr {$x - 0.22}] 4.1 [expr {$x + 0.22}] 18.9
    rect m1   [expr {$x - 0.3}] 4.0 [expr {$x + 0.3}] 20.2
    via $x 19.8 1 5
    rect m5   [expr {$x - 0.4}] 19.4 [expr {$x + 0.4}] 21.5
}

save bw_stage1
