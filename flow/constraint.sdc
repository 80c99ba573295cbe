current_design cal_ctrl

set clk_period 10000
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# inputs come through kit buffers, outputs drive one
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

set_input_delay [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
