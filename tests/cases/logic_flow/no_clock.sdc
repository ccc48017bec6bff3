current_design mapli_logic
create_clock -name aux -period 5.0000 [get_ports {SCK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
