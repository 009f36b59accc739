# Jurtex logic constraints

# Clock the word at 125 MHz at both rates
set period 8.0
create_clock -name wclk -period $period [get_ports wclk]

# Clock the sym launch registers through their own port
# The top ties wclk_sym to the same wclk net from wclkgen, so the clock has wclk's period and
# waveform and the two are timed as one synchronous pair. The port gives those registers a short
# tree of their own: behind the core's tree, 2.2 ns at the cold view, group 2 misses rank 1.
create_clock -name wclk_sym -period $period [get_ports wclk_sym]
set_clock_uncertainty -setup 0.2 [get_clocks {wclk wclk_sym}]
set_clock_uncertainty -hold 0.05 [get_clocks {wclk wclk_sym}]

# Derate cells and nets 5 % early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive the inputs with a kit buffer and load the outputs
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Take inputs a quarter word after wclk's rising edge
# The retimer core launches the word and the register port on that edge, and the comparator
# answers a strobe that the logic launches on it.
set_input_delay -max 2.0 -clock wclk $inputs
set_input_delay -min 0.0 -clock wclk $inputs

# Count the groups of four bits in each of the four streams
set stream_width [expr {[llength [get_ports {sym[*]}]] / 4}]
set groups [expr {$stream_width / 4}]

# Find when rank 1 samples each group after its launch edge
# Group 0's select window opens on wclk's rising edge at both rates, since wclkgen raises wclk and
# sel0 on the same ck0 edge. Rank 1 samples group g on ck180 half a window after its own window
# opens, 2 g + 1 ns after group 0's opens at 2 Gb/s (groups 0 to 3) and (4 g + 2) / 3 ns at 3 Gb/s.
# Groups 0 and 1 leave on the falling edge half a word before group 0's window opens, so their
# instants are 4 ns later from their launch edge. The AND-OR stage and rank 1's own setup are the
# serialiser's to meet from the clock-to-output that the routed timing report gives.
# Setup takes the earlier instant of the two rates and hold the later one:
#   group 0: 4.667 (3 Gb/s) and 5.000 ns (2 Gb/s)   group 3: 4.667 (3 Gb/s) and 7.000 ns (2 Gb/s)
#   group 1: 6.000 (3 Gb/s) and 7.000 ns (2 Gb/s)   group 4: 6.000 ns (3 Gb/s only)
#   group 2: 3.333 (3 Gb/s) and 5.000 ns (2 Gb/s)   group 5: 7.333 ns (3 Gb/s only)
proc sample_instants {group} {
  set instants [list [expr {(4.0 * $group + 2.0) / 3.0}]]
  if {$group < 4} {
    lappend instants [expr {2.0 * $group + 1.0}]
  }
  if {$group < 2} {
    set instants [lmap instant $instants {expr {$instant + 4.0}}]
  }
  return [lsort -real $instants]
}

# Sample earlier against wclk's pin by wclkgen's delay
# wclkgen's block bench at slow raises wclk and sel0 0.35 ns after the ck0 edge from which rank 1's
# ck180 counts, so against wclk's pin rank 1 samples up to 0.4 ns early: setup loses that much,
# and hold, which would gain it, is bounded without it.
set wclk_lead 0.4

# Hold each group from its launch edge to its sampling instants
# A group must settle before its earliest sample and hold past the previous word's latest one.
# The delays reference wclk_sym, whose registers launch sym, so each path starts at its own tree.
for {set group 0} {$group < $groups} {incr group} {
  set ports {}
  for {set stream 0} {$stream < 4} {incr stream} {
    for {set bit 0} {$bit < 4} {incr bit} {
      lappend ports [get_ports "sym\[[expr {$stream_width * $stream + 4 * $group + $bit}]\]"]
    }
  }
  set instants [sample_instants $group]
  set setup_delay [expr {$period - [lindex $instants 0] + $wclk_lead}]
  set hold_delay [expr {$period - [lindex $instants end]}]
  if {$group < 2} {
    set_output_delay -max $setup_delay -clock wclk_sym -clock_fall $ports
    set_output_delay -min $hold_delay -clock wclk_sym -clock_fall $ports
  } else {
    set_output_delay -max $setup_delay -clock wclk_sym $ports
    set_output_delay -min $hold_delay -clock wclk_sym $ports
  }
}

# Give the other outputs to registers on the next wclk edge
set other_outputs {}
foreach port [all_outputs] {
  if {![string match {sym\[*} [get_name $port]]} {
    lappend other_outputs $port
  }
}
set_output_delay -max 2.0 -clock wclk $other_outputs
set_output_delay -min 0.0 -clock wclk $other_outputs
