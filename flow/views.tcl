# Jurtex routed logic at one Liberty view

# Find the routed design and the cell view
set results $::env(FLOW_RESULTS)
set view $::env(FLOW_VIEW)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$view.lib

# Take the wires at the kit's RC corner that goes with the view
set rc_corners {ss max ff min}
set process [lindex [split $view _] 0]
if {![dict exists $rc_corners $process]} {
  error "views: no RC corner for $view"
}
set spef $results/jurtex_route_[dict get $rc_corners $process].spef

# Time the routed wires at that view alone
read_db $results/5_route.odb
read_liberty $liberty
read_sdc $results/5_route.sdc
read_spef $spef
set_propagated_clock [all_clocks]
puts [format "views: %s setup %.4f ns hold %.4f ns" $view [sta::worst_slack -max] [sta::worst_slack -min]]
