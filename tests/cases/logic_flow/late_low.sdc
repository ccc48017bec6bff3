current_design mapli_logic
create_clock -name clk -period 20.0000 [get_ports CLK]
set_timing_derate -early 0.9400
set_timing_derate -late 1.0600
set_timing_derate -late -data 1.0200
