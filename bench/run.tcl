#!/usr/bin/env tclsh
# The independent Liberty bench (bench/README.md): re-simulates every entry kind of a cell's
# Liberty, per corner, with its own decks and measurements (bench/sim.tcl), and checks the
# Liberty against them (bench/check.tcl).
#   tclsh bench/run.tcl CELL ?-corners tt,ss? ?-lib FILE_OR_DIR? ?-netlist FILE? ?-out DIR?
#                            ?-step F? ?-points spec|all?
# -points all (default): the tables at their corners, middle and spec point; spec: at the
# spec point only (MC(spec_point), MC(spec_cons_point)); pin capacitance, leakage,
# max_capacitance and the structure are checked in full either way.
# One line a comparison; the last line of a corner is
#   BENCH PASS CELL corner (N entries)   or   BENCH FAIL CELL corner: <first> (K of N off)
# Exit 1 on any FAIL.  The measurements of a corner are kept in OUT/<corner>/ (OUT
# defaults to run/CELL/bench): each part's (part_*.tcl, maxcap_*.tcl), merged in meas.tcl;
# they are used again while what was simulated is unchanged.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/bench/sim.tcl
source $top/bench/check.tcl
source $top/scripts/liberty.tcl

set usage "usage: tclsh bench/run.tcl CELL ?-corners tt,ss? ?-lib FILE_OR_DIR? ?-netlist FILE? ?-out DIR? ?-step F? ?-points spec|all?"
set cell [lindex $argv 0]
if {$cell eq "" || [string match -* $cell]} { fail $usage }
set opt [dict create -corners [join $MC(corners) ,] -lib $top/lib -netlist "" -out "" -step 1 -points all]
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
set mode [dict get $opt -points]
if {$mode ni {spec all}} { fail "-points wants spec or all, not '$mode'" }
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

