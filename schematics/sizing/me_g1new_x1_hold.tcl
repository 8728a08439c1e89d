#!/usr/bin/env tclsh
# Hold bench of me_g1new_x1's keeperless dynamic nodes (schematics/me_g1new_x1.md, "Keepers").
#   tclsh schematics/sizing/me_g1new_x1_hold.tcl ?-netlist FILE?
# Default netlist: the schematic (xschem, simulation form); -netlist takes another one with
# .subckt me_g1new_x1 (e.g. the C-only extraction run/me_g1new_x1/me_g1new_x1.cap.spice).
# The dynamic nodes are scripts/stack.tcl's, the expected outputs func/equations.tcl's.
# For every one of the 256 input vectors, at each condition of MC(hold_conditions): the cell
# precharges, CLK rises and the inputs stay put for MC(hold_eval_ns) of evaluate (the longest
# evaluate phase the library allows).  Every dynamic node that the vector does not
# discharge must stay at or above MC(hold_node_min) x VDD, and every output whose equation
# is 0 must stay at or below MC(hold_out_max) x VDD, through the whole phase.  One ngspice
# session per condition: one circuit, a .control loop that alters the eight input sources.
# Writes run/sizing/me_g1new_x1_hold/<condition>/ and prints one line per condition and a
# verdict: HOLD PASS|FAIL.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tech params.tcl]
source [file join $root scripts common.tcl]
source [file join $root func equations.tcl]
source [file join $root char lib.tcl]
set cell me_g1new_x1
set net ""
foreach {k v} $argv {
    switch -- $k {
        -netlist { set net [file normalize $v] }
        default  { fail "usage: tclsh schematics/sizing/me_g1new_x1_hold.tcl ?-netlist FILE?" }
    }
}
kit_or_die
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech
set out [file join $root run sizing ${cell}_hold]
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
    write_file $d/hold.cir $t
    set t0 [clock milliseconds]
    catch {exec sh -c "cd '$d' && ngspice -b hold.cir > ngspice.log 2>&1"}
    set n 0; set worstn 1e9; set worsto -1e9; set wn ""; set wo ""; set bad {}
    foreach l [split [read_file $d/ngspice.log] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "RES" || [llength $w] != [llength $dyn] + 4} continue
        set v [lindex $w 1]
        lassign [lrange $w end-1 end] gg gp
        incr n
        set s [sig $v]
        foreach node $dyn val [lrange $w 2 end-2] {
            if {[ch::pulls_down $devs $node [dict merge [vals $v] {CLK 1}] VSS]} continue
            if {$val < $worstn} { set worstn $val; set wn "$node v=$v" }
            if {$val < $MC(hold_node_min) * $vdd} { lappend bad "v=$v $node [format %.3f $val] V" }
        }
        foreach o {GG GP} val [list $gg $gp] {
            if {[dict get $s $o]} continue
            if {$val > $worsto} { set worsto $val; set wo "$o v=$v" }
            if {$val > $MC(hold_out_max) * $vdd} { lappend bad "v=$v $o [format %.3f $val] V" }
        }
    }
    if {$n != 256} { lappend bad "only $n of 256 vectors simulated (see $d/ngspice.log)" }
    set line [format "%s (%s %s V %s C, %s ns): lowest held node %.3f VDD (%s), highest low output %.4f VDD (%s), %.1f s" \
        $name $model $vdd $temp $tev [expr {$worstn / $vdd}] $wn [expr {$worsto / $vdd}] $wo [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {[llength $bad]} { set fail 1; puts "FAIL $line: [lindex $bad 0] ([llength $bad] failures)" } else { puts "ok   $line" }
}
puts [expr {$fail ? "HOLD FAIL $cell" : "HOLD PASS $cell (every held node >= $MC(hold_node_min) VDD, every low output <= $MC(hold_out_max) VDD for $MC(hold_eval_ns) ns)"}]
exit $fail
