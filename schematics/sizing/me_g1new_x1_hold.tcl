#!/usr/bin/env tclsh
# Hold bench of me_g1new_x1's keeperless dynamic nodes (schematics/me_g1new_x1.md, "Keepers").
#   tclsh schematics/sizing/me_g1new_x1_hold.tcl ?-netlist FILE? ?-out DIR? ?-judge DIR?
# Default netlist: the schematic (xschem, simulation form); -netlist takes another one with
# .subckt me_g1new_x1 (e.g. the C-only extraction run/me_g1new_x1/me_g1new_x1.cap.spice).
# -out: the run folder (default run/sizing/me_g1new_x1_hold).  -judge DIR: no simulation;
# the verdict (hold_judge, the same proc as a simulating run's) on the levels measured in
# DIR/<condition>/ngspice.log, e.g. a copy of an earlier run's with a level changed.
# The dynamic nodes are scripts/stack.tcl's, the expected outputs func/equations.tcl's.
# For every one of the 256 input vectors, at each condition of MC(hold_conditions): the cell
# precharges, CLK rises and the inputs stay put for MC(hold_eval_ns) of evaluate (the longest
# evaluate phase the library allows).  Every dynamic node that the vector does not
# discharge must stay at or above MC(hold_node_min) x VDD, and every output whose equation
# is 0 must stay at or below MC(hold_out_max) x VDD, through the whole phase.  One ngspice
# session per condition: one circuit, a .control loop that alters the eight input sources.
# Writes run/sizing/me_g1new_x1_hold/<condition>/ and prints one line per condition and a
# verdict: HOLD PASS|FAIL.  A condition whose log does not hold exactly the 256 vectors,
# each once, with a number for every node and output (the header RESCOLS names them), fails.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tech params.tcl]
source [file join $root scripts common.tcl]
source [file join $root func equations.tcl]
source [file join $root char lib.tcl]
set cell me_g1new_x1
set net ""
set out [file join $root run sizing ${cell}_hold]
set judge ""
set usage "usage: tclsh schematics/sizing/me_g1new_x1_hold.tcl ?-netlist FILE? ?-out DIR? ?-judge DIR?"
if {[llength $argv] % 2} { fail $usage }
foreach {k v} $argv {
    switch -- $k {
        -netlist { set net [file normalize $v] }
        -out     { set out [file normalize $v] }
        -judge   { set judge [file normalize $v] }
        default  { fail $usage }
    }
}
kit_or_die
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech
file mkdir $out
if {$net eq ""} {
    set net [file join $out $cell.spice]
    if {[catch {exec sh -c "cd '$root' && xschem -n -s -q -x --rcfile '$kit/xschem/xschemrc' \
            --tcl 'set lvs_netlist 0; set top_is_subckt 1; set undo_type memory' -o '$out' -N $cell.spice \
            schematics/$cell.sch" 2>@1} msg] || ![file exists $net]} {
        fail "xschem netlisting of schematics/$cell.sch failed: $msg"
    }
} elseif {![file readable $net]} { fail "cannot read netlist $net" }
# the netlist as char/ reads it (M-lines as X-calls), and its devices
set ports [ch::prep_netlist $net [file join $out cell.spice] $cell]
set devs [ch::devices [file join $out cell.spice] $cell]
set ins [dict get [cell_info $cell] inputs]

# The dynamic nodes: scripts/stack.tcl's (its DYN lines).  In evaluate a node is
# discharged when an NMOS path whose gates are all high inputs or CLK joins it to VSS
# (switch level, char/lib.tcl ch::pulls_down); otherwise it must hold.
set dyn [lmap l [split [exec tclsh [file join $root scripts stack.tcl] $net] \n] {
    if {[lindex $l 0] eq "DYN"} { lindex $l 1 } else continue
}]
if {[llength $dyn] == 0} { fail "scripts/stack.tcl finds no dynamic node in $net" }
# vector v as input levels (bit i: input i of the registry's order, A0..A3 B0..B3); its
# outputs by the paper's equations (1)-(2) (func/equations.tcl)
proc vals {v} {
    global ins
    set d {}; set i 0
    foreach p $ins { dict set d $p [expr {($v >> $i) & 1}]; incr i }
    return $d
}
proc sig {v} { [dict get $::eq::CELLS $::cell] [vals $v] }

