current_design jurtex_logic
create_clock -name wclk -period 8.0000 [get_ports {wclk}]
set_timing_derate -early 0.9500
set_timing_derate -late
