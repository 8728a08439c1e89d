#!/usr/bin/env tclsh
# make release C=CELL: copy the regenerated views that are committed (LEF, per-corner
# Liberty, Verilog with specify) from run/CELL/ into lef/, lib/ and verilog/.
# The tests compare these committed files with a fresh regeneration.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
set cell [lindex $argv 0]
check_cell_name $cell
set r $top/run/$cell
set pairs [list $r/$cell.lef $top/lef/$cell.lef $r/char/$cell.v $top/verilog/$cell.v]
foreach c $MC(corners) { lappend pairs $r/char/${cell}_$c.lib $top/lib/${cell}_$c.lib }
foreach {src dst} $pairs {
    if {![file exists $src]} { fail "nothing to release: [file tail $src] is missing (make cell, make char first)" }
}
foreach {src dst} $pairs {
    file mkdir [file dirname $dst]
    file copy -force $src $dst
    puts "released [string range $dst [string length $top/] end]"
}
