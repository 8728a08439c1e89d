#!/usr/bin/env tclsh
# Series stacks and dynamic nodes of an extracted (or any SPICE) netlist.
#   tclsh scripts/stack.tcl NETLIST ?nmos|pmos? ?-clock PIN? ?-power PIN? ?-ground PIN?
# prints
#   STACK <type> <n> (<devices>)        the longest series stack of one device type: a
#       chain of devices joined by internal nodes that touch exactly two channel terminals
#       and nothing else (no gate, no port, no other device type)
#   DYN <node> stack <n> footed|unfooted (<devices>)   for each dynamic node
#   DYNAMIC <count>
# A dynamic node is the drain of a PMOS whose gate is the clock pin and whose source is the
# power pin, with an NMOS pull-down network (at least one NMOS channel on it).  Its stack
# is the longest series NMOS path from the node to the ground pin through channel-connected
# devices: nets joined by NMOS channels, devices in parallel between the same two nets one
# level, the path simple and never through a port or another dynamic node; the foot
# counts.  It is footed when every path to ground passes an NMOS gated by the clock (with
# those devices taken out, ground cannot be reached).  The devices listed are one per level
# of the longest path, top first.  Clock, power and ground pins default to the registry's
# (cells/LIST) when the .subckt is a cell of it, else CLK, VDD and VSS.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/scripts/common.tcl
set file [lindex $argv 0]
set type nmos
set args [lrange $argv 1 end]
if {[lindex $args 0] in {nmos pmos}} { set type [lindex $args 0]; set args [lrange $args 1 end] }
array set pin {clock "" power "" ground ""}
if {[llength $args] % 2} { fail "usage: tclsh scripts/stack.tcl NETLIST ?nmos|pmos? ?-clock PIN? ?-power PIN? ?-ground PIN?" }
foreach {k v} $args {
    if {$k ni {-clock -power -ground} || $v eq ""} {
        fail "usage: tclsh scripts/stack.tcl NETLIST ?nmos|pmos? ?-clock PIN? ?-power PIN? ?-ground PIN?"
    }
    set pin([string range $k 1 end]) $v
}
if {$file eq ""} { fail "usage: tclsh scripts/stack.tcl NETLIST ?nmos|pmos? ?-clock PIN? ?-power PIN? ?-ground PIN?" }
if {![file readable $file]} { fail "cannot read $file" }
regsub -all {\n\+} [read_file $file] { } txt
set ports {}
set sub ""
set devs {}
foreach line [split $txt \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] == 0} continue
    set k [string tolower [lindex $w 0]]
    if {$k eq ".subckt"} { set sub [lindex $w 1]; set ports [lsearch -all -inline -not -glob [lrange $w 2 end] *=*]; continue }
    if {[string index $k 0] ni {x m}} continue
    # name d g s b model params...
    set model [lindex $w 5]
    if {![regexp {_(n|p)mos} $model - np]} continue
    # extresist splits a net into NET.t0, NET.n1 ... joined by resistors: one net again
    set nets {}
    foreach n [lrange $w 1 4] { lappend nets [regsub {\.[tn]\d+$} $n {}] }
    lappend devs [list [lindex $w 0] ${np}mos {*}$nets]
}
# the pins: options, else the registry's for a registered cell, else CLK VDD VSS
set reg [lib_registry]
foreach {k def} {clock CLK power VDD ground VSS} {
    if {$pin($k) ne ""} continue
    set pin($k) [expr {[dict exists $reg $sub] && [dict exists [dict get $reg $sub] $k] ? [dict get $reg $sub $k] : $def}]
}

