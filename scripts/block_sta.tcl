# block_sta.tcl: sign-off STA of a finished block at one corner (OpenSTA; run by
# block_sta.sh, one session per corner).  env: BLOCK_RUN, BLOCK_TREE, BLOCK_CORNER,
# BLOCK_ROOT, PDK_ROOT.  The corner's Liberty comes from the block's spec
# (blocks/<tree>/spec.tcl): the kit's $PDK_ROOT/.../lib/<SPEC(c,kit_lib)>.lib and ours,
# views/<cell>_<SPEC(c,our_lib)>.lib; the final netlist, the SDC the flow wrote and its
# SPEF (the platform's one RC set).  Writes into BLOCK_RUN:
#   sta_<c>.rpt       max and min paths through every output of every domino (me_*)
#                     cell (its output pins from the registry, cells/LIST), the
#                     precharge race, the falling-edge captures, check_setup, summary
#   sta_<c>.sdc       the session's constraints (write_sdc), for block_spec.tcl
#   sta_<c>.readback  what the session used, one `key value` a line, for block_spec.tcl
# Lines starting with "STA_" are read by block_sta.sh.
set run  $::env(BLOCK_RUN)
set tree $::env(BLOCK_TREE)
set c    $::env(BLOCK_CORNER)
set root $::env(BLOCK_ROOT)
source $root/tech/params.tcl
# the registry (cells/LIST): each domino cell's clock and output pins
source $root/scripts/common.tcl
source $root/blocks/$tree/spec.tcl
set fh [open $root/blocks/$tree/cells.txt]; set cells [read $fh]; close $fh

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$SPEC($c,kit_lib).lib
foreach cell $cells {
  set lib $run/views/${cell}_$SPEC($c,our_lib).lib
  puts "STA_READ_LIB $lib"
  read_liberty $lib
  puts "STA_READ_LIB_DONE"
}
read_verilog $run/results/6_final.v
link_design $tree
read_sdc $run/results/6_final.sdc
set spef $run/results/6_final.spef
read_spef $spef

proc ns {s} { return [format %.3f [expr {$s * 1e9}]] }
set rpt $run/sta_$c.rpt
proc say {text} { set fh [open $::rpt a]; puts $fh $text; close $fh }
proc r {args} { report_checks {*}$args -fields {slew cap input_pins} -digits 3 >> $::rpt }
set fh [open $rpt w]
puts $fh "# sign-off STA, block $tree, corner $c ($SPEC($c,kit_lib) + our *_$SPEC($c,our_lib).lib, RC $SPEC($c,rc): [file tail $spef])"
close $fh

# ---- what this session uses (compared with the spec by block_spec.tcl) ----
write_sdc -no_timestamp $run/sta_$c.sdc
set rb [open $run/sta_$c.readback w]
proc rb {key value} { puts $::rb [list $key $value] }
foreach l [get_libs *] {
  set oc [$l default_operating_conditions]
  rb lib([get_name $l]) [list [get_property $l filename] [$oc voltage] [$oc temperature]]
}
rb spef $spef
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
# unannotated drivers that drive a net (CTS dummy loads drive none)
set n 0
foreach line [split $ann \n] {
  set p [string trim $line]
  if {![regexp {^\S+/\S+$} $p] || ![llength [get_pins -quiet $p]]} continue
  if {[get_nets -quiet -of_objects [get_pins $p]] ni {"" NULL}} { incr n }
}
rb spef_unannotated $n
set n_unannotated $n
rb inputs  [lmap p [all_inputs -no_clocks] {get_full_name $p}]
rb outputs [lmap p [all_outputs] {get_full_name $p}]
rb period  [get_property [get_clocks $SPEC(clock)] period]
# the uncertainty the timing paths apply: every "clock uncertainty" line of the worst
# max and min paths (one per path group)
foreach {kind key} {max uncertainty_setup min uncertainty_hold} {
  sta::redirect_string_begin
  report_checks -path_delay $kind -digits 4
  set s [sta::redirect_string_end]
  set u [lsort -unique [lmap {- v} [regexp -all -inline -line {^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+clock uncertainty} $s] {expr {abs($v)}}]]
  rb $key $u
}
# the limits the slew and capacitance checks apply (at the worst pin)
report_check_types -max_slew -max_capacitance > /dev/null
rb max_transition_checked  [sta::max_slew_check_limit]
rb max_capacitance_checked [sta::max_capacitance_check_limit]
close $rb

