# block_spec.tcl RUN_DIR TREE ?-case FILE?
# Reads back what the flow and the sign-off STA of a finished block really used and
# compares every value with the block's spec (blocks/TREE/spec.tcl).  Run after
# block_sta.sh.  Sources of the read-back (RUN_DIR/spec/readback.txt, `source key value`):
#   flow     the synthesis constraints the flow wrote (results/clock_period.txt,
#            objects/abc.constr) and the extraction rules and model of its SPEF
#            (logs/6_report.log, OpenRCX messages RCX-0435 and RCX-0431)
#   sdc      results/6_final.sdc, the SDC the flow wrote at the end
#   <c>.sdc  write_sdc of the sign-off STA session of corner <c> (sta_<c>.sdc)
#   <c>      queried in that session (sta_<c>.readback): the Liberty libraries loaded
#            (file, nominal V and T), the SPEF read and its unannotated nets, the clock
#            period, the uncertainty the timing paths apply, the limits the slew and
#            capacitance checks apply, the design's ports
# Numbers equal within MC(block_spec_tol) (relative); names exactly.  Anything read
# back that the spec does not name fails too (a derate, a second clock, a constraint
# on one port only).  One PASS/FAIL line; exit 1 on FAIL.
# -case FILE: a planted fault (tests/cases/blockspec/): FILE edits the read-back with
# rb_get / rb_set / rb_unset / rb_swap, then the same comparison runs; FILE sets
# `expect` to PASS or {FAIL key}; prints one CASE line, exit 0 when the verdict is the
# expected one (and, for FAIL, the first mismatch names key).
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tech/params.tcl
source $root/scripts/common.tcl
lassign $argv run tree opt casefile
if {$run eq "" || $tree eq "" || ($opt ne "" && ($opt ne "-case" || $casefile eq ""))} {
  puts "error: usage: tclsh scripts/block_spec.tcl RUN_DIR TREE ?-case FILE?"; exit 1
}
set specfile $root/blocks/$tree/spec.tcl
if {![file exists $specfile]} { puts "error: no spec blocks/$tree/spec.tcl"; exit 1 }
source $specfile
foreach k {clock period uncertainty_setup uncertainty_hold io_edge input_delay output_delay
           driving_cell driving_pin load max_transition max_capacitance derate_cell_early
           derate_cell_late derate_net_early derate_net_late corners} {
  if {![info exists SPEC($k)]} { puts "error: blocks/$tree/spec.tcl has no SPEC($k)"; exit 1 }
}
foreach c $SPEC(corners) {
  foreach k [list $c,kit_lib $c,our_lib $c,rc] {
    if {![info exists SPEC($k)]} { puts "error: blocks/$tree/spec.tcl has no SPEC($k)"; exit 1 }
  }
  if {![info exists MC(corner,$c)]} { puts "error: corner $c of blocks/$tree/spec.tcl is not in tech/params.tcl"; exit 1 }
  foreach k {rules kit model} {
    if {![info exists SPEC(rc,$SPEC($c,rc),$k)]} { puts "error: blocks/$tree/spec.tcl has no SPEC(rc,$SPEC($c,rc),$k)"; exit 1 }
  }
}
if {![file exists $run/results/6_final.sdc]} { puts "FAIL block_spec $tree: no finished run in $run"; exit 1 }
set fh [open $root/blocks/$tree/cells.txt]; set CELLS [read $fh]; close $fh
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit $pdk_root/ihp-sg13g2


