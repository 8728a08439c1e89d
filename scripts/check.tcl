#!/usr/bin/env tclsh
# make check C=CELL, make libcheck: sign-off of the views that `make cell` wrote into run/CELL/.
#   tclsh scripts/check.tcl CELL                    one cell; DRC in run/CELL/check/drc/
#   tclsh scripts/check.tcl -lib ?-cases SPEC?      every cell of cells/LIST; DRC in run/libcheck/
#   1. ONE kit KLayout DRC run (scripts/drc.tcl: every rule group run_drc.py has on by
#      default, FEOL, BEOL, forbidden layers, pins, off-grid, angle, recommended and the
#      extra-rules deck, but not density or antenna; MC(drc_threads) workers) on one GDS
#      (scripts/libdrc.py) that holds every cell alone and in its abutment arrays: beside
#      itself and every other cell in every orientation, stacked on shared VSS rails in
#      every orientation, between kit cells in both kit rows it spans; and a kit-only
#      control region.  0 errors; each error is named by the placements it
#      touches; per cell run/CELL/check/drc_cell/drc.report (the cell alone) and
#      drc_abut/drc.report (its arrays)
#   2. netgen LVS of the extracted layout against the xschem schematic: unique match and
#      no property error (w/l within the kit setup's 1 %), and the port order of the .subckt
#      line of both netlists that of cells/LIST (scripts/common.tcl cell_ports)
#   3. the kit's KLayout LVS deck (run_lvs.py --run_mode=deep, strict about top-level ports)
#      on the GDS against the same schematic: match, and the CDL's port order that of
#      cells/LIST (scripts/lvs_kit.tcl)
# The LVS steps run cell by cell while the DRC runs.  CHECK PASS CELL when the DRC run has
# no error naming the cell, none in the control region or beside no cell, and both LVS
# pass; with -lib the last line is CHECK PASS|FAIL library.
# -cases SPEC: more groups for scripts/libdrc.py (planted cases, tests/t1_cell.tcl) in the
# same GDS and DRC run; their verdict lines start "case " and do not count.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl

set lib 0; set cases ""; set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -lib    { set lib 1 }
        -cases  { set cases [file normalize [lindex $argv [incr i]]] }
        default { lappend cells $a }
    }
}
if {$lib} {
    if {[llength $cells]} { fail "usage: tclsh scripts/check.tcl CELL | -lib ?-cases SPEC?" }
    set cells [lib_cells]
    set drc $top/run/libcheck
    set group library
} else {
    if {[llength $cells] > 1} { fail "usage: tclsh scripts/check.tcl CELL | -lib ?-cases SPEC?" }
    check_cell_name [lindex $cells 0]
    set drc $top/run/[lindex $cells 0]/check/drc
    set group [lindex $cells 0]
}
if {$cases ne ""} {
    if {![file exists $cases]} { fail "no case file $cases" }
    # case groups only: the checked group is this script's
    set lines [lsearch -all -inline -not -regexp [split [read_file $cases] \n] {^\s*(#|$)}]
    if {[lindex $lines 0 0] ne "group" || [llength [lsearch -all -regexp $lines {^\s*group\s+\S+\s+(?!case\s)}]]} {
        fail "$cases: every group of a case file must be a case group, and come first"
    }
}
kit_or_die
set t0 [clock milliseconds]
# the views of make cell, built first when missing or older than the sources
foreach cell $cells {
    if {[catch {exec tclsh $top/scripts/cell.tcl $cell -ifstale 2>@1} out]} { puts $out; exit 1 }
    if {$out ne ""} { puts $out }
    file delete -force $top/run/$cell/check
    file mkdir $top/run/$cell/check
}

# 1. one GDS, one DRC run (in the background while LVS runs)
file delete -force $drc
file mkdir $drc
set spec "group $group check alone pairs stack kit control\n"
foreach cell $cells { append spec "cell $cell $top/run/$cell/$cell.gds\n" }
if {$cases ne ""} { append spec [read_file $cases] }
write_file $drc/lib.spec $spec
set tc ${group}_drc
run_or_die [list [python_exe] $top/scripts/libdrc.py $drc/lib.spec $drc/lib.gds $tc] $drc/libdrc.log "library DRC layout"
set ch [open "|tclsh $top/scripts/drc.tcl $drc/lib.gds $tc $drc/run $drc/lib.place 2>@1" r]

# 2, 3. LVS cell by cell
set ok [dict create]
foreach cell $cells {
    set rundir $top/run/$cell
    set chk $rundir/check
    dict set ok $cell 1
    if {[catch {exec sh $top/scripts/lvs.sh $rundir/$cell.lvs.spice $rundir/$cell.cdl $cell $chk/lvs 2>@1} out]} {
        dict set ok $cell 0
    }
    set v [lsearch -inline -regexp [split $out \n] {^(LVS (PASS|FAIL)|nokit|error)}]
    lappend lvs($cell) [expr {$v ne "" ? $v : "LVS FAIL $cell: [lindex [split [string trim $out] \n] end]"}]
    if {[catch {exec tclsh $top/scripts/lvs_kit.tcl $rundir/$cell.gds $rundir/$cell.cdl $cell $chk/klvs 2>@1} out]} {
        dict set ok $cell 0
    }
    set v [lsearch -inline -regexp [split $out \n] {^KLVS (PASS|FAIL)}]
    if {![string match "KLVS PASS *" $v]} { dict set ok $cell 0 }
    lappend lvs($cell) [expr {$v ne "" ? $v : "KLVS FAIL $cell: [lindex [split [string trim $out] \n] end]"}]
    progress "check: $cell LVS (netgen and kit deck)" $t0
}

set out [string trim [read $ch]]
set drcok [expr {![catch {close $ch}]}]
progress "check: $group kit DRC ([llength $cells] cells and their arrays, one run)" $t0
foreach l [split $out \n] { if {[regexp {^(case )?DRC |^(error|nokit)} $l]} { puts $l } }
if {![file exists $drc/run/drc.map]} {
    puts "DRC FAIL $group: no result ([lindex [split $out \n] end])"
    exit 1
}
# the errors of the check group: per cell, alone and in the arrays; the rest fails every cell
set map [lsearch -all -inline -index 0 -exact [split [string trim [read_file $drc/run/drc.map]] \n] $group]
set named {}
foreach cell $cells {
    set alone {}; set abut {}
    set i -1
    foreach m $map {
        incr i
        lassign $m - region - rule - names
        if {[lsearch -glob $names "$cell *"] < 0 && !($region eq "inside" && $cell in $names)} continue
        if {$region in {alone inside}} { lappend alone $rule } else { lappend abut $rule }
        lappend named $i
    }
    foreach {d rules} [list drc_cell $alone drc_abut $abut] {
        file mkdir $top/run/$cell/check/$d
        set s ""
        foreach r [lsort -unique $rules] { append s "$r [llength [lsearch -all -exact $rules $r]]\n" }
        write_file $top/run/$cell/check/$d/drc.report "${s}total [llength $rules]\n"
    }
    if {[llength $alone] || [llength $abut]} { dict set ok $cell 0 }
}
# an error of the run that names no cell checked (control region, kit cells only, beside no
# placement), or a DRC run that failed without a map line, fails every cell
if {[llength $map] > [llength [lsort -unique $named]] || (!$drcok && ![llength $map])} {
    foreach cell $cells { dict set ok $cell 0 }
}
set failed {}
foreach cell $cells {
    foreach l $lvs($cell) { puts $l }
    if {[dict get $ok $cell]} { puts "CHECK PASS $cell" } else { puts "CHECK FAIL $cell"; lappend failed $cell }
}
if {$lib} {
    if {[llength $failed]} { puts "CHECK FAIL library: [llength $failed] of [llength $cells] cells ($failed)"; exit 1 }
    puts "CHECK PASS library: [llength $cells] cells, one DRC run"
}
exit [expr {[llength $failed] > 0}]
