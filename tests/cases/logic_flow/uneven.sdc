current_design mapli_logic
create_clock -name aux -period 5.0000 [get_ports {SCK}]
create_clock -name clk -period 12.5000 -waveform {0.0000 6.2500} [get_ports {CLK}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9700
set_timing_derate -late 1.0800
set_timing_derate -late 1.2000 [get_cells {u_decoder/_12_}]