# ---- SDC as written by write_sdc: each command records what it sets ----------------
# keys: clocks, clock_port, period, uncertainty_setup/_hold, propagated_clock,
# input_delay(<port>), input_edge(<port>), input_clock(<port>) (likewise output_),
# load(<port>), driving_cell(<port>), driving_pin(<port>), max_transition,
# max_capacitance, derate_<cell|net|check>_<early|late>[_clock|_data][_rise|_fall]
proc sdc_put {key value} { dict set ::SDC $key $value }
proc sdc_flags {argv flags} {
  # split args into a dict of the given flags (with value if flag ends in =) and the rest
  set d {}; set rest {}
  for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {"$a=" in $flags} { dict set d $a [lindex $argv [incr i]] } elseif {$a in $flags} { dict set d $a 1 } else { lappend rest $a }
  }
  return [list $d $rest]
}
proc sdc_obj {what args} { return [lindex $args end] }
proc sdc_current_design {args} { return [expr {[llength $args] ? [lindex $args 0] : "<design>"}] }
proc sdc_create_clock {args} {
  lassign [sdc_flags $args {-name= -period= -waveform= -add}] f rest
  dict lappend ::SDC clocks [dict get $f -name]
  sdc_put period [dict get $f -period]
  sdc_put clock_port [join $rest]
  if {[dict exists $f -waveform]} { sdc_put waveform [dict get $f -waveform] }
}
proc sdc_set_clock_uncertainty {args} {
  lassign [sdc_flags $args {-setup -hold}] f rest
  lassign $rest v
  if {![dict exists $f -hold]}  { sdc_put uncertainty_setup $v }
  if {![dict exists $f -setup]} { sdc_put uncertainty_hold $v }
}
proc sdc_set_propagated_clock {args} { sdc_put propagated_clock [join $args] }
proc sdc_io {dir args} {
  lassign [sdc_flags $args {-clock= -clock_fall -add_delay -rise -fall -max -min -reference_pin=}] f rest
  lassign $rest v ports
  set sfx ""
  foreach x {-rise -fall -max -min -reference_pin} { if {[dict exists $f $x]} { append sfx _[string range $x 1 end] } }
  foreach p $ports {
    sdc_put ${dir}_delay$sfx\($p) $v
    sdc_put ${dir}_edge($p) [expr {[dict exists $f -clock_fall] ? "fall" : "rise"}]
    sdc_put ${dir}_clock($p) [dict get $f -clock]
  }
}
proc sdc_set_input_delay {args}  { sdc_io input {*}$args }
proc sdc_set_output_delay {args} { sdc_io output {*}$args }
proc sdc_set_load {args} {
  lassign [sdc_flags $args {-pin_load -wire_load -subtract_pin_load -min -max -rise -fall}] f rest
  lassign $rest v ports
  set sfx [expr {[dict size [dict remove $f -pin_load]] ? "_[join [dict keys [dict remove $f -pin_load]] {}]" : ""}]
  foreach p $ports { sdc_put load$sfx\($p) $v }
}
proc sdc_set_driving_cell {args} {
  lassign [sdc_flags $args {-lib_cell= -library= -pin= -from_pin= -input_transition_rise= -input_transition_fall= -rise -fall -min -max -dont_scale -no_design_rule}] f rest
  foreach p [lindex $rest 0] {
    sdc_put driving_cell($p) [dict get $f -lib_cell]
    sdc_put driving_pin($p) [expr {[dict exists $f -pin] ? [dict get $f -pin] : ""}]
    foreach x {-input_transition_rise -input_transition_fall} {
      if {[dict exists $f $x] && [dict get $f $x] != 0} { sdc_put [string range $x 1 end]($p) [dict get $f $x] }
    }
  }
}
proc sdc_set_timing_derate {args} {
  lassign [sdc_flags $args {-early -late -cell_delay -net_delay -cell_check -clock -data -rise -fall}] f rest
  set types {}; set els {}
  foreach t {cell_delay net_delay cell_check} { if {[dict exists $f -$t]} { lappend types $t } }
  foreach t {early late} { if {[dict exists $f -$t]} { lappend els $t } }
  if {$types eq ""} { set types {cell_delay net_delay} }   ;# OpenSTA: no type = cell and net
  if {$els eq ""} { set els {early late} }
  set sfx ""
  foreach x {clock data rise fall} { if {[dict exists $f -$x]} { append sfx _$x } }
  lassign $rest v objs
  if {$objs ne ""} { append sfx ($objs) }
  foreach t $types { foreach el $els {
    sdc_put derate_[string map {_delay "" cell_check check} $t]_$el$sfx $v
  } }
}
proc sdc_limit {key args} {
  lassign $args v obj
  sdc_put [expr {$obj eq "<design>" || $obj eq [dict get $::SDC design] ? $key : "$key\($obj)"}] $v
}
proc sdc_unknown {args} { dict lappend ::SDC unknown_commands [lindex $args 0] }
proc sdc_read {file} {
  set ::SDC {design ""}
  set i [interp create -safe]
  foreach c {get_ports get_clocks get_pins get_cells get_nets} { $i alias $c sdc_obj $c }
  $i alias current_design apply {{args} {
    set d [sdc_current_design {*}$args]
    if {[llength $args]} { dict set ::SDC design $d }
    return $d
  }}
  foreach c {create_clock set_clock_uncertainty set_propagated_clock set_input_delay
             set_output_delay set_load set_driving_cell set_timing_derate} {
    $i alias $c sdc_$c
  }
  $i alias set_max_transition  sdc_limit max_transition
  $i alias set_max_capacitance sdc_limit max_capacitance
  $i alias unknown sdc_unknown
  $i eval [read_file $file]
  interp delete $i
  return [dict remove $::SDC design]
}

