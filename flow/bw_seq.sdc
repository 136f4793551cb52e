# ============================================================================
# bw_seq.sdc  timing constraints of the sequencer
# ============================================================================

# ---------------------------------------------------------------- clock
set clk_period        5.0
set setup_uncertainty 0.20
set hold_uncertainty  0.05

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold  $hold_uncertainty  [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------- derates
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# ---------------------------------------------------------------- ports
# The neighbours are standard-cell logic on the same 1.2 V supply and clock.
# Each side of a port path is given 40 % of the period, and the shortest
# neighbour path is a bare flip-flop output.
set inputs          [get_ports {rst_n enable}]
set outputs         [get_ports {bias_en precharge ready}]
set input_max       2.0
set input_min       0.1
set output_max      2.0
set output_min      0.0
set port_load       0.010

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n enable}]
set_load $port_load $outputs

# Budgets count from the mean clock arrival at the registers, once the tree
# is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max $input_max  $inputs
set_input_delay  {*}$outside -min $input_min  $inputs
set_output_delay {*}$outside -max $output_max $outputs
set_output_delay {*}$outside -min $output_min $outputs
