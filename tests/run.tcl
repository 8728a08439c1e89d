#!/usr/bin/env tclsh
# The test suite: tclsh tests/run.tcl ?-only t1,t5? ?-cell CELL?
# Each test is tests/tN_*.tcl, run as its own process with its log in run/tests/tN.log;
# a test passes when it exits 0.  t1 (the central cell rebuilt and signed off) runs first,
# then the rest side by side (each in its own run folder; t2 and t10, the longest, first),
# then t3, which reads t2's output;
# at most MC_JOBS tests at once (env, default the machine's cores; exported to the tests).
# Ends with "N passed, N failed"; exit status 1 when anything failed or did not run.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
set only {}
foreach {k v} $argv {
    switch -- $k {
        -only { set only [split $v ,] }
        default { puts "usage: tclsh tests/run.tcl ?-only t1,t2,...?"; exit 2 }
    }
}
set logdir $top/run/tests
file mkdir $logdir
set t0 [clock seconds]
set passed 0
set failed 0

proc tests_named {pat} {
    lsort [glob -nocomplain -tails -directory $::top/tests $pat]
}
proc wanted {t} { expr {$::only eq {} || [lindex [split $t _] 0] in $::only} }

# No kit: the suite stops here and counts it as a failure, never as a pass or skip.
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2/libs.tech]} {
    set r [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "(unset)"}]
    puts "nokit: no ihp-sg13g2 kit under PDK_ROOT=$r; no test can run"
    puts "0 passed, 1 failed"
    exit 1
}

# the core cap (env MC_JOBS, default the machine's cores): at most this many tests at once;
# the tests and the stages they run read the same MC_JOBS
set jobs [mc_jobs]
set env(MC_JOBS) $jobs

# run a set of tests side by side, at most $jobs at once; wait for all; print one verdict
# line each.  A line as each test starts and ends, with the seconds since the suite started.
proc run_batch {names} {
    set ::running 0
    set order {}
    foreach t $names {
        if {![wanted $t]} continue
        while {$::running >= $::jobs} { vwait ::running }
        set name [file rootname $t]
        set ::start($name) [clock seconds]
        set ::log($name) [open [file join $::logdir $name.log] w]
        set ch [open "|tclsh [file join $::top tests $t] 2>@1" r]
        fconfigure $ch -blocking 0 -buffering line
        fileevent $ch readable [list collect $name $ch]
        incr ::running
        lappend order $name
        puts "tests: $name started at [expr {[clock seconds] - $::t0}] s"
        flush stdout
    }
    while {$::running > 0} { vwait ::running }
    foreach name $order { verdict $name }
}
proc collect {name ch} {
    puts -nonewline $::log($name) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set ::ok($name) [expr {![catch {close $ch}]}]
        set ::took($name) [expr {[clock seconds] - $::start($name)}]
        close $::log($name)
        puts "tests: $name ended at [expr {[clock seconds] - $::t0}] s ([expr {$::ok($name) ? "passed" : "failed"}], $::took($name) s)"
        flush stdout
        incr ::running -1
    }
}
proc verdict {name} {
    set log [read_file [file join $::logdir $name.log]]
    set lines [lsearch -all -inline -regexp [split $log \n] {^(PASS|FAIL|nokit)}]
    set dt $::took($name)
    if {$::ok($name)} {
        incr ::passed
        puts [format "PASS %-14s %4ds  %s" $name $dt [lindex $lines end]]
    } else {
        incr ::failed
        puts [format "FAIL %-14s %4ds  (log run/tests/%s.log)" $name $dt $name]
        # the reason: the test's FAIL, nokit and error lines and the verdicts it quotes
        # (DRC FAIL, LIBCMP FAIL, ...); when it has none (it crashed): Tcl's error message,
        # the line before "while executing", else its last line
        set ls [split [string trim $log] \n]
        set why [lsearch -all -inline -regexp $ls {^\s*((FAIL|nokit|error)\y|[A-Z]+ FAIL\y)}]
        if {$why eq ""} {
            set i [lsearch -exact $ls "    while executing"]
            set why [list [lindex $ls [expr {$i >= 1 ? $i - 1 : "end"}]]]
        }
        foreach l $why { puts "       [string trim $l]" }
    }
}

puts "merit-carry tests on [exec nproc] cores, at most $jobs at once (MC_JOBS), PDK_ROOT=$env(PDK_ROOT)"
run_batch [tests_named t1_*.tcl]
# the longest first (t2, whose output t3 waits for, then t10), so that the short ones fill
# the cores beside them rather than delay the start of t3
set mid [lsearch -all -inline -not -regexp [tests_named t*_*.tcl] {^t(1|3)_}]
set first [concat [lsearch -all -inline -regexp $mid {^t2_}] [lsearch -all -inline -regexp $mid {^t10_}]]
run_batch [concat $first [lmap t $mid { if {$t in $first} continue; set t }]]
run_batch [tests_named t3_*.tcl]
puts "tests took [expr {[clock seconds] - $t0}] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