# ---- the read-back ----------------------------------------------------------------
proc readback {run} {
  global SPEC
  set rb {}
  # flow: synthesis constraints, extraction rules and model
  set f {}
  if {[file exists $run/results/clock_period.txt]} { dict set f abc_period_ps [string trim [read_file $run/results/clock_period.txt]] }
  if {[file exists $run/objects/abc.constr]} {
    foreach line [split [read_file $run/objects/abc.constr] \n] {
      if {[regexp {^set_driving_cell\s+(\S+)} $line - v]} { dict set f abc_driving_cell $v }
      if {[regexp {^set_load\s+(\S+)} $line - v]} { dict set f abc_load_ff $v }
    }
  }
  if {[file exists $run/logs/6_report.log]} {
    set log [read_file $run/logs/6_report.log]
    if {[regexp {RCX-0435\] Reading extraction model file (\S+)} $log - v]} { dict set f rcx_rules $v }
    if {[regexp {RCX-0431\] Defined process_corner \S+ with ext_model_index (\d+)} $log - v]} { dict set f rcx_model $v }
  }
  dict set f spef [expr {[file exists $run/results/6_final.spef] ? "$run/results/6_final.spef" : ""}]
  dict set rb flow $f
  if {[file exists $run/results/6_final.sdc]} { dict set rb sdc [sdc_read $run/results/6_final.sdc] }
  foreach c $SPEC(corners) {
    if {[file exists $run/sta_$c.sdc]} { dict set rb $c.sdc [sdc_read $run/sta_$c.sdc] }
    if {[file exists $run/sta_$c.readback]} {
      set d {}
      foreach line [split [string trim [read_file $run/sta_$c.readback]] \n] { dict set d {*}$line }
      dict set rb $c $d
    }
  }
  return $rb
}

