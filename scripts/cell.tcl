#!/usr/bin/env tclsh
# make cell C=CELL: every view of CELL from its hand-placed .mag, into run/CELL/.
#   CELL.gds (Magic GDS + the pSD bands), CELL.lef, CELL.lvs.spice, CELL.cap.spice (C),
#   CELL.rcx.spice (R+C, extresist), CELL.cdl (from the xschem schematic), CELL.png
# Stops with one `error:` line when Magic cannot read the .mag (its own message, naming
# the file) or when a pin of the schematic (.subckt of CELL.cdl) or of cells/LIST has no
# port label in the layout; ends with "cell: CELL done in N s" and the CELL PASS line.
# tclsh scripts/cell.tcl CELL -ifstale: the same, but only when a view is missing or older
# than cells/CELL.mag, schematics/CELL.sch or schematics/CELL.sym (whose pin order is the
# CDL's port order) (make check, char/run.tcl and make block call it this way, so each
# works from a fresh clone).
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl

set cell [lindex $argv 0]
check_cell_name $cell
kit_or_die
set rundir $top/run/$cell
if {![file exists $top/cells/$cell.mag]} { fail "no layout for $cell: cells/$cell.mag does not exist" }
if {![file exists $top/schematics/$cell.sch]} { fail "no schematic for $cell: schematics/$cell.sch does not exist" }
set views {gds lef lvs.spice cap.spice rcx.spice cdl}
if {[lindex $argv 1] eq "-ifstale"} {
    set src [expr {max([file mtime $top/cells/$cell.mag], [file mtime $top/schematics/$cell.sch])}]
    if {[file exists $top/schematics/$cell.sym]} { set src [expr {max($src, [file mtime $top/schematics/$cell.sym])}] }
    set fresh 1
    foreach v $views {
        if {![file exists $rundir/$cell.$v] || [file mtime $rundir/$cell.$v] < $src} { set fresh 0 }
    }
    if {$fresh} { exit 0 }
} elseif {[llength $argv] > 1} { fail "usage: tclsh scripts/cell.tcl CELL ?-ifstale?" }

# the run folder belongs to this cell; the char/ and check/ folders of earlier runs go too
file delete -force $rundir
file mkdir $rundir
set t0 [clock milliseconds]
# the schematic's netlist first: its pins, with the registry's, must be ports of the layout
run_or_die [list sh $top/scripts/sch2spice.sh $cell $rundir] $rundir/sch2spice.log "schematic netlist"
set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set ::env(CELL) $cell
set ::env(RUNDIR) $rundir
set ::env(TOP) $top
set ::env(MC_PINS) [cell_pins $cell $rundir/$cell.cdl]
catch {exec magic -dnull -noconsole -rcfile $rc $top/scripts/views.tcl < /dev/null > $rundir/views.log 2>@1}
set log [read_file $rundir/views.log]
if {![regexp "views: $cell done" $log]} {
    set e [lsearch -inline -regexp [split $log \n] {^error:}]
    fail [expr {$e ne "" ? [string range $e 7 end] : "Magic did not finish $cell (see run/$cell/views.log)"}]
}
run_or_die [list [python_exe] $top/scripts/add_psd.py $rundir/$cell.magic.gds $rundir/$cell.gds $cell] $rundir/add_psd.log "pSD band"
file delete $rundir/$cell.magic.gds
catch {exec [python_exe] $top/scripts/png.py $rundir/$cell.gds $cell $rundir/$cell.png 500 2>@1}
foreach v $views {
    if {![file exists $rundir/$cell.$v]} { fail "make cell did not write run/$cell/$cell.$v" }
}
progress "cell: $cell" $t0
puts "CELL PASS $cell: run/$cell/{$cell.gds,$cell.lef,$cell.lvs.spice,$cell.cap.spice,$cell.rcx.spice,$cell.cdl}"
