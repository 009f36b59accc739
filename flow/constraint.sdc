# Jurtex logic constraints

# Clock the word at 125 MHz
set period 8.0
create_clock -name wclk -period $period [get_ports wclk]
set_clock_uncertainty -setup 0.2 [get_clocks wclk]
set_clock_uncertainty -hold 0.05 [get_clocks wclk]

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

# Split sym into groups 0 and 1 (falling edge) and groups 2 and 3 (rising edge)
set early_sym {}
set late_sym {}
for {set stream 0} {$stream < 4} {incr stream} {
  for {set bit 0} {$bit < 8} {incr bit} {
    lappend early_sym [get_ports "sym\[[expr {16 * $stream + $bit}]\]"]
    lappend late_sym [get_ports "sym\[[expr {16 * $stream + 8 + $bit}]\]"]
  }
}

# Hold each sym bit to its 6 ns window from its launch edge
# The earlier group of each pair is sampled 6 ns after the launch edge, and the later group
# samples its previous word on that edge, so a bit must settle within 6 ns and hold until the edge.
set window 6.0
set_output_delay -max [expr {$period - $window}] -clock wclk -clock_fall $early_sym
set_output_delay -min 0.0 -clock wclk -clock_fall $early_sym
set_output_delay -max [expr {$period - $window}] -clock wclk $late_sym
set_output_delay -min 0.0 -clock wclk $late_sym

# Give the other outputs to registers on the next wclk edge
set other_outputs {}
foreach port [all_outputs] {
  if {![string match {sym\[*} [get_name $port]]} {
    lappend other_outputs $port
  }
}
set_output_delay -max 2.0 -clock wclk $other_outputs
set_output_delay -min 0.0 -clock wclk $other_outputs