# ---- the comparison (the real check and every case use this) -------------------------
proc num_eq {a b} {
  if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
  expr {abs($a - $b) <= $::MC(block_spec_tol) * max(abs($a), abs($b))}
}
proc compare {rb} {
  global SPEC CELLS flow_home kit run
  set errs {}
  # one check: read-back value v of key k in source src against want (number or name)
  set chk {{src d k want} {
    upvar errs errs
    if {![dict exists $d $k]} { lappend errs "$src: $k missing (spec $want)"; return }
    set v [dict get $d $k]
    if {[string is double -strict $want] ? ![num_eq $v $want] : $v ne $want} {
      lappend errs "$src: $k = $v, spec $want"
    }
  }}
  set first [lindex $SPEC(corners) 0]
  set inputs  [expr {[dict exists $rb $first inputs]  ? [dict get $rb $first inputs]  : {}}]
  set outputs [expr {[dict exists $rb $first outputs] ? [dict get $rb $first outputs] : {}}]
  if {![llength $inputs] || ![llength $outputs]} { lappend errs "$first: no ports read back" }

  # flow: what synthesis was given, and the extraction behind the SPEF
  if {![dict exists $rb flow]} { lappend errs "flow: nothing read back" } else {
    set d [dict get $rb flow]
    apply $chk flow $d abc_period_ps [expr {$SPEC(period) * 1000}]
    apply $chk flow $d abc_driving_cell $SPEC(driving_cell)
    apply $chk flow $d abc_load_ff [expr {$SPEC(load) * 1000}]
  }

  # the SDC the flow wrote and the SDC each sign-off session holds
  set want [dict create clocks $SPEC(clock) clock_port $SPEC(clock)]
  foreach k {period uncertainty_setup uncertainty_hold max_transition max_capacitance
             derate_cell_early derate_cell_late derate_net_early derate_net_late} {
    dict set want $k $SPEC($k)
  }
  foreach p $inputs {
    dict set want input_delay($p) $SPEC(input_delay)
    dict set want input_edge($p)  $SPEC(io_edge)
    dict set want input_clock($p) $SPEC(clock)
    dict set want driving_cell($p) $SPEC(driving_cell)
    dict set want driving_pin($p)  $SPEC(driving_pin)
  }
  foreach p $outputs {
    dict set want output_delay($p) $SPEC(output_delay)
    dict set want output_edge($p)  $SPEC(io_edge)
    dict set want output_clock($p) $SPEC(clock)
    dict set want load($p) $SPEC(load)
  }
  foreach src [concat sdc [lmap c $SPEC(corners) {string cat $c .sdc}]] {
    if {![dict exists $rb $src]} { lappend errs "$src: nothing read back"; continue }
    set d [dict get $rb $src]
    dict for {k w} $want { apply $chk $src $d $k $w }
    # set by the flow after CTS, not a spec value
    foreach k [dict keys $d] {
      if {![dict exists $want $k] && $k ne "propagated_clock"} {
        lappend errs "$src: $k = [dict get $d $k] is not in the spec"
      }
    }
  }

  # each corner's session: its Liberty (MOS corner) and RC, and what the timing applied
  foreach c $SPEC(corners) {
    if {![dict exists $rb $c]} { lappend errs "$c: nothing read back"; continue }
    set d [dict get $rb $c]
    apply $chk $c $d period $SPEC(period)
    apply $chk $c $d uncertainty_setup $SPEC(uncertainty_setup)
    apply $chk $c $d uncertainty_hold  $SPEC(uncertainty_hold)
    apply $chk $c $d max_transition_checked  $SPEC(max_transition)
    apply $chk $c $d max_capacitance_checked $SPEC(max_capacitance)
    if {[dict exists $d inputs] && [lsort [dict get $d inputs]] ne [lsort $inputs]} { lappend errs "$c: inputs [dict get $d inputs] differ from $first's" }
    if {[dict exists $d outputs] && [lsort [dict get $d outputs]] ne [lsort $outputs]} { lappend errs "$c: outputs [dict get $d outputs] differ from $first's" }
    # Liberty: exactly the kit's for this corner and ours, at this MOS corner's V and T
    lassign $::MC(corner,$c) mos volt temp
    set libs [dict create $SPEC($c,kit_lib) $kit/libs.ref/sg13g2_stdcell/lib/$SPEC($c,kit_lib).lib]
    foreach cell $CELLS { dict set libs ${cell}_$SPEC($c,our_lib) $run/views/${cell}_$SPEC($c,our_lib).lib }
    set got [lmap k [dict keys $d lib(*)] {string range $k 4 end-1}]
    foreach name [dict keys $libs] {
      if {$name ni $got} { lappend errs "$c: lib $name (spec, $mos) not loaded; loaded: [join $got {, }]"; continue }
      lassign [dict get $d lib($name)] file v t
      if {[file normalize $file] ne [file normalize [dict get $libs $name]]} { lappend errs "$c: lib $name read from $file, spec [dict get $libs $name]" }
      if {![num_eq $v $volt] || ![num_eq $t $temp]} { lappend errs "$c: lib $name at $v V $t C, spec $mos $volt V $temp C" }
    }
    foreach name $got { if {![dict exists $libs $name]} { lappend errs "$c: lib $name loaded, not in the spec ($mos)" } }
    # RC: the session read the SPEF the flow extracted with the spec's rules and model
    set rc $SPEC($c,rc)
    set f [expr {[dict exists $rb flow] ? [dict get $rb flow] : {}}]
    if {![dict exists $d spef] || ![dict exists $f spef] || [dict get $f spef] eq "" || [file normalize [dict get $d spef]] ne [file normalize [dict get $f spef]]} {
      lappend errs "$c: spef [expr {[dict exists $d spef] ? [dict get $d spef] : {missing}}] is not the flow's extraction (RC $rc)"
    } else {
      apply $chk $c $d spef_unannotated 0
      set rules $flow_home/$SPEC(rc,$rc,rules)
      if {![dict exists $f rcx_rules]} { lappend errs "$c: no extraction rules in the flow log (RC $rc)" } elseif {
          [file normalize [dict get $f rcx_rules]] ne [file normalize $rules]} {
        lappend errs "$c: RC rules [dict get $f rcx_rules], spec $rc = $rules"
      } elseif {![file exists $kit/$SPEC(rc,$rc,kit)] || [read_file $rules] ne [read_file $kit/$SPEC(rc,$rc,kit)]} {
        lappend errs "$c: RC rules $rules differ from the kit's $SPEC(rc,$rc,kit)"
      }
      apply $chk $c $f rcx_model $SPEC(rc,$rc,model)
    }
  }
  return $errs
}

