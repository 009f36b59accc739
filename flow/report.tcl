# Jurtex routed timing report

# Load the routed design with the flow's own constraints
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/jurtex_route.spef
write_spef $spef
read_spef $spef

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

# Keep the worst paths for reading
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -group_path_count 5 \
    -format full_clock_expanded > $report_dir/jurtex_setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -group_path_count 5 \
    -format full_clock_expanded > $report_dir/jurtex_hold_$corner.rpt
}
check_setup -verbose > $report_dir/jurtex_check_setup.rpt
