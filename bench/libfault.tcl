#!/usr/bin/env tclsh
# Plant one fault (a case of tests/cases/libfaults/) in a copy of a Liberty file.
#   tclsh bench/libfault.tcl CASE IN.lib OUT.lib ?-bench FILE? ?-meas FILE? ?-libdir DIR?
# A case is a Tcl dict: corner, edits (a list of edits), expect (the entry glob that must
# FAIL, or "pass"), and for boundary cases premise (percent|floor).  Entries are named as
# the bench prints them (X/CLK/rising_edge/cell_rise, A/rise_capacitance,
# leakage_power(A&B&CLK&X), cell_leakage_power, X/CLK/internal_power/rise_power, ...).
# Edits:
#   scale ENTRY F            every number of a table or attribute times F
#   swap ENTRY1 ENTRY2       exchange two tables' values or two attributes' values
#   set ENTRY VALUE          an attribute set to VALUE
#   transpose ENTRY          a square table transposed
#   leastleak                cell_leakage_power := the least leakage_power value
#   capmin ENTRY PIN EDGE    ENTRY := the least over the bench's conditions of PIN's
#                            EDGE (rise|fall) capacitance (-meas: the bench's cache)
#   fromcorner ENTRY CORNER  ENTRY's table values from the same place in DIR/CELL_CORNER.lib
#   delete ENTRY             an arc group removed (PIN/REL/TYPE, PIN/REL/internal_power)
#   move ENTRY PIN           an arc group moved into pin PIN (another output)
#   addleak WHEN VALUE       a leakage_power group added
#   point ENTRY POINT x F    the one number at POINT ((i,j): index_1 i, index_2 j, from 0;
#   point ENTRY POINT = V    - for an attribute) times F, or := V
#   bench ENTRY POINT x A    the value at POINT ((i,j), or - for an attribute) := the
#   bench ENTRY POINT + A    bench's value (-bench: the bench's output at the case's corner)
#                            x (1+A), or + A
# Prints what it changed; "error: ..." when an entry is not found.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/scripts/common.tcl
source $top/scripts/liberty.tcl