# ---- planted faults (cases) edit a copy of the read-back -----------------------------
proc rb_get {src key} { dict get $::RB $src $key }
proc rb_set {src key value} { dict set ::RB $src $key $value }
proc rb_unset {src key} {
  if {![dict exists $::RB $src $key]} { error "case: no $src $key in the read-back" }
  dict unset ::RB $src $key
}
# exchange the keys matching pattern between two sources (e.g. two corners' sessions)
proc rb_swap {a b pattern} {
  set da [dict get $::RB $a]; set db [dict get $::RB $b]
  set ka [dict keys $da $pattern]; set kb [dict keys $db $pattern]
  if {![llength $ka] || ![llength $kb]} { error "case: nothing matches $pattern in $a or $b" }
  foreach k $ka { dict unset ::RB $a $k }
  foreach k $kb { dict unset ::RB $b $k }
  foreach k $ka { dict set ::RB $b $k [dict get $da $k] }
  foreach k $kb { dict set ::RB $a $k [dict get $db $k] }
}

set RB [readback $run]
if {$opt eq ""} {
  file mkdir $run/spec
  set fh [open $run/spec/readback.txt w]
  dict for {src d} $RB { dict for {k v} $d { puts $fh [list $src $k $v] } }
  close $fh
  set errs [compare $RB]
  set n 0; foreach {src d} $RB { incr n [dict size $d] }
  if {![llength $errs]} {
    puts "PASS block_spec $tree: $n values read back (flow, 6_final.sdc, STA at [join $SPEC(corners) {, }]) equal the spec ($run/spec/readback.txt)"
    exit 0
  }
  set fh [open $run/spec/mismatches.txt w]; puts $fh [join $errs \n]; close $fh
  puts "FAIL block_spec $tree: [llength $errs] value(s) differ from the spec: [lindex $errs 0] (all in $run/spec/mismatches.txt)"
  exit 1
}
set name [file rootname [file tail $casefile]]
if {![file exists $casefile]} { puts "error: no case $casefile"; exit 1 }
set expect ""
if {[catch {source $casefile} msg]} { puts "CASE $name: error: $msg"; exit 1 }
set errs [compare $RB]
set got [expr {[llength $errs] ? "FAIL" : "PASS"}]
set why [expr {[llength $errs] ? "[lindex $errs 0][expr {[llength $errs] > 1 ? " (+[expr {[llength $errs]-1}] more)" : ""}]" : "all values equal the spec"}]
lassign $expect want key
set as_expected [expr {$got eq $want && ($got eq "PASS" || [string first $key [lindex $errs 0]] >= 0)}]
puts "CASE $name: expected $expect, got $got: $why"
exit [expr {!$as_expected}]
