###############################################################################
# Created by write_sdc
###############################################################################
current_design jurtex_logic
create_clock -name wclk -period 8.0000 [get_ports {wclk}]
set_clock_uncertainty -setup 0.2000 wclk
set_propagated_clock [get_clocks {wclk}]
set_output_delay 2.0000 -clock [get_clocks {wclk}] -clock_fall -max -add_delay [get_ports {sym[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