# Simulate what the cache does not hold.  Each corner's simulation is split into parts
# (bn::parts: a timing point, a pin's capacitance, leakage, setup/hold at a constraint
# point, a max_capacitance load), each a child process with one ngspice session at a
# time (one thread); at most MC_JOBS (scripts/common.tcl: mc_jobs) run at a time over
# all corners.  A setup/hold part waits for its corner's spec-point timing part.  The
# parts of a corner are then merged into its meas.tcl, the same dict one process made.
set jobs {}
foreach c $corners {
    if {[catch {bn::setup $cell $c $netlist} e]} { fail [regsub {^error: } $e {}] }
    set bn::S(step) $step
    set key($c) [bn::cache_key]
    set mkey($c) [bn::meas_key $key($c) $mode]
    set parts($c) [bn::parts $mode]
    set have($c) [expr {[bn::cache_read $out/$c meas $mkey($c)] ne ""}]
    set want [expr {$have($c) ? {} : $parts($c)}]
    foreach l $loads($c) { lappend want [list maxcap $l] }
    foreach part $want {
        if {[bn::part_read $out/$c $part $key($c)] ne ""} continue
        # the order parts start in: the spec-point timing (setup/hold waits for it), then
        # setup/hold, max_capacitance, the other timing points, capacitance, leakage
        set rank [dict get {cons 1 maxcap 2 tim 3 cap 4 leak 5} [lindex $part 0]]
        if {$part in [concat {*}[lmap q $parts($c) {bn::part_needs $q}]]} { set rank 0 }
        lappend jobs [list $rank $c $part]
    }
}
set jobs [lsort -integer -index 0 $jobs]
set timer [expr {[file executable /usr/bin/time] ? [list /usr/bin/time -f "%U %S" -o] : ""}]
set running {}; set failed ""; set wake 0
array set cpu {}; array set nsim {}
proc part_done {ch} {
    global running failed out cell wake cpu nsim
    append ::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set ok [expr {![catch {close $ch}]}]
    lassign [dict get $running $ch] c part t0
    dict unset running $ch
    set pd [bn::part_dir $out/$c $part]
    write_file $pd/sim.log $::buf($ch)
    if {!$ok} {
        set e [lsearch -inline -regexp [split $::buf($ch) \n] {^(error|nokit)}]
        if {$e eq ""} { set e "error: bench simulation of $c [bn::part_name $part] failed (log $pd/sim.log)" }
        if {$failed eq ""} { set failed $e }
    } else {
        set s ""
        if {[file exists $pd/cpu.txt]} {
            lassign [lindex [split [string trim [read_file $pd/cpu.txt]] \n] end] u sy
            if {[string is double -strict $u] && [string is double -strict $sy]} {
                set x [expr {$u + $sy}]
                set s ", [format %.1f $x] CPU-s"
                set cpu($c) [expr {[info exists cpu($c)] ? $cpu($c) + $x : $x}]
            }
        }
        incr nsim($c)
        puts "bench: $cell $c [bn::part_name $part] simulated in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s$s"
        flush stdout
    }
    unset ::buf($ch)
    set wake 1
}
set tstart [clock milliseconds]
while {1} {
    # start the first ready parts (a part is ready when the part it needs is neither
    # waiting nor running)
    while {$failed eq "" && [dict size $running] < [mc_jobs]} {
        set busy [concat [lmap j $jobs {lrange $j 1 2}] [lmap r [dict values $running] {lrange $r 0 1}]]
        set k 0; set pick -1
        foreach j $jobs {
            lassign $j - c part
            set ready 1
            foreach n [bn::part_needs $part] { if {[list $c $n] in $busy} { set ready 0 } }
            if {$ready} { set pick $k; break }
            incr k
        }
        if {$pick < 0} break
        lassign [lindex $jobs $pick] - c part
        set jobs [lreplace $jobs $pick $pick]
        set pd [bn::part_dir $out/$c $part]
        file delete -force $pd
        file mkdir $pd
        set cmd [list tclsh $top/bench/sim.tcl $cell $c $netlist $out/$c $step {*}$part]
        if {$timer ne ""} { set cmd [concat $timer [list $pd/cpu.txt] $cmd] }
        set ch [open |[concat $cmd [list 2>@1]] r]
        fconfigure $ch -blocking 0
        set ::buf($ch) ""
        dict set running $ch [list $c $part [clock milliseconds]]
        fileevent $ch readable [list part_done $ch]
    }
    if {![dict size $running]} break
    vwait wake
}
if {$failed ne ""} { puts $failed; exit 1 }
if {[llength $jobs]} { puts "error: bench: parts never ready: [lmap j $jobs {lrange $j 1 2}]"; exit 1 }
set tall 0.0
foreach c $corners {
    if {![info exists nsim($c)]} continue
    set x [expr {[info exists cpu($c)] ? ", [format %.1f $cpu($c)] CPU-s" : ""}]
    if {[info exists cpu($c)]} { set tall [expr {$tall + $cpu($c)}] }
    puts "bench: $cell $c simulated: $nsim($c) parts$x"
}
if {[array size nsim]} { puts "bench: $cell simulated in [format %.1f [expr {([clock milliseconds] - $tstart) / 1000.0}]] s wall, [format %.1f $tall] CPU-s, MC_JOBS [mc_jobs]" }
# merge each corner's parts into its measurements (meas.tcl), in the order of bn::parts
foreach c $corners {
    if {$have($c)} continue
    bn::setup $cell $c $netlist
    set bn::S(step) $step
    set meas [dict create]
    foreach part $parts($c) {
        set d [bn::part_read $out/$c $part $key($c)]
        if {$d eq ""} { fail "bench: no result of part [bn::part_name $part] of $c in $out/$c" }
        dict for {k v} $d {
            if {[dict exists $meas $k]} { fail "bench: part [bn::part_name $part] of $c measures $k again" }
            dict set meas $k $v
        }
    }
    bn::cache_write $out/$c meas $mkey($c) $meas
}

# check each corner's Liberty against its measurements
set anyfail 0
set summary {}
proc ptxt {pts} { join [lmap p $pts {string cat ( [join $p ,] )}] " " }
foreach c $corners {
    bn::setup $cell $c $netlist
    set bn::S(step) $step
    set meas [bn::cache_read $out/$c meas $mkey($c)]
    set maxcap {}
    foreach l $loads($c) { dict set maxcap $l [bn::cache_read $out/$c maxcap_$l $key($c)] }
    if {[catch {bc::check $cell $c $libfile($c) $meas $maxcap $mode} r]} { fail "checking $libfile($c): $r" }
    lassign $r n nfail first
    puts "bench: $cell $c points $mode: tables at [ptxt [bn::points [llength $bn::S(idx1)] 1 $mode]]; setup/hold at [ptxt [bn::points [llength $bn::S(cidx1)] 0 $mode]]"
    set at [expr {$mode eq "all" ? "" : " at points $mode"}]
    if {$nfail} {
        set anyfail 1
        lappend summary "BENCH FAIL $cell $c: $first ($nfail of $n off$at)"
    } else { lappend summary "BENCH PASS $cell $c ($n entries$at)" }
    puts [lindex $summary end]
}
exit $anyfail
