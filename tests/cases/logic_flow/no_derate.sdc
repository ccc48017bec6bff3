current_design mapli_logic
create_clock -name clk -period 20.0000 [get_ports {CLK}]
set_propagated_clock [get_clocks {clk}]
