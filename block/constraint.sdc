current_design brenka_block

set period 4.0
create_clock -name vclk -period $period

set_input_delay [expr $period * 0.2] -clock vclk [all_inputs]
set_output_delay [expr $period * 0.2] -clock vclk [all_outputs]
set_driving_cell -lib_cell brenka_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
