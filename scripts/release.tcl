#!/usr/bin/env tclsh
# make release C=CELL: copy the regenerated views that are committed (LEF, per-corner
# Liberty, Verilog with specify) from run/CELL/ into lef/, lib/ and verilog/.
# The tests compare these committed files with a fresh regeneration.
# It releases the corners of MC(corners) only, each Liberty only when its header names
# its corner, and the Verilog only when its specify delays come from MC(spec_corner)'s
# Liberty (char/run.tcl -corners ff writes a Verilog with ff delays: that is refused),
# only when that Verilog is cells/CELL.v plus char's specify block and computes the paper's
# equations (scripts/vmodel.tcl), and only when the independent bench passes that Liberty
# at every point it checks.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
set cell [lindex $argv 0]
check_cell_name $cell
set r $top/run/$cell
# a cell whose Liberty is pending (cells/LIST `liberty {unmet N}`): its LEF only
if {![lib_released $cell]} {
    set n [pending_row $cell]
    if {![file exists $r/$cell.lef]} { fail "nothing to release: $cell.lef is missing (make cell first)" }
    file copy -force $r/$cell.lef $top/lef/$cell.lef
    puts "released lef/$cell.lef (the Liberty and Verilog of $cell wait for UNMET.md row $n)"
    exit 0
}
set pairs [list $r/$cell.lef $top/lef/$cell.lef $r/char/$cell.v $top/verilog/$cell.v]
foreach c $MC(corners) {
    lappend pairs $r/char/${cell}_$c.lib $top/lib/${cell}_$c.lib $r/char/${cell}_$c.worst $top/lib/${cell}_$c.worst
}
foreach {src dst} $pairs {
    if {![file exists $src]} { fail "nothing to release: [file tail $src] is missing (make cell, make char first)" }
}
foreach c $MC(corners) {
    lassign $MC(corner,$c) mos vdd temp
    set head [string range [read_file $r/char/${cell}_$c.lib] 0 400]
    if {![regexp "corner $c \\($mos, $vdd V, $temp C\\)" $head]} {
        fail "not released: run/$cell/char/${cell}_$c.lib does not say it is corner $c ($mos, $vdd V, $temp C)"
    }
}
# only a full characterisation (not -points spec or replay), of the netlist the bench
# simulates (run/CELL/CELL.cap.spice as it is now), with its record of worst members of
# that run: a Liberty made partly from an earlier extraction is refused
source $top/char/lib.tcl
set nl $r/$cell.$MC(char_view).spice
if {![file exists $nl]} { fail "not released: no extracted netlist run/$cell/[file tail $nl] (make cell first)" }
set sig [ch::netsig $nl]
foreach c $MC(corners) {
    set lib [read_file $r/char/${cell}_$c.lib]
    if {[regexp {(-points (spec|replay))} $lib - how]} { fail "not released: run/$cell/char/${cell}_$c.lib is a $how run, not a full characterisation" }
    if {![regexp {signature (\w+)} $lib - ls] || $ls ne $sig} {
        fail "not released: run/$cell/char/${cell}_$c.lib was not characterised on run/$cell/[file tail $nl] as it is now (netlist signature [expr {[info exists ls] ? $ls : "none"}], now $sig): run char/run.tcl $cell in full"
    }
    if {[catch {ch::read_worst $r/char/${cell}_$c.worst} w]} { fail "not released: $w" }
    if {[dict get $w points] ne "all" || [dict get $w netlist] ne $sig} {
        fail "not released: run/$cell/char/${cell}_$c.worst is not the record of a full run on that netlist"
    }
}
set v [read_file $r/char/$cell.v]
if {![regexp "from ${cell}_(\\w+)\\.lib at input slew" $v - vc] || $vc ne $MC(spec_corner)} {
    set got [expr {[info exists vc] ? "the $vc Liberty" : "no Liberty named"}]
    fail "not released: run/$cell/char/$cell.v has specify delays from $got, not $MC(spec_corner) (run char/run.tcl $cell -corners [join $MC(corners) ,])"
}
# the model a user simulates: cells/CELL.v (the model the characterisation checked against
# the extraction) plus char's header and specify block, and its function the paper's
# equations on every vector (scripts/vmodel.tcl, the check t3 runs on verilog/CELL.v)
set rc [catch {exec tclsh $top/scripts/vmodel.tcl $cell $r/char/$cell.v -out $r/release_vmodel 2>@1} vlog]
if {$rc} {
    set last [lsearch -inline -regexp [split $vlog \n] {^(VMODEL FAIL|error|nokit)}]
    if {$last eq ""} { set last [lindex [split [string trim $vlog] \n] end] }
    fail "not released: run/$cell/char/$cell.v is not the checked model: $last"
}
# the gate: the independent bench (bench/run.tcl) on the Liberty to be released, at every
# table point it checks (the suite may check a large cell at the specify point only:
# tech/params.tcl MC(test_full_inputs)), on the extraction char simulated; any entry off
# refuses the release
set bout $r/release_bench
set rc [catch {exec tclsh $top/bench/run.tcl $cell -corners [join $MC(corners) ,] -lib $r/char -netlist $nl -out $bout -points all 2>@1} blog]
write_file $r/release_bench.log $blog
if {$rc} {
    set first [lsearch -inline -regexp [split $blog \n] {^(BENCH FAIL|error|nokit)}]
    if {$first eq ""} { set first [lindex [split [string trim $blog] \n] end] }
    fail "not released: the independent bench does not pass run/$cell/char: $first (run/$cell/release_bench.log)"
}
foreach {src dst} $pairs {
    file mkdir [file dirname $dst]
    file copy -force $src $dst
    puts "released [string range $dst [string length $top/] end]"
}
