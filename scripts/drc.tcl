#!/usr/bin/env tclsh
# Kit KLayout DRC (maximal rule set, no density) on one GDS; counts the .lyrdb items.
#   tclsh scripts/drc.tcl GDS TOPCELL RUNDIR
# Last line: "DRC PASS <top> (0 errors)" or "DRC FAIL <top>: N errors (rule:count ...)".
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl

lassign $argv gds cell rundir
if {$rundir eq ""} { fail "usage: drc.tcl GDS TOPCELL RUNDIR" }
kit_or_die
if {![file exists $gds]} { fail "no GDS to check: $gds" }
set deck $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
file delete -force $rundir
file mkdir $rundir
set py [python_exe]
set cmd [list $py $deck --path=[file normalize $gds] --topcell=$cell --run_dir=[file normalize $rundir] \
    --no_density --mp=$MC(drc_threads) --density_thr=$MC(drc_threads)]
if {[catch {exec {*}$cmd > $rundir/drc.log 2>@1} err]} {
    # run_drc.py exits non-zero when it finds errors; the .lyrdb decides
}
if {![regexp {Total DRC violations|DRC run completed|Memory Usage} [read_file $rundir/drc.log]]} {
    fail "DRC of $cell did not run (see $rundir/drc.log)"
}
set dbs [glob -nocomplain $rundir/*.lyrdb]
if {[llength $dbs] == 0} { fail "DRC did not run on $cell (no .lyrdb, see $rundir/drc.log)" }
array set byrule {}
set total 0
foreach db $dbs {
    set f [open $db]; set xml [read $f]; close $f
    # every <item> of the report is one error; its <category> is the rule
    foreach {- cat} [regexp -all -inline {<item>.*?<category>'?([^<']*?)'?</category>} $xml] {
        incr byrule($cat); incr total
    }
}
set report $rundir/drc.report
set f [open $report w]
foreach r [lsort [array names byrule]] { puts $f "$r $byrule($r)" }
puts $f "total $total"
close $f
if {$total == 0} {
    puts "DRC PASS $cell (0 errors)"
} else {
    set s {}
    foreach r [lsort [array names byrule]] { lappend s "$r:$byrule($r)" }
    puts "DRC FAIL $cell: $total errors ([join $s { }])"
    exit 1
}
