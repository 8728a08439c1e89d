# spine: one clock; flops launch and capture on the falling edge, the domino gates
# evaluate while clk is high.  Every number comes from the block's spec (spec.tcl in this
# folder; BLOCK_SRC is set by blocks/block.mk): edit the spec, not this file.
current_design spine
source $::env(BLOCK_SRC)/spec.tcl
set clk $SPEC(clock)
create_clock -name $clk -period $SPEC(period) [get_ports $clk]
set_clock_uncertainty -setup $SPEC(uncertainty_setup) [get_clocks $clk]
set_clock_uncertainty -hold  $SPEC(uncertainty_hold)  [get_clocks $clk]
set edge [expr {$SPEC(io_edge) eq "fall" ? "-clock_fall" : ""}]
set_input_delay  $SPEC(input_delay)  -clock $clk {*}$edge [all_inputs -no_clocks]
set_output_delay $SPEC(output_delay) -clock $clk {*}$edge [all_outputs]
set_driving_cell -lib_cell $SPEC(driving_cell) -pin $SPEC(driving_pin) [all_inputs -no_clocks]
set_load $SPEC(load) [all_outputs]
set_max_transition  $SPEC(max_transition)  [current_design]
set_max_capacitance $SPEC(max_capacitance) [current_design]
set_timing_derate -early $SPEC(derate_cell_early) -cell_delay
set_timing_derate -late  $SPEC(derate_cell_late)  -cell_delay
set_timing_derate -early $SPEC(derate_net_early)  -net_delay
set_timing_derate -late  $SPEC(derate_net_late)   -net_delay
