current_design jurtex_logic
create_clock -name wclk -period 8.0000 [get_ports {wclk}]
set_clock_uncertainty -setup 0.2000 wclk
