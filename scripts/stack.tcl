#!/usr/bin/env tclsh
# Longest series stack of one device type in an extracted (or any SPICE) netlist.
#   tclsh scripts/stack.tcl NETLIST ?nmos|pmos?        prints "STACK <type> <n> (<devices>)"
# A stack is a chain of devices joined by internal nodes that touch exactly two channel
# terminals and nothing else (no gate, no port, no other device type).
lassign $argv file type
if {$type eq ""} { set type nmos }
if {![file readable $file]} { puts "error: cannot read $file"; exit 1 }
set f [open $file]; set txt [read $f]; close $f
regsub -all {\n\+} $txt { } txt
set ports {}
set devs {}
foreach line [split $txt \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] == 0} continue
    set k [string tolower [lindex $w 0]]
    if {$k eq ".subckt"} { set ports [lrange $w 2 end]; continue }
    if {[string index $k 0] ni {x m}} continue
    # name d g s b model params...
    set model [lindex $w 5]
    if {![regexp {_(n|p)mos} $model - np]} continue
    # extresist splits a net into NET.t0, NET.n1 ... joined by resistors: one net again
    set nets {}
    foreach n [lrange $w 1 4] { lappend nets [regsub {\.[tn]\d+$} $n {}] }
    lappend devs [list [lindex $w 0] ${np}mos {*}$nets]
}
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
