current_design mapli_logic
create_clock -name clk -period 20.0000 [get_ports {CLK}]
create_clock -name clk2 -period 10.0000 -add [get_ports {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
