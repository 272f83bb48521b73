current_design cellblock

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 0.8 -clock clk $inputs
set_output_delay 0.8 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 $inputs
set_load 0.01 [all_outputs]
