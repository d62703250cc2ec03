current_design brenka_block

set period 4.0
create_clock -name clk -period $period [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr $period * 0.2] -clock clk $inputs
set_output_delay [expr $period * 0.2] -clock clk [all_outputs]
set_driving_cell -lib_cell brenka_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]
