# ============================================================================
# timing.tcl  timing of the routed sequencer at one corner
# ============================================================================

set corner  $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS_DIR)
set report  $::env(SEQ_TIMING_REPORT)

switch $corner {
  slow    { set liberty sg13g2_stdcell_slow_1p08V_125C.lib; set rc_scale 1.11 }
  fast    { set liberty sg13g2_stdcell_fast_1p32V_m40C.lib; set rc_scale 0.89 }
  default { error "unknown corner $corner" }
}

read_db      $results/6_final.odb
read_liberty $::env(PLATFORM_DIR)/lib/$liberty

# ---------------------------------------------------------------- parasitics
# Maximum RC at the slow corner and minimum RC at the fast one, scaled
# from the flow's nominal extraction rules.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
set spef [file rootname $report].spef
write_spef $spef
read_spef  $spef

# ---------------------------------------------------------------- constraints
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

# ---------------------------------------------------------------- annotation
# The flow's own capture helper swallows errors, so this one passes them on.
proc captured {script} {
  sta::redirect_string_begin
  set failed [catch {uplevel #0 $script} message]
  set text [sta::redirect_string_end]
  if {$failed} { error $message }
  return [string trim $text]
}

# A driver without parasitics is allowed only where nothing loads it, such
# as the output of the tree's balancing load. An input port always counts.
proc loaded_unannotated_drivers {} {
  set listing [captured { report_parasitic_annotation -report_unannotated }]
  set loaded {}
  foreach line [split $listing "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set driver [get_pins -quiet $name]
    if {![llength $driver]} {
      lappend loaded $name
      continue
    }
    foreach net [get_nets -quiet -of_objects $driver] {
      if {$net eq "NULL"} continue
      if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
        lappend loaded $name
      }
    }
  }
  return $loaded
}

# ---------------------------------------------------------------- report
set out [open $report w]

puts $out "== annotation"
puts $out [captured { report_parasitic_annotation }]
set loaded [loaded_unannotated_drivers]
puts $out "loaded unannotated drivers: [llength $loaded] $loaded"

puts $out "== check_setup"
puts $out [captured { check_setup -verbose }]

puts $out "== paths"
puts $out [captured { report_checks -path_delay max -group_path_count 5 -digits 4 }]
puts $out [captured { report_checks -path_delay min -group_path_count 5 -digits 4 }]

puts $out "== worst"
puts $out [captured { report_worst_slack -max -digits 4 }]
puts $out [captured { report_worst_slack -min -digits 4 }]

close $out
