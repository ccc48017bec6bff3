current_design mapli_logic
create_clock -name clk -period 20.0000 [get_ports {CLK}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -cell_delay 1.0500