# The verdict on one condition's measured levels: the RES lines of its ngspice log (vector,
# the lowest level of each dynamic node of $dyn, the highest of GG and GP over the evaluate
# phase) at supply vdd.  Returns a dict: n (vectors read), worstn/wn (the lowest held node,
# V, and which), worsto/wo (the highest output that must be 0), bad (every failure: a held
# node under MC(hold_node_min) x vdd, a low output over MC(hold_out_max) x vdd, and any
# line, vector or header that cannot be read as the bench wrote it).
proc hold_judge {log vdd} {
    global dyn MC devs
    set r [dict create n 0 worstn 1e9 wn "" worsto -1e9 wo "" bad {}]
    set bad {}
    if {![file readable $log]} { dict set r bad [list "no log $log"]; return $r }
    set cols "RESCOLS v [join [lmap n $dyn {string tolower $n}]] gg gp"
    set hdr 0; set seen {}
    foreach l [split [read_file $log] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] eq "RESCOLS"} {
            if {[join $w] ne $cols} { lappend bad "columns {[join $w]}, not {$cols}" }
            incr hdr; continue
        }
        if {[lindex $w 0] ne "RES"} continue
        set v [lindex $w 1]
        set nums [lrange $w 2 end]   ;# finite numbers only (Tcl reads nan and inf as doubles)
        if {[llength $w] != [llength $dyn] + 4 || ![string is integer -strict $v] || $v < 0 || $v > 255
            || [llength [lmap x $nums { if {[regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $x]} continue; set x }]]} {
            lappend bad "unreadable line: $l"; continue
        }
        if {[dict exists $seen $v]} { lappend bad "vector $v twice"; continue }
        dict set seen $v 1
        lassign [lrange $w end-1 end] gg gp
        dict incr r n
        set s [sig $v]
        foreach node $dyn val [lrange $w 2 end-2] {
            if {[ch::pulls_down $devs $node [dict merge [vals $v] {CLK 1}] VSS]} continue
            if {$val < [dict get $r worstn]} { dict set r worstn $val; dict set r wn "$node v=$v" }
            if {$val < $MC(hold_node_min) * $vdd} { lappend bad "v=$v $node [format %.4f [expr {$val / $vdd}]] VDD" }
        }
        foreach o {GG GP} val [list $gg $gp] {
            if {[dict get $s $o]} continue
            if {$val > [dict get $r worsto]} { dict set r worsto $val; dict set r wo "$o v=$v" }
            if {$val > $MC(hold_out_max) * $vdd} { lappend bad "v=$v $o [format %.4f [expr {$val / $vdd}]] VDD" }
        }
    }
    if {$hdr != 1} { lappend bad "$hdr RESCOLS header lines in $log" }
    if {[dict get $r n] != 256} { lappend bad "[dict get $r n] of 256 vectors read (see $log)" }
    dict set r bad $bad
    return $r
}

set fail 0
foreach cond $MC(hold_conditions) {
    lassign $cond name model vdd temp
    set d [file join $out $name]
    file mkdir $d
    file copy -force $kit/ngspice/.spiceinit $d/.spiceinit
    set tev $MC(hold_eval_ns)
    set t "* $cell hold, $name ($model $vdd V $temp C), evaluate $tev ns\n"
    append t ".lib cornerMOSlv.lib $model\n.include $net\n.temp $temp\n.option nomod\n"
    append t "Vdd vdd 0 $vdd\nVclk clk 0 PWL(0 0 1n 0 1.1n $vdd)\n"
    set map [dict create VDD vdd VSS 0 CLK clk GG gg GP gp]
    foreach p $ins { append t "V[string tolower $p] [string tolower $p] 0 0\n"; dict set map $p [string tolower $p] }
    append t "X1 [lmap p $ports {dict get $map $p}] $cell\nCgg gg 0 5f\nCgp gp 0 5f\n"
    append t ".control\nset num_threads=1\n"
    append t "echo \"RESCOLS v [join [lmap n $dyn {string tolower $n}]] gg gp\"\n"
    for {set v 0} {$v < 256} {incr v} {
        set i 0
        foreach p $ins { append t "alter v[string tolower $p] dc = [expr {(($v >> $i) & 1) * $vdd}]\n"; incr i }
        append t "tran 0.1n [expr {$tev + 1.1}]n 0 5n\n"
        set ech "echo \"RES $v"
        set k 0
        foreach n $dyn { append t "meas tran m_$k MIN v(x1.[string tolower $n]) FROM=2n TO=[expr {$tev + 1.1}]n\n"; append ech " \$&m_$k"; incr k }
        foreach o {gg gp} { append t "meas tran m_$o MAX v($o) FROM=2n TO=[expr {$tev + 1.1}]n\n"; append ech " \$&m_$o" }
        append t "$ech\"\ndestroy all\n"
    }
    append t "quit\n.endc\n.end\n"
    set t0 [clock milliseconds]
    if {$judge eq ""} {
        write_file $d/hold.cir $t
        catch {exec sh -c "cd '$d' && ngspice -b hold.cir > ngspice.log 2>&1"}
        set log $d/ngspice.log
    } else {
        set log [file join $judge $name ngspice.log]
    }
    set r [hold_judge $log $vdd]
    set bad [dict get $r bad]
    set ln [expr {[dict get $r wn] eq "" ? "none" : [format "%.4f VDD (%s)" [expr {[dict get $r worstn] / $vdd}] [dict get $r wn]]}]
    set lo [expr {[dict get $r wo] eq "" ? "none" : [format "%.4f VDD (%s)" [expr {[dict get $r worsto] / $vdd}] [dict get $r wo]]}]
    set line [format "%s (%s %s V %s C, %s ns): lowest held node %s, highest low output %s, %.1f s%s" \
        $name $model $vdd $temp $tev $ln $lo \
        [expr {([clock milliseconds] - $t0) / 1000.0}] [expr {$judge eq "" ? "" : ", judged from $log"}]]
    if {[llength $bad]} { set fail 1; puts "FAIL $line: [lindex $bad 0] ([llength $bad] failures)" } else { puts "ok   $line" }
}
puts [expr {$fail ? "HOLD FAIL $cell" : "HOLD PASS $cell (every held node >= $MC(hold_node_min) VDD, every low output <= $MC(hold_out_max) VDD for $MC(hold_eval_ns) ns)"}]
exit $fail
