#!/usr/bin/env tclsh
# The independent Liberty bench (bench/README.md): re-simulates every entry of a cell's
# Liberty, per corner, at the corners and the middle of every table, with its own decks
# and measurements (bench/sim.tcl), and checks the Liberty against them (bench/check.tcl).
#   tclsh bench/run.tcl CELL ?-corners tt,ss? ?-lib FILE_OR_DIR? ?-netlist FILE? ?-out DIR?
#                            ?-step F?
# One line a comparison; the last line of a corner is
#   BENCH PASS CELL corner (N entries)   or   BENCH FAIL CELL corner: <first> (K of N off)
# Exit 1 on any FAIL.  The measurements of a corner are kept in OUT/<corner>/ (OUT
# defaults to run/CELL/bench) and used again while what was simulated is unchanged.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/bench/sim.tcl
source $top/bench/check.tcl
source $top/scripts/liberty.tcl

set usage "usage: tclsh bench/run.tcl CELL ?-corners tt,ss? ?-lib FILE_OR_DIR? ?-netlist FILE? ?-out DIR? ?-step F?"
set cell [lindex $argv 0]
if {$cell eq "" || [string match -* $cell]} { fail $usage }
set opt [dict create -corners [join $MC(corners) ,] -lib $top/lib -netlist "" -out "" -step 1]
foreach {k v} [lrange $argv 1 end] {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
kit_or_die
check_cell_name $cell
set corners [split [dict get $opt -corners] ,]
foreach c $corners { if {![info exists MC(corner,$c)]} { fail "unknown corner '$c' (known: $MC(corners_known); default and released: $MC(corners))" } }
set step [dict get $opt -step]
if {![string is double -strict $step] || $step <= 0} { fail "-step wants a positive number, not '$step'" }
set out [expr {[dict get $opt -out] ne "" ? [file normalize [dict get $opt -out]] : "$top/run/$cell/bench"}]
set netlist [dict get $opt -netlist]
if {$netlist eq ""} {
    set netlist $top/run/$cell/$cell.$MC(char_view).spice
    file mkdir $top/run
    run_or_die [list tclsh $top/scripts/cell.tcl $cell -ifstale] $top/run/bench_views_$cell.log "building the views of $cell"
}
if {![file exists $netlist]} { fail "no netlist $netlist" }
set netlist [file normalize $netlist]
set libarg [dict get $opt -lib]
foreach c $corners {
    if {[file isdirectory $libarg]} { set libfile($c) [file join $libarg ${cell}_$c.lib]
    } elseif {![file exists $libarg] || [llength $corners] == 1} { set libfile($c) $libarg
    } else { fail "-lib $libarg is one file: give one corner (-corners CORNER), or a folder" }
    if {![file exists $libfile($c)]} { fail "no Liberty $libfile($c)" }
    if {[catch {lib_parse [read_file $libfile($c)]} tree]} { fail "$libfile($c): $tree" }
    # the loads the max_capacitance check simulates at: each output's max_capacitance
    set loads($c) {}
    set info [cell_info $cell]
    foreach n $tree {
        foreach cg [lindex $n 3] {
            if {[lindex $cg 1] ne "cell" || [lindex $cg 2] ne $cell} continue
            foreach pg [lindex $cg 3] {
                if {[lindex $pg 1] ne "pin" || [string trim [lindex $pg 2] \"] ni [dict get $info output]} continue
                foreach a [lindex $pg 3] {
                    if {[lindex $a 0] eq "attr" && [lindex $a 1] eq "max_capacitance" && [string is double -strict [lindex $a 2]] && [lindex $a 2] > 0} {
                        if {[format %g [lindex $a 2]] ni $loads($c)} { lappend loads($c) [format %g [lindex $a 2]] }
                    }
                }
            }
        }
    }
}

# simulate what the cache does not hold: one child process a corner, at most MC_JOBS (scripts/common.tcl: mc_jobs) at a time
proc need {c} {
    global cell netlist out step loads
    if {[catch {bn::setup $cell $c $netlist} e]} { fail [regsub {^error: } $e {}] }
    set bn::S(step) $step
    set key [bn::cache_key]
    set missing [expr {[bn::cache_read $out/$c meas $key] eq ""}]
    foreach l $loads($c) { if {[bn::cache_read $out/$c maxcap_$l $key] eq ""} { set missing 1 } }
    return $missing
}
set todo {}
foreach c $corners { if {[need $c]} { lappend todo $c } }
set timer [expr {[file executable /usr/bin/time] ? [list /usr/bin/time -f "%U %S" -o] : ""}]
while {[llength $todo]} {
    set batch [lrange $todo 0 [expr {[mc_jobs] - 1}]]
    set todo [lrange $todo [mc_jobs] end]
    set chans {}
    foreach c $batch {
        file mkdir $out/$c
        set cmd [list tclsh $top/bench/sim.tcl $cell $c $netlist $out/$c $step {*}$loads($c)]
        if {$timer ne ""} { set cmd [concat $timer [list $out/$c/cpu.txt] $cmd] }
        set t0($c) [clock milliseconds]
        dict set chans $c [open "|$cmd 2>@1" r]
    }
    dict for {c ch} $chans {
        set log [read $ch]
        set ok [expr {![catch {close $ch}]}]
        write_file $out/$c/sim.log $log
        if {!$ok} {
            set e [lsearch -inline -regexp [split $log \n] {^(error|nokit)}]
            if {$e eq ""} { set e "error: bench simulation of $c failed (log [file join $out $c sim.log])" }
            puts $e
            exit 1
        }
        set cpu ""
        if {[file exists $out/$c/cpu.txt]} {
            lassign [lindex [split [string trim [read_file $out/$c/cpu.txt]] \n] end] u s
            if {[string is double -strict $u] && [string is double -strict $s]} { set cpu ", [format %.1f [expr {$u + $s}]] CPU-s" }
        }
        puts "bench: $cell $c simulated in [format %.1f [expr {([clock milliseconds] - $t0($c)) / 1000.0}]] s$cpu"
    }
}

# check each corner's Liberty against its measurements
set anyfail 0
set summary {}
foreach c $corners {
    bn::setup $cell $c $netlist
    set bn::S(step) $step
    set key [bn::cache_key]
    set meas [bn::cache_read $out/$c meas $key]
    set maxcap {}
    foreach l $loads($c) { dict set maxcap $l [bn::cache_read $out/$c maxcap_$l $key] }
    if {[catch {bc::check $cell $c $libfile($c) $meas $maxcap} r]} { fail "checking $libfile($c): $r" }
    lassign $r n nfail first
    if {$nfail} {
        set anyfail 1
        lappend summary "BENCH FAIL $cell $c: $first ($nfail of $n off)"
    } else { lappend summary "BENCH PASS $cell $c ($n entries)" }
    puts [lindex $summary end]
}
exit $anyfail
