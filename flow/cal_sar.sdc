# cal_sar constraints

current_design cal_sar

set clk_period 100.0
set input_max_fraction 0.3
set input_min_fraction 0.01
set output_max_fraction 0.3
set reset_max_fraction 0.1

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the comparator input and every output against clk
set_input_delay -max [expr {$input_max_fraction * $clk_period}] -clock clk [get_ports cmp]
set_input_delay -min [expr {$input_min_fraction * $clk_period}] -clock clk [get_ports cmp]
set_output_delay -max [expr {$output_max_fraction * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Bound the asynchronous reset and drop its hold check, because the two-flop synchroniser takes its release
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {$reset_max_fraction * $clk_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Apply the 5% derate on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
