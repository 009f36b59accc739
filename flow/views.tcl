# Jurtex routed logic at one Liberty view

# Find the routed design and the cell view
set results $::env(FLOW_RESULTS)
set view $::env(FLOW_VIEW)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$view.lib
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# Take the wires at the kit's RC corner that goes with the view
set rc_corners {ss max tt nom ff min}
set process [lindex [split $view _] 0]
if {![dict exists $rc_corners $process]} {
  error "views: no RC corner for $view"
}
set rc [dict get $rc_corners $process]
set spef $results/jurtex_route_$rc.spef

# Time the routed wires at that view alone
read_db $results/5_route.odb
read_liberty $liberty
read_sdc $results/5_route.sdc

# Extract the nominal wires where the flow wrote none
# The flow extracts only the maximum and minimum rules, so a typical view is extracted here into
# a temporary SPEF and read back, as the stock flow's own report does.
if {![file exists $spef] && $rc eq "nom"} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.nom.calibre
  close [file tempfile spef jurtex_route_nom.spef]
  write_spef $spef
  read_spef $spef
  file delete $spef
} else {
  read_spef $spef
}
set_propagated_clock [all_clocks]
puts [format "views: %s setup %.4f ns hold %.4f ns" $view [sta::worst_slack -max] [sta::worst_slack -min]]

# Find the clock that launches sym
set ports [get_ports {sym[*]}]
set clocks {}
foreach path_end [find_timing_paths -to $ports -path_delay max -group_path_count [llength $ports] \
                    -endpoint_path_count 1] {
  set clock [get_property $path_end startpoint_clock]
  if {$clock eq ""} {
    error "views: sym path to [get_full_name [get_property $path_end endpoint]] starts at no clock"
  }
  lappend clocks [get_name $clock]
}
set clocks [lsort -unique $clocks]
if {[llength $clocks] != 1} {
  error "views: sym is launched by [llength $clocks] clocks ($clocks), not one"
}
set clock [get_clocks [lindex $clocks 0]]

# Take each edge's time from the clock's waveform, in ns
set waveform [$clock waveform]
set edge_times [dict create rise [expr {[lindex $waveform 0] * 1e9}] fall [expr {[lindex $waveform 1] * 1e9}]]

# Collect each sym bit's worst paths from each edge of that clock, with their last point's arrival
# A bit whose path starts at a port and not at a register is not launched by the clock's edge.
proc launched {clock edge ports delay} {
  set arrivals {}
  foreach path_end [find_timing_paths -${edge}_from $clock -to $ports -path_delay $delay \
                      -group_path_count [llength $ports] -endpoint_path_count 1] {
    set start [get_property $path_end startpoint]
    if {[get_property $start is_port]} {
      error "views: sym path from port [get_full_name $start]"
    }
    set port [get_full_name [get_property $path_end endpoint]]
    dict set arrivals $port [get_property [lindex [get_property $path_end points] end] arrival]
  }
  return $arrivals
}

# Check each bit's edge against the group rule
# Bits 0 to 7 of each stream, groups 0 and 1, leave on the falling edge and the rest on the rising
# edge, at both rates.
set stream_width [expr {[llength $ports] / 4}]
set found {}
foreach edge {rise fall} {
  foreach delay {max min} {
    dict set found $edge $delay [launched $clock $edge $ports $delay]
  }
}
foreach port $ports {
  set name [get_full_name $port]
  if {![regexp {^sym\[(\d+)\]$} $name -> index]} {
    error "views: unexpected sym port $name"
  }
  set rule [expr {$index % $stream_width < 8 ? "fall" : "rise"}]
  foreach edge {rise fall} {
    foreach delay {max min} {
      set present [dict exists [dict get $found $edge $delay] $name]
      if {$present != ($edge eq $rule)} {
        error "views: $name is [expr {$present ? "" : "not "}]launched on the $edge edge ($delay paths);\
               the group rule launches it on the $rule edge"
      }
    }
  }
}

# Report sym's clock-to-output from each launch edge, the clock tree included
foreach edge {fall rise} {
  set edge_time [dict get $edge_times $edge]
  set earliest [expr {[tcl::mathfunc::min {*}[dict values [dict get $found $edge min]]] - $edge_time}]
  set latest [expr {[tcl::mathfunc::max {*}[dict values [dict get $found $edge max]]] - $edge_time}]
  set bits [dict size [dict get $found $edge max]]
  puts [format "views: %s sym %s edge of %s earliest %.4f ns latest %.4f ns over %d bits" \
          $view $edge [get_name $clock] $earliest $latest $bits]
}
