current_design wake_seq

set clk_period 1000.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# 5% on every delay, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
