# Jurtex routed timing report

# Load the routed design with the flow's own constraints
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires at the kit's RC corner of each view
# The kit's maximum rules go with the ss views and its minimum rules with the ff view.
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set rc_corners {slow max cold max fast min}
define_process_corner -ext_model_index 0 X
foreach rc [lsort -unique [dict values $rc_corners]] {
  extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rc.calibre
  write_spef $::env(RESULTS_DIR)/jurtex_route_$rc.spef
}
foreach corner $::env(CORNERS) {
  set rc [dict get $rc_corners $corner]
  read_spef -corner $corner $::env(RESULTS_DIR)/jurtex_route_$rc.spef
}

# Write the constraints as the timer holds them, derates included
set report_dir $::env(REPORTS_DIR)
write_sdc -no_timestamp $report_dir/jurtex_applied.sdc

# Report the worst slack of each check at each corner
set slack_file $report_dir/jurtex_slack.rpt
set out [open $slack_file w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set slack [sta::worst_slack -scene $corner -$delay]
    puts $out "corner $corner $check worst_slack [format %.4f $slack]"
  }
}
close $out
puts "report: slacks written to $slack_file"

# Split sym by launch edge: groups 0 and 1 of each stream on the falling edge
set stream_width [expr {[llength [get_ports {sym[*]}]] / 4}]
set launched {fall {} rise {}}
for {set stream 0} {$stream < 4} {incr stream} {
  for {set bit 0} {$bit < $stream_width} {incr bit} {
    set edge [expr {$bit < 8 ? "fall" : "rise"}]
    dict lappend launched $edge [get_ports "sym\[[expr {$stream_width * $stream + $bit}]\]"]
  }
}

# Find the last point's arrival on each sym bit's worst path
proc arrivals {ports corner delay} {
  set times {}
  set ends [find_timing_paths -to $ports -scenes $corner -path_delay $delay \
              -group_path_count [llength $ports] -endpoint_path_count 1]
  foreach path_end $ends {
    set clock [get_full_name [get_property $path_end startpoint_clock]]
    if {$clock ne "wclk_sym"} {
      error "report: a sym path at $corner starts from $clock, not wclk_sym"
    }
    lappend times [get_property [lindex [get_property $path_end points] end] arrival]
  }
  if {[llength $times] != [llength $ports]} {
    error "report: [llength $times] $delay paths to [llength $ports] sym bits at $corner"
  }
  return $times
}

# Report sym's clock-to-output from each launch edge of wclk_sym at each corner, its tree included
# The top ties wclk_sym to wclk's net, so the times also count from wclk's edges there.
set period [get_property [get_clocks wclk_sym] period]
set edge_times [list fall [expr {$period / 2}] rise 0.0]
set output_file $report_dir/jurtex_sym_clock_output.rpt
set out [open $output_file w]
foreach corner $::env(CORNERS) {
  foreach edge {fall rise} {
    set ports [dict get $launched $edge]
    set edge_time [dict get $edge_times $edge]
    set earliest [expr {[tcl::mathfunc::min {*}[arrivals $ports $corner min]] - $edge_time}]
    set latest [expr {[tcl::mathfunc::max {*}[arrivals $ports $corner max]] - $edge_time}]
    puts $out [format "corner %s clock wclk_sym edge %s earliest %.4f latest %.4f" \
                 $corner $edge $earliest $latest]
  }
}
close $out
puts "report: sym clock-to-output written to $output_file"

# Report each clock tree's insertion delay at each corner
set latency_file $report_dir/jurtex_clock_latency.rpt
close [open $latency_file w]
foreach corner $::env(CORNERS) {
  foreach clock {wclk wclk_sym} {
    set out [open $latency_file a]
    puts $out "corner $corner clock $clock"
    close $out
    report_clock_latency -clock [get_clocks $clock] -scenes $corner -digits 4 >> $latency_file
  }
}
puts "report: clock insertion delays written to $latency_file"

# Keep the worst paths for reading
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -group_path_count 5 \
    -format full_clock_expanded > $report_dir/jurtex_setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -group_path_count 5 \
    -format full_clock_expanded > $report_dir/jurtex_hold_$corner.rpt
}
check_setup -verbose > $report_dir/jurtex_check_setup.rpt
