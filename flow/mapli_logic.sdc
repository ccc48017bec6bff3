# Constraints of mapli_logic
current_design mapli_logic

# 50 MHz code clock.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# CLK, RST_N, LD and D come from the bus edge of the controller, ~200 um of Metal2 away.
set bus_inputs [list [get_ports RST_N] [get_ports LD] [get_ports {D[*]}]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.025 [all_inputs]
set_input_delay -max 6.0 -clock clk $bus_inputs
set_input_delay -min 1.0 -clock clk $bus_inputs

# ROW r drives 16 tap-switch gates (2 x 0.5 um, ~16 fF each) and 15 fF of line; COL c one
# column-switch gate and its line. The settling budget gives the select lines 10 ns.
set_load 0.30 [get_ports {ROW[*]}]
set_load 0.04 [get_ports {COL[*]}]
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# On-chip variation: 5 % on cells and nets, early and late.
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
