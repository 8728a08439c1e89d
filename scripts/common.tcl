# Small helpers shared by the tclsh scripts.
proc fail {msg} { puts "error: $msg"; exit 1 }
# PDK_ROOT unset or empty means the kit's usual place, at every entry point (as the
# Makefile and char/ do); PDK is always ihp-sg13g2 for what we start
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
proc kit_or_die {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2/libs.tech]} {
        set r [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(unset)"}]
        puts "nokit: no ihp-sg13g2 kit under PDK_ROOT=$r"
        exit 1
    }
    set ::env(PDK) ihp-sg13g2
}
proc python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    return python3
}
proc read_file {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc write_file {p s} { set f [open $p w]; puts -nonewline $f $s; close $f }
# The library's cells: cells/LIST, the one registry (first word the cell, then a dict).
set ::mc_registry [file join [file dirname [file dirname [file normalize [info script]]]] cells LIST]
proc lib_registry {} {
    set out {}
    foreach l [split [read_file $::mc_registry] \n] {
        set l [string trim $l]
        if {$l ne "" && ![string match #* $l]} { dict set out [lindex $l 0] [lrange $l 1 end] }
    }
    return $out
}
proc lib_cells {} { dict keys [lib_registry] }
# the registry entry of one cell: dict clock output (a list of pins) power ground inputs
# function (a dict: output pin -> its evaluate function of the inputs)
proc cell_info {cell} {
    set r [lib_registry]
    if {![dict exists $r $cell]} { fail "unknown cell '$cell' (not in cells/LIST: [dict keys $r])" }
    return [dict get $r $cell]
}
# A cell whose Liberty is released (no `liberty {unmet N}` in its registry entry); a pending
# one names the UNMET.md row that says why, and that row must exist and name the cell.
proc lib_released {cell} { expr {![dict exists [cell_info $cell] liberty]} }
proc released_cells {} { lmap c [lib_cells] { if {[lib_released $c]} { set c } else continue } }
proc pending_row {cell} {
    set l [dict get [cell_info $cell] liberty]
    if {[lindex $l 0] ne "unmet" || ![string is integer -strict [lindex $l 1]]} {
        fail "cells/LIST: $cell has liberty {$l}, not {unmet N}"
    }
    set n [lindex $l 1]
    set f [file join [file dirname $::mc_registry] .. UNMET.md]
    foreach r [split [read_file $f] \n] {
        if {[regexp {^\|\s*(\d+)\s*\|} $r - k] && $k == $n} {
            if {[string first $cell $r] < 0} { fail "UNMET.md row $n does not name $cell (cells/LIST says its Liberty waits for it)" }
            return $n
        }
    }
    fail "UNMET.md has no row $n (cells/LIST says the Liberty of $cell waits for it)"
}
proc check_cell_name {cell} {
    if {$cell eq ""} { fail "no cell given (C=<cell>); the cells are: [lib_cells]" }
    if {$cell ni [lib_cells]} { fail "unknown cell '$cell' (not in cells/LIST: [lib_cells])" }
}
# run a command, its output into log; on failure print its last error line and exit
proc run_or_die {cmd log what} {
    if {[catch {exec {*}$cmd > $log 2>@1}]} {
        set lines [split [string trim [read_file $log]] \n]
        set e [lsearch -inline -regexp $lines {^(error|nokit)}]
        if {$e eq ""} { set e [lindex $lines end] }
        if {[string match nokit* $e]} { puts $e; exit 1 }
        fail "$what failed: [regsub {^error: } $e {}] (log: [file tail $log])"
    }
}
# The pins a cell's layout must carry as ports: the registry's (inputs, clock, output,
# power, ground), then any other pin of the .subckt CELL line of a netlist (e.g. the CDL).
proc subckt_pins {file cell} {
    # join SPICE continuation lines, then find ".subckt CELL pin ..."
    regsub -all {\n\+} [read_file $file] { } txt
    foreach l [split $txt \n] {
        if {[string equal -nocase [lindex $l 0] .subckt] && [lindex $l 1] eq $cell} {
            return [lsearch -all -inline -not -glob [lrange $l 2 end] *=*]
        }
    }
    fail "no .subckt $cell in $file"
}
proc cell_pins {cell {netlist ""}} {
    set i [cell_info $cell]
    set pins {}
    foreach k {inputs clock output power ground} {
        if {[dict exists $i $k]} { lappend pins {*}[dict get $i $k] }
    }
    if {$netlist ne ""} {
        foreach p [subckt_pins $netlist $cell] { if {$p ni $pins} { lappend pins $p } }
    }
    return $pins
}
# The core cap, one knob for every stage: env MC_JOBS, the most processes (ngspice runs,
# DRC threads, tests, ORFS cores) a stage runs at once; default: the machine's cores.
proc mc_jobs {} {
    if {![info exists ::env(MC_JOBS)] || $::env(MC_JOBS) eq ""} { return [exec nproc] }
    set j [string trim $::env(MC_JOBS)]
    if {![string is digit -strict $j] || [scan $j %d] < 1} {
        fail "MC_JOBS='$::env(MC_JOBS)' is not a positive integer (the most cores to use)"
    }
    return [scan $j %d]
}
# Progress: one line "WHAT done in N s" (N: whole seconds since t0, a [clock milliseconds]),
# flushed at once so that a pipe or log shows it while the work goes on.
proc secs_since {t0} { expr {round(([clock milliseconds] - $t0) / 1000.0)} }
proc progress {what t0} { puts "$what done in [secs_since $t0] s"; flush stdout }
