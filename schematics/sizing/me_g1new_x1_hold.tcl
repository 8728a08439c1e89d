#!/usr/bin/env tclsh
# Hold bench of me_g1new_x1's keeperless dynamic nodes (schematics/me_g1new_x1.md, "Keepers").
#   tclsh schematics/sizing/me_g1new_x1_hold.tcl ?-netlist FILE?
# Default netlist: the schematic (xschem, simulation form); -netlist takes another one with
# .subckt me_g1new_x1 (e.g. the C-only extraction run/me_g1new_x1/me_g1new_x1.cap.spice).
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
set ports [subckt_pins $net $cell]
# the dynamic nodes and which of the paper's signals each one is the complement of
set dyn {np32 P32 ng32 G32 np10 P10 ng10 G10}
set ins {A0 A1 A2 A3 B0 B1 B2 B3}

# equations (1)-(2) of the paper, per vector (bit i of v: A_i for i<4, B_{i-4} otherwise)
proc sig {v} {
    for {set i 0} {$i < 4} {incr i} {
        set a [expr {($v >> $i) & 1}]; set b [expr {($v >> ($i + 4)) & 1}]
        set p($i) [expr {$a | $b}]; set g($i) [expr {$a & $b}]
    }
    dict set s P32 [expr {$p(3) & $p(2)}]
    dict set s G32 [expr {$g(3) | ($p(3) & $g(2))}]
    dict set s P10 [expr {$p(1) & $p(0)}]
    dict set s G10 [expr {$g(1) | ($p(1) & $g(0))}]
    dict set s GP  [expr {$p(3) & $p(2) & $p(1) & $p(0)}]
    dict set s GG  [expr {$g(3) | ($p(3) & $g(2)) | ($p(3) & $p(2) & $g(1)) | ($p(3) & $p(2) & $p(1) & $g(0))}]
    return $s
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
    for {set v 0} {$v < 256} {incr v} {
        set i 0
        foreach p $ins { append t "alter v[string tolower $p] dc = [expr {(($v >> $i) & 1) * $vdd}]\n"; incr i }
        append t "tran 0.1n [expr {$tev + 1.1}]n 0 5n\n"
        foreach {n -} $dyn { append t "meas tran m_$n MIN v(x1.$n) FROM=2n TO=[expr {$tev + 1.1}]n\n" }
        foreach o {gg gp} { append t "meas tran m_$o MAX v($o) FROM=2n TO=[expr {$tev + 1.1}]n\n" }
        append t "echo \"RES $v \$&m_np32 \$&m_ng32 \$&m_np10 \$&m_ng10 \$&m_gg \$&m_gp\"\ndestroy all\n"
    }
    append t "quit\n.endc\n.end\n"
    write_file $d/hold.cir $t
    set t0 [clock milliseconds]
    catch {exec sh -c "cd '$d' && ngspice -b hold.cir > ngspice.log 2>&1"}
    set n 0; set worstn 1e9; set worsto -1e9; set wn ""; set wo ""; set bad {}
    foreach l [split [read_file $d/ngspice.log] \n] {
        if {![regexp {^RES (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l - v a b c e gg gp]} continue
        incr n
        set s [sig $v]
        foreach {node key} $dyn val [list $a $b $c $e] {
            if {[dict get $s $key]} continue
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
