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
# The cell's interface: its ports in the one canonical order, from the registry: the data
# inputs in registry order, the clock, the outputs in registry order, power, ground.  The
# .subckt line of the schematic netlist (xschem writes the pins in the order of the symbol,
# schematics/CELL.sym) and of the layout netlist (Magic: the port indices of cells/CELL.mag)
# list them in this order, as do the LEF's PINs and the Verilog module (cells/CELL.v, without
# power and ground); a netlist that instantiates the cell by position relies on it.  Both LVS
# scripts check it (port_order_problem).
proc cell_ports {cell} {
    set i [cell_info $cell]
    set pins {}
    foreach k {inputs clock output power ground} {
        if {[dict exists $i $k]} { lappend pins {*}[dict get $i $k] }
    }
    return $pins
}
# The one reader of a cell's ".subckt CELL port ... " line in a SPICE netlist: its ports in
# order, as written.  "+" continuation lines are joined first; parameters (NAME=VALUE, and
# the PARAMS: keyword) are not ports; the keyword and the cell name are matched without
# case, as netgen and KLayout read SPICE.  A Tcl error (no exit) naming the file when it
# cannot be read or holds no such line.
proc subckt_ports {file cell} {
    if {[catch {read_file $file} txt]} { error "cannot read $file" }
    regsub -all {\r} $txt {} txt
    regsub -all {\n\+} $txt { } txt
    foreach l [split $txt \n] {
        set t [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $t 0] .subckt] && [string equal -nocase [lindex $t 1] $cell]} {
            return [lsearch -all -inline -not -regexp [lrange $t 2 end] {(?i)=|^params:$}]
        }
    }
    error "no .subckt $cell in $file"
}
# the same for the scripts that stop on it (make cell, the report): one error line and exit
proc subckt_pins {file cell} {
    if {[catch {subckt_ports $file $cell} r]} { fail $r }
    return $r
}
# The port-order check of LVS (scripts/lvs.tcl on both netlists, scripts/lvs_kit.tcl on the
# CDL): "" when the .subckt CELL line of FILE lists exactly the ports of cell_ports, in that
# order (names compared without case, as the tools see them); else one phrase naming the
# cell, the file and the ports out of place, e.g. "port order of .subckt me_g1new_x1 in
# F: A1 and A0 exchanged (A1 A0 ... against the registry's A0 A1 ...)".
proc port_order_problem {file cell} {
    if {![dict exists [lib_registry] $cell]} {
        return "$cell is not in cells/LIST: no interface to check the port order of .subckt $cell in $file against"
    }
    if {[catch {subckt_ports $file $cell} got]} { return $got }
    set want [cell_ports $cell]
    set G [string toupper $got]
    set W [string toupper $want]
    if {$G eq $W} { return "" }
    set what {}
    foreach p $want { if {[string toupper $p] ni $G} { lappend what "$p missing" } }
    foreach p $got {
        set n [llength [lsearch -all -exact $G [string toupper $p]]]
        if {[string toupper $p] ni $W} {
            lappend what "$p not in the registry"
        } elseif {$n > 1 && "$p listed $n times" ni $what} {
            lappend what "$p listed $n times"
        }
    }
    if {![llength $what]} {
        # the same ports in another order: the ones out of place, as written
        set off {}
        foreach g $got w $want { if {[string toupper $g] ne [string toupper $w]} { lappend off $g } }
        set what [list [expr {[llength $off] == 2 ? "[lindex $off 0] and [lindex $off 1] exchanged" : "[join $off {, }] out of place"}]]
    }
    return "port order of .subckt $cell in $file: [join $what {, }] ($got against the registry's $want)"
}
# The pins a cell's layout must carry as ports: the registry's (cell_ports), then any other
# pin of the .subckt CELL line of a netlist (e.g. the CDL).
proc cell_pins {cell {netlist ""}} {
    set pins [cell_ports $cell]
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
