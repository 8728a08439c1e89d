# spine: one clock; flops launch and capture on the falling edge, the domino gates
# evaluate while clk is high.
current_design spine
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_input_delay  [expr {$clk_period * 0.2}] -clock clk -clock_fall [get_ports {d[*] rst_n}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk -clock_fall [get_ports {q[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