namespace eval lf {}
# the index path (for lindex/lset) of the first child of PATH's group passing TEST
proc lf::kid {tree path test} {
    set kids [expr {$path eq "" ? $tree : [lindex $tree {*}$path 3]}]
    set i 0
    foreach n $kids {
        if {[{*}$test $n]} { return [concat $path [expr {$path eq "" ? $i : [list 3 $i]}]] }
        incr i
    }
    return ""
}
proc lf::is_group {name args n} { expr {[lindex $n 0] eq "group" && [lindex $n 1] eq $name && ($args eq "*" || [string trim [lindex $n 2] \"] eq $args)} }
proc lf::is_attr {name n} { expr {[lindex $n 0] eq "attr" && [lindex $n 1] eq $name} }
proc lf::is_node {name n} { expr {[lindex $n 1] eq $name} }
proc lf::attrs_of {n} {
    set d {}
    foreach k [lindex $n 3] { if {[lindex $k 0] eq "attr"} { dict set d [lindex $k 1] [string trim [lindex $k 2] \"] } }
    return $d
}
proc lf::is_timing {rel type n} {
    if {![lf::is_group timing * $n]} { return 0 }
    set a [lf::attrs_of $n]
    set tt [expr {[dict exists $a timing_type] ? [dict get $a timing_type] : "combinational"}]
    expr {[dict exists $a related_pin] && [dict get $a related_pin] eq $rel && $tt eq $type}
}
proc lf::is_power {rel n} {
    if {![lf::is_group internal_power * $n]} { return 0 }
    set a [lf::attrs_of $n]
    expr {[dict exists $a related_pin] && [dict get $a related_pin] eq $rel}
}
proc lf::is_leak {when n} {
    if {![lf::is_group leakage_power * $n]} { return 0 }
    set a [lf::attrs_of $n]
    expr {[dict exists $a when] && [string map {" " ""} [dict get $a when]] eq $when}
}
# the index path of ENTRY's node (a table group or an attribute), from the cell group
proc lf::find {tree entry} {
    set p [lf::kid $tree "" {lf::is_group library *}]
    if {$p ne ""} { set p [lf::kid $tree $p {lf::is_group cell *}] }
    if {$p eq ""} { fail "no library/cell group" }
    set parts [split $entry /]
    if {[regexp {^leakage_power\((.*)\)$} $entry - w]} {
        set q [lf::kid $tree $p [list lf::is_leak $w]]
        if {$q ne ""} { set q [lf::kid $tree $q {lf::is_attr value}] }
    } elseif {[llength $parts] == 3} {
        # a whole arc group: PIN/REL/TIMING_TYPE or PIN/REL/internal_power
        set q [lf::kid $tree $p [list lf::is_group pin [lindex $parts 0]]]
        if {$q ne "" && [lindex $parts 2] eq "internal_power"} {
            set q [lf::kid $tree $q [list lf::is_power [lindex $parts 1]]]
        } elseif {$q ne ""} {
            set q [lf::kid $tree $q [list lf::is_timing [lindex $parts 1] [lindex $parts 2]]]
        }
    } elseif {[llength $parts] == 1} {
        set q [lf::kid $tree $p [list lf::is_attr $entry]]
    } else {
        set q [lf::kid $tree $p [list lf::is_group pin [lindex $parts 0]]]
        if {$q ne "" && [llength $parts] == 2} {
            set q [lf::kid $tree $q [list lf::is_attr [lindex $parts 1]]]
        } elseif {$q ne "" && [llength $parts] == 4 && [lindex $parts 2] eq "internal_power"} {
            set q [lf::kid $tree $q [list lf::is_power [lindex $parts 1]]]
            if {$q ne ""} { set q [lf::kid $tree $q [list lf::is_node [lindex $parts 3]]] }
        } elseif {$q ne "" && [llength $parts] == 4} {
            set q [lf::kid $tree $q [list lf::is_timing [lindex $parts 1] [lindex $parts 2]]]
            if {$q ne ""} { set q [lf::kid $tree $q [list lf::is_node [lindex $parts 3]]] }
        } else { set q "" }
    }
    if {$q eq ""} { fail "no entry $entry in the Liberty" }
    return $q
}
# a node's numbers: a table's values (row-major) or an attribute's value; and back
proc lf::values_path {tree p} {
    if {[lindex $tree {*}$p 0] eq "attr"} { return $p }
    set v [lf::kid $tree $p {lf::is_attr values}]
    if {$v eq ""} { fail "a table without values" }
    return $v
}
proc lf::get {tree p} { lib_numbers [lindex $tree {*}[lf::values_path $tree $p] 2] }
proc lf::put {treevar p nums} {
    upvar $treevar tree
    set vp [lf::values_path $tree $p]
    if {[lindex $tree {*}$p 0] eq "attr"} {
        lset tree {*}$vp 2 [join $nums ", "]
        return
    }
    set n [llength $nums]
    set n2 [expr {int(round(sqrt($n)))}]
    set i2 [lf::kid $tree $p {lf::is_attr index_2}]
    if {$i2 ne ""} { set n2 [llength [lib_numbers [lindex $tree {*}$i2 2]]] }
    set rows {}
    for {set i 0} {$i < $n} {incr i $n2} { lappend rows "\"[join [lrange $nums $i [expr {$i + $n2 - 1}]] {, }]\"" }
    lset tree {*}$vp 2 [join $rows ", "]
}
proc lf::fmt {x} { format %.9g $x }
# the place in a node's numbers (lf::get) of POINT: (i,j) in a table (row i of index_1,
# column j of index_2, from 0), - for an attribute; an error when it is not there
proc lf::index_of {tree p point n} {
    if {$point eq "-"} {
        if {$n != 1} { fail "point -: the entry holds $n numbers, not one attribute value" }
        return 0
    }
    if {![regexp {^\((\d+),(\d+)\)$} $point - i j]} { fail "point '$point': (i,j) or - expected" }
    set n2 [expr {int(round(sqrt($n)))}]
    set i2 [lf::kid $tree $p {lf::is_attr index_2}]
    if {$i2 ne ""} { set n2 [llength [lib_numbers [lindex $tree {*}$i2 2]]] }
    if {$j >= $n2 || $i * $n2 + $j >= $n} { fail "point $point is outside the table ([expr {$n / $n2}] x $n2)" }
    return [expr {$i * $n2 + $j}]
}
# remove the node at path P (a child of a group); returns it
proc lf::cut {treevar p} {
    upvar $treevar tree
    set node [lindex $tree {*}$p]
    set parent [lrange $p 0 end-1]
    set kids [lindex $tree {*}$parent]
    lset tree {*}$parent [lreplace $kids [lindex $p end] [lindex $p end]]
    return $node
}
# append NODE to the children of the group at path P
proc lf::paste {treevar p node} {
    upvar $treevar tree
    set kids [lindex $tree {*}$p 3]
    lappend kids $node
    lset tree {*}$p 3 $kids
}
proc lf::cellpath {tree} {
    set p [lf::kid $tree "" {lf::is_group library *}]
    if {$p ne ""} { set p [lf::kid $tree $p {lf::is_group cell *}] }
    if {$p eq ""} { fail "no library/cell group" }
    return $p
}

lassign $argv case in out
if {$out eq ""} { fail "usage: tclsh bench/libfault.tcl CASE IN.lib OUT.lib ?-bench FILE? ?-meas FILE? ?-libdir DIR?" }
set opt [dict create -bench "" -meas "" -libdir $top/lib]
foreach {k v} [lrange $argv 3 end] { dict set opt $k $v }
foreach f [list $case $in] { if {![file exists $f]} { fail "no file $f" } }
set c [read_file $case]
regsub -all -line {^\s*#.*$} $c {} c
set tree [lib_parse [read_file $in]]
set did {}
foreach e [dict get $c edits] {
    set args [lassign $e op]
    switch -- $op {
        scale {
            lassign $args entry f
            set p [lf::find $tree $entry]
            lf::put tree $p [lmap x [lf::get $tree $p] {lf::fmt [expr {$x * $f}]}]
            lappend did "$entry x $f"
        }
        swap {
            lassign $args e1 e2
            set p1 [lf::find $tree $e1]; set p2 [lf::find $tree $e2]
            if {[lindex $tree {*}$p1 0] eq "attr"} {
                set v1 [lindex $tree {*}$p1 2]; set v2 [lindex $tree {*}$p2 2]
                lset tree {*}$p1 2 $v2; lset tree {*}$p2 2 $v1
            } else {
                set v1 [lf::get $tree $p1]; set v2 [lf::get $tree $p2]
                lf::put tree $p1 $v2; lf::put tree $p2 $v1
            }
            lappend did "$e1 <-> $e2"
        }
        set {
            lassign $args entry value
            lset tree {*}[lf::find $tree $entry] 2 $value
            lappend did "$entry := $value"
        }
        transpose {
            lassign $args entry
            set p [lf::find $tree $entry]
            set v [lf::get $tree $p]
            set n [expr {int(round(sqrt([llength $v])))}]
            set t {}
            for {set j 0} {$j < $n} {incr j} { for {set i 0} {$i < $n} {incr i} { lappend t [lindex $v [expr {$i * $n + $j}]] } }
            lf::put tree $p $t
            lappend did "$entry transposed"
        }
        leastleak {
            set least ""
            set cp [lf::kid $tree [lf::kid $tree "" {lf::is_group library *}] {lf::is_group cell *}]
            foreach n [lindex $tree {*}$cp 3] {
                if {[lf::is_group leakage_power * $n]} {
                    set v [dict get [lf::attrs_of $n] value]
                    if {$least eq "" || $v < $least} { set least $v }
                }
            }
            lset tree {*}[lf::find $tree cell_leakage_power] 2 $least
            lappend did "cell_leakage_power := $least (the least state)"
        }
        capmin {
            lassign $args entry pin edge
            set meas [lindex [read_file [dict get $opt -meas]] 1]
            set least ""
            dict for {k v} $meas {
                if {[lindex $k 0] eq "cap" && [lindex $k 1] eq $pin} {
                    foreach ed [expr {$edge eq "both" ? {rise fall} : $edge}] {
                        set x [dict get $v $ed]
                        if {$least eq "" || $x < $least} { set least $x; set cond "[lindex $k 2] $ed" }
                    }
                }
            }
            if {$least eq ""} { fail "no bench capacitance of $pin in [dict get $opt -meas]" }
            lset tree {*}[lf::find $tree $entry] 2 [lf::fmt $least]
            lappend did "$entry := [lf::fmt $least] (the bench's least condition: $cond)"
        }
        fromcorner {
            lassign $args entry corner
            set cell [lindex [lindex $tree {*}[lf::kid $tree [lf::kid $tree "" {lf::is_group library *}] {lf::is_group cell *}]] 2]
            set other [lib_parse [read_file [file join [dict get $opt -libdir] ${cell}_$corner.lib]]]
            set p [lf::find $tree $entry]
            lf::put tree $p [lf::get $other [lf::find $other $entry]]
            lappend did "$entry from the $corner Liberty"
        }
        point {
            lassign $args entry point mode a
            if {$mode ni {x =} || ![string is double -strict $a]} { fail "point $entry $point: x FACTOR or = VALUE expected" }
            set p [lf::find $tree $entry]
            set nums [lf::get $tree $p]
            set k [lf::index_of $tree $p $point [llength $nums]]
            set old [lindex $nums $k]
            set new [lf::fmt [expr {$mode eq "x" ? $old * $a : $a}]]
            lset nums $k $new
            lf::put tree $p $nums
            lappend did "$entry $point := $new (was $old)"
        }
        bench {
            lassign $args entry point mode a
            set b ""
            foreach l [split [read_file [dict get $opt -bench]] \n] {
                set t [regexp -all -inline {\S+} $l]
                if {[lindex $t 2] eq [dict get $c corner] && [lindex $t 3] eq $entry && ($point eq "-" || [lindex $t 4] eq $point) \
                    && [lindex $t 5] eq "lib" && [lindex $t 7] eq "bench"} { set b [lindex $t 8] }
            }
            if {$b eq ""} { fail "the bench output has no $entry $point" }
            set p [lf::find $tree $entry]
            set nums [lf::get $tree $p]
            set new [lf::fmt [expr {$mode eq "x" ? $b * (1 + $a) : $b + $a}]]
            lset nums [lf::index_of $tree $p $point [llength $nums]] $new
            lf::put tree $p $nums
            lappend did "$entry $point := $new (bench $b [expr {$mode eq "x" ? "x (1 + $a)" : "+ $a"}])"
        }
        delete {
            lassign $args entry
            lf::cut tree [lf::find $tree $entry]
            lappend did "$entry deleted"
        }
        move {
            lassign $args entry pin
            set node [lf::cut tree [lf::find $tree $entry]]
            set pp [lf::kid $tree [lf::cellpath $tree] [list lf::is_group pin $pin]]
            if {$pp eq ""} { fail "no pin $pin in the Liberty" }
            lf::paste tree $pp $node
            lappend did "$entry moved to pin $pin"
        }
        addleak {
            lassign $args when value
            lf::paste tree [lf::cellpath $tree] [list group leakage_power "" [list [list attr when $when] [list attr value $value]]]
            lappend did "leakage_power($when) := $value added"
        }
        default { fail "unknown edit '$op' in $case" }
    }
}
write_file $out [lib_write $tree]
puts "planted: [join $did {; }]"
