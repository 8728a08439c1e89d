# ref/sta.tcl: OpenSTA on the static reference at one corner and one load
# (sta -no_init -no_splash -exit ref/sta.tcl, run by ref/run.tcl).  env: REF_LIB (the kit's
# Liberty of the corner), REF_NET (the gate-level netlist of ref/synth.tcl), REF_TOP,
# REF_SLEW (input transition, ns), REF_LOAD (every output, pF), REF_OUTS (output ports).
# Every input is an ideal port with that transition; the worst (max) path from any
# input to each output is printed as "REF_DELAY <output> <ns> <startpoint>", then the
# path itself.  set_max_delay 0 makes each path constrained, so its arrival is -slack
# (get_property gives it in the Liberty's time unit, ns).
read_liberty $::env(REF_LIB)
read_verilog $::env(REF_NET)
link_design $::env(REF_TOP)
set_input_transition $::env(REF_SLEW) [all_inputs]
set_load $::env(REF_LOAD) [all_outputs]
set_max_delay 0 -from [all_inputs] -to [all_outputs]
foreach o $::env(REF_OUTS) {
  set pe [find_timing_paths -to [get_ports $o] -path_delay max -group_path_count 1]
  if {[llength $pe] != 1} { puts "error: no path to $o"; exit 1 }
  set p [lindex $pe 0]
  puts "REF_DELAY $o [format %.6f [expr {-[get_property $p slack]}]] [get_full_name [get_property $p startpoint]]"
  report_checks -to [get_ports $o] -path_delay max -fields {slew cap input_pins} -digits 4
}
