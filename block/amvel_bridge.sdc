current_design amvel_bridge

set clk_period 10.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks core_clock]

set_input_delay [expr $clk_period * 0.2] -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock core_clock [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]
