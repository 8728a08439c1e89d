#!/usr/bin/env tclsh
# make check C=CELL: sign-off of the views that `make cell` wrote into run/CELL/.
#   1. kit KLayout DRC (maximal rules, no density) on the cell: 0 errors
#   2. the same DRC on the abutment array (scripts/abut.py): 0 errors
#   3. netgen LVS of the extracted layout against the xschem schematic: unique match and
#      no property error (w/l within the kit setup's 1 %)
#   4. the kit's KLayout LVS deck (run_lvs.py --run_mode=deep, strict about top-level ports)
#      on the GDS against the same schematic: match (scripts/lvs_kit.tcl)
# CHECK PASS only when every step passes.
# The two DRC runs go side by side, each with MC(drc_threads) threads, each in its own folder.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl

set cell [lindex $argv 0]
check_cell_name $cell
kit_or_die
set rundir $top/run/$cell
# the views of make cell, built first when missing or older than the sources
if {[catch {exec tclsh $top/scripts/cell.tcl $cell -ifstale 2>@1} out]} { puts $out; exit 1 }
if {$out ne ""} { puts $out }
set chk $rundir/check
file delete -force $chk
file mkdir $chk
run_or_die [list [python_exe] $top/scripts/abut.py $rundir/$cell.gds $cell $chk/${cell}_abut.gds] $chk/abut.log "abutment array"

set py [python_exe]
set jobs {}
foreach {gds tc dir} [list $rundir/$cell.gds $cell $chk/drc_cell $chk/${cell}_abut.gds ${cell}_abut $chk/drc_abut] {
    lappend jobs $dir [open "|tclsh $top/scripts/drc.tcl $gds $tc $dir 2>@1" r]
}
set ok 1
foreach {dir ch} $jobs {
    set out [string trim [read $ch]]
    if {[catch {close $ch}]} { set ok 0 }
    puts [lindex [split $out \n] end]
}
if {[catch {exec sh $top/scripts/lvs.sh $rundir/$cell.lvs.spice $rundir/$cell.cdl $cell $chk/lvs 2>@1} out]} {
    set ok 0
}
set v [lsearch -inline -regexp [split $out \n] {^(LVS (PASS|FAIL)|nokit|error)}]
puts [expr {$v ne "" ? $v : "LVS FAIL $cell: [lindex [split [string trim $out] \n] end]"}]
if {[catch {exec tclsh $top/scripts/lvs_kit.tcl $rundir/$cell.gds $rundir/$cell.cdl $cell $chk/klvs 2>@1} out]} {
    set ok 0
}
set v [lsearch -inline -regexp [split $out \n] {^KLVS (PASS|FAIL)}]
if {![string match "KLVS PASS *" $v]} { set ok 0 }
puts [expr {$v ne "" ? $v : "KLVS FAIL $cell: [lindex [split [string trim $out] \n] end]"}]
if {!$ok} { puts "CHECK FAIL $cell"; exit 1 }
puts "CHECK PASS $cell"