# ---- the longest series stack of one type (STACK line)
set use {}
foreach d $devs {
    lassign $d name t dn g s b
    dict lappend use $g other
    dict lappend use $b other
    foreach n [list $dn $s] { dict lappend use $n [expr {$t eq $type ? $name : "other"}] }
}
proc internal {n} {
    global use ports
    if {$n in $ports} { return 0 }
    set u [dict get $use $n]
    return [expr {[llength $u] == 2 && "other" ni $u}]
}
# walk chains: start from each device, extend through internal nodes
set best 0; set bestchain {}
foreach d $devs {
    lassign $d name t dn g s b
    if {$t ne $type} continue
    foreach start [list $dn $s] {
        set chain [list $name]; set cur $name
        set node [expr {$start eq $dn ? $s : $dn}]
        while {[internal $node]} {
            set nxt [lsearch -inline -not [dict get $use $node] $cur]
            if {$nxt in $chain} break
            lappend chain $nxt; set cur $nxt
            foreach dd $devs { if {[lindex $dd 0] eq $nxt} { lassign $dd - - d2 - s2 - } }
            set node [expr {$d2 eq $node ? $s2 : $d2}]
        }
        if {[llength $chain] > $best} { set best [llength $chain]; set bestchain $chain }
    }
}
puts "STACK $type $best ([join $bestchain { }])"

# ---- dynamic nodes (DYN and DYNAMIC lines)
set VDD $pin(power); set VSS $pin(ground); set CK $pin(clock)
set dyn {}
foreach d $devs {
    lassign $d name t dn g s b
    if {$t ne "pmos" || $g ne $CK} continue
    foreach {x y} [list $dn $s $s $dn] {
        if {$y eq $VDD && $x ne $VDD && $x ni $dyn} { lappend dyn $x }
    }
}
# NMOS channel graph: adj(net) -> list of {other-net device clocked?}; parallel devices
# between the same two nets are one level (the first device names it)
array set adj {}
foreach d $devs {
    lassign $d name t dn g s b
    if {$t ne "nmos" || $dn eq $s} continue
    foreach {x y} [list $dn $s $s $dn] {
        if {![info exists adj($x)]} { set adj($x) {} }
        if {[lsearch -exact -index 0 $adj($x) $y] < 0} { lappend adj($x) [list $y $name] }
    }
}
# every device of a level (for the footed test: a level is clocked only if all its
# devices are gated by the clock)
proc level_clocked {x y} {
    global devs CK
    foreach d $devs {
        lassign $d name t dn g s b
        if {$t eq "nmos" && (($dn eq $x && $s eq $y) || ($dn eq $y && $s eq $x)) && $g ne $CK} { return 0 }
    }
    return 1
}
# the longest simple path from net n to VSS (number of levels, devices), through nets that
# are neither ports nor dynamic nodes
proc longest {n visited} {
    global adj VSS ports dyn
    set best -1; set bp {}
    if {![info exists adj($n)]} { return [list -1 {}] }
    foreach e $adj($n) {
        lassign $e m dev
        if {$m in $visited} continue
        if {$m eq $VSS} {
            if {1 > $best} { set best 1; set bp [list $dev] }
            continue
        }
        if {$m in $ports || $m in $dyn} continue
        lassign [longest $m [concat $visited [list $m]]] l p
        if {$l >= 0 && $l + 1 > $best} { set best [expr {$l + 1}]; set bp [concat [list $dev] $p] }
    }
    return [list $best $bp]
}
# can VSS be reached from n without an all-clocked level?
proc reaches_unclocked {n} {
    global adj VSS ports dyn
    set seen [list $n]; set todo [list $n]
    while {[llength $todo]} {
        set x [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {![info exists adj($x)]} continue
        foreach e $adj($x) {
            set y [lindex $e 0]
            if {$y in $seen || [level_clocked $x $y]} continue
            if {$y eq $VSS} { return 1 }
            if {$y in $ports || $y in $dyn} continue
            lappend seen $y; lappend todo $y
        }
    }
    return 0
}
set ndyn 0
foreach n [lsort $dyn] {
    if {![info exists adj($n)]} continue
    lassign [longest $n [list $n]] l p
    if {$l < 0} continue
    incr ndyn
    puts "DYN $n stack $l [expr {[reaches_unclocked $n] ? "unfooted" : "footed"}] ([join $p { }])"
}
puts "DYNAMIC $ndyn"