# ---- every output of every domino cell (its output pins in the registry, cells/LIST):
#      a constrained max and min path through it ----
set dom [get_cells -filter "ref_name =~ me_*" *]
set bad 0
set dclk {}
set dx {}
foreach cl $dom {
  set name [get_full_name $cl]
  set ci [cell_info [get_property $cl ref_name]]
  lappend dclk [get_pins $name/[dict get $ci clock]]
  foreach o [dict get $ci output] {
    set xp [get_pins $name/$o]
    lappend dx $xp
    foreach kind {max min} {
      set pe [find_timing_paths -through $xp -path_delay $kind -group_path_count 1]
      set s [expr {[llength $pe] ? [get_property [lindex $pe 0] slack] : "INF"}]
      if {$s eq "" || [string match -nocase *inf* $s]} {
        puts "STA_DOMINO_UNCONSTRAINED $name/$o $kind"; incr bad; continue
      }
      puts "STA_DOMINO $name/$o $kind slack $s ns"
      say "\n### $kind path through $name/$o"
      r -through $xp -path_delay $kind
    }
  }
}

# ---- the precharge race: a domino output falls at the CLK falling edge (precharge)
#      while a falling-edge capture samples it on that same edge (hold-type margin) ----
set race [find_timing_paths -from $dclk -fall_through $dx -path_delay min -group_path_count 1000 -endpoint_path_count 1]
set wrace INF
set srace INF
foreach p $race {
  set s [get_property $p slack]
  puts "STA_RACE_PATH [get_full_name [get_property $p startpoint]] -> [get_full_name [get_property $p endpoint]] slack $s ns"
  if {$wrace eq "INF" || $s < $wrace} { set wrace $s }
  # unrounded, for the verdict (get_property gives 6 decimals)
  set s [expr {[$p slack] * 1e9}]
  if {$srace eq "INF" || $s < $srace} { set srace $s }
}
say "\n### precharge race: domino CLK fall -> output fall -> falling-edge capture (worst)"
if {[llength $race]} { r -from $dclk -fall_through $dx -path_delay min } else { say "no such path" }
puts "STA_RACE [expr {$wrace eq "INF" ? "none" : [format %.3f $wrace]}] ([llength $race] paths)"

# ---- the falling-edge captures: worst max and min into every register data pin ----
say "\n### captures (all register data pins), max and min"
r -to [all_registers -data_pins] -path_delay max -group_path_count 20 -endpoint_path_count 1
r -to [all_registers -data_pins] -path_delay min -group_path_count 20 -endpoint_path_count 1
say "\n### check_setup -verbose (empty below = clean)"
report_check_types -max_slew -max_capacitance -violators >> $rpt
check_setup -verbose -no_clock -unconstrained_endpoints -no_input_delay -no_output_delay -loops >> $rpt

set wmax [ns [sta::worst_slack_cmd max]]
set wmin [ns [sta::worst_slack_cmd min]]
puts "STA_DOMINO_COUNT [llength $dom]"
puts "STA_DOMINO_OUTPUTS [llength $dx]"
puts "STA_WNS_MAX $wmax"
puts "STA_WNS_MIN $wmin"
puts "STA_UNCONSTRAINED $bad"
# the three slacks the verdict judges (block_sta.sh), unrounded (ns, 6 significant digits):
# the columns above are rounded to 1 ps, and -0.0004 would show as -0.000
puts "STA_SLACK setup [format %.6g [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "STA_SLACK hold [format %.6g [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "STA_SLACK race [expr {$srace eq "INF" ? "none" : [format %.6g $srace]}]"
# driven nets the SPEF left without parasitics (the count block_spec also reads back)
puts "STA_UNANNOTATED $n_unannotated"
puts "STA_VIOLATORS [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]"

# ---- the shortest period that passes setup and hold here, every other constraint as in
#      the spec (bisection to MC(block_period_step); the precharge race does not depend on
#      the period: falling edge against falling edge) ----
proc passes {p} {
  create_clock -name $::SPEC(clock) -period $p [get_ports $::SPEC(clock)]
  expr {[sta::worst_slack_cmd max] >= 0 && [sta::worst_slack_cmd min] >= 0}
}
set period [get_property [get_clocks $SPEC(clock)] period]
set hi $period
set lo 0
set step $MC(block_period_step)
set n 0
while {![passes $hi] && [incr n] <= 4} { set lo $hi; set hi [expr {$hi * 2}] }
if {![passes $hi]} {
  set pmin "none up to $hi ns"
} else {
  while {$hi - $lo > $step} {
    set mid [expr {($lo + $hi) / 2.0}]
    if {[passes $mid]} { set hi $mid } else { set lo $mid }
  }
  set pmin [format %.3f [expr {ceil($hi / $step - 1e-9) * $step}]]
}
passes $period
puts "STA_MIN_PERIOD $pmin"
say "\n### summary\nworst slack max $wmax ns, min $wmin ns, precharge race [expr {$wrace eq "INF" ? "none" : [format %.3f $wrace]}] ns at period [format %.3f $period] ns; shortest passing period $pmin ns"
