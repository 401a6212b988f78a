current_design acc
set clk_period 16.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * 0.2}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
