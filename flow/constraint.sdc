current_design sar_logic

# the platform reads the period for synthesis from a variable of this name
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# analog ports
# A fifth of the period on each side leaves the rest of the cycle to the analog blocks, which
# settle far longer than the gates. The early bound of 0 lets a port change right at the edge.
set port_budget [expr {0.2 * $clk_period}]
set inputs [get_ports {decision rst_n}]
set_input_delay -max $port_budget -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $port_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# pd sets its synchroniser without a clock and its fall is taken in through two flip-flops, so
# no path from it is timed
set_false_path -from [get_ports pd]

# the buffer meets every port with an sg13g2_buf_1
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
