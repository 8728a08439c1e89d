# block_sta.tcl: sign-off STA of a finished block (OpenSTA; run by block_sta.sh).
# env: BLOCK_RUN, BLOCK_TREE.  Reads the kit typ Liberty and our Liberty views, the final
# netlist, SDC and SPEF; writes $BLOCK_RUN/sta.rpt: max and min paths through every
# domino (me_*) output, the falling-edge captures, check_timing and the summary.
# Lines starting with "STA_" are read by block_sta.sh.
set run $::env(BLOCK_RUN)
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_liberty $plat/lib/sg13g2_stdcell_typ_1p20V_25C.lib
foreach lib [glob $run/views/*.lib] {
  puts "STA_READ_LIB $lib"
  read_liberty $lib
  puts "STA_READ_LIB_DONE"
}
read_verilog $run/results/6_final.v
link_design $::env(BLOCK_TREE)
read_sdc $run/results/6_final.sdc
read_spef $run/results/6_final.spef

proc ns {s} { return [format %.3f [expr {$s * 1e9}]] }
set rpt $run/sta.rpt
file delete $rpt
proc r {args} { global rpt; report_checks {*}$args -fields {slew cap input_pins} -digits 3 >> $rpt }
set fh [open $rpt w]; puts $fh "# sign-off STA, block $::env(BLOCK_TREE), typ corner, SPEF"; close $fh

# every domino output: a constrained max and min path through it
set dom [get_cells -filter "ref_name =~ me_*" *]
set bad 0
foreach c $dom {
  set name [get_full_name $c]
  set xp [get_pins $name/X]
  foreach kind {max min} {
    set pe [find_timing_paths -through $xp -path_delay $kind -group_path_count 1]
    if {[llength $pe] == 0} {
      puts "STA_DOMINO_UNCONSTRAINED $name/X $kind"; incr bad; continue
    }
    set s [get_property [lindex $pe 0] slack]
    if {$s eq "INF" || $s eq "" || [string match *inf* [string tolower $s]]} {
      puts "STA_DOMINO_UNCONSTRAINED $name/X $kind"; incr bad; continue
    }
    puts "STA_DOMINO $name/X $kind slack $s ns"
    exec echo "\n### $kind path through $name/X" >> $rpt
    r -through $xp -path_delay $kind
  }
}
# the falling-edge captures: worst max and min into every register data pin
exec echo "\n### captures (all register data pins), max and min" >> $rpt
r -to [all_registers -data_pins] -path_delay max -group_path_count 20 -endpoint_path_count 1
r -to [all_registers -data_pins] -path_delay min -group_path_count 20 -endpoint_path_count 1
exec echo "\n### check_setup -verbose (empty below = clean)" >> $rpt
report_check_types -max_slew -max_capacitance -violators >> $rpt
check_setup -verbose -no_clock -unconstrained_endpoints -no_input_delay -no_output_delay -loops >> $rpt
set fh [open $rpt a]
puts $fh "\n### summary\nworst slack max [ns [sta::worst_slack_cmd max]] ns, min [ns [sta::worst_slack_cmd min]] ns, tns max [ns [sta::total_negative_slack_cmd max]] ns"
close $fh
puts "STA_DOMINO_COUNT [llength $dom]"
puts "STA_WNS_MAX [ns [sta::worst_slack_cmd max]]"
puts "STA_WNS_MIN [ns [sta::worst_slack_cmd min]]"
puts "STA_UNCONSTRAINED $bad"
