current_design jurtex_logic
create_clock -name wclk -period 8.0000 [get_ports {wclk}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9800
set_timing_derate -net_delay -late 1.0200
