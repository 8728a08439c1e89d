# Test 13: the hold bench behind me_g1new_x1 having no keepers
# (schematics/sizing/me_g1new_x1_hold.tcl, schematics/me_g1new_x1.md "Keepers").
#   - the bench on the C-only extraction run/me_g1new_x1/me_g1new_x1.cap.spice (make cell,
#     t1) at every condition of MC(hold_conditions) (ss; tt models at 125 C): every vector
#     held for MC(hold_eval_ns) of evaluate, every held dynamic node >= MC(hold_node_min)
#     VDD and every output that must be 0 <= MC(hold_out_max) VDD: must pass;
#   - its verdict at the limits (tests/cases/hold/, `plant` and `garble` cases): a copy of
#     that run's measured levels with one level changed, judged by the bench itself
#     (-judge: the same proc as the real run's, no simulation), at each condition in turn
#     while the other conditions keep their measured levels: the lowest held node at
#     0.999 x the limit fails and at 1.001 x passes, the highest low output at 1.001 x
#     the limit fails and at 0.999 x passes; a level that is not a number, a vector
#     missing and a header that names other nodes fail;
#   - a physical fault on a copy of the extraction (`leak`): a resistor from the real
#     run's lowest held node to VSS: the real bench must fail on that node;
#   - a missing and a truncated netlist (`netlist`): the bench must fail.
# Case files: "# comment" lines, then a Tcl dict: expect PASS|FAIL, ?reason REGEXP?
# (matched against the bench's FAIL line of the planted condition, or any FAIL/error
# line), and one of
#   plant  {node|output FACTOR}  the real run's lowest held node (or highest low output) at
#          the condition set to FACTOR x MC(hold_node_min) x VDD (or MC(hold_out_max))
#   garble nan|drop|header       that vector's line with the node level "nan" / the
#          last vector's line deleted / the header's first two node names exchanged
#   leak   OHMS                   the netlist copy gets R from the lowest held node to VSS
#   netlist missing|truncated    no netlist file / the extraction cut at half its bytes
# Writes into run/tests/t13/.
source [file join [file dirname [info script]] lib.tcl]
cd $top
set c me_g1new_x1
set bench schematics/sizing/${c}_hold.tcl
set net $top/run/$c/$c.cap.spice
set d $top/run/tests/t13
file delete -force $d
file mkdir $d
set conds [lmap x $MC(hold_conditions) {lindex $x 0}]
set vdd [dict create {*}[concat {*}[lmap x $MC(hold_conditions) {list [lindex $x 0] [lindex $x 2]}]]]
set t00 [clock milliseconds]
proc secs {t0} { format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}] }

# one condition's line of a bench run: {ok|FAIL text}, or {} when it has none
proc cond_line {out name} {
    set l [lsearch -inline -regexp [split $out \n] "^(ok  |FAIL) $name \\("]
    if {$l eq ""} { return {} }
    return [list [string trim [string range $l 0 3]] $l]
}

# ---- the real bench on the extraction ------------------------------------------------
if {![file exists $net]} {
    bad "no $net (t1: make cell C=$c)"
    finish "t13 hold bench"
}
set t0 [clock milliseconds]
lassign [run tclsh $bench -netlist $net -out $d/real] rc out
set tr [secs $t0]
puts [string trimright $out]
set worst {}
foreach name $conds {
    lassign [cond_line $out $name] v l
    if {$v ne "ok" || ![regexp {lowest held node (\S+) VDD \((\S+) v=(\d+)\), highest low output \S+ VDD \((GG|GP) v=(\d+)\)} $l - wl wn wv wo wov]} {
        bad "hold bench at $name: [expr {$l eq "" ? "no line" : $l}]"
        continue
    }
    dict set worst $name [dict create level $wl node $wn nv $wv out $wo ov $wov]
}
if {$rc || ![regexp -line {^HOLD PASS } $out]} {
    bad "hold bench on $net: [lastline $out] ($tr s)"
    finish "t13 hold bench"
} else { ok "[lastline $out] ($tr s)" }
if {[dict size $worst] != [llength $conds]} { finish "t13 hold bench" }

# ---- the verdict at its limits, and garbled levels ---------------------------------------
# a copy of the real run's logs with CASE applied at condition COND; returns the folder
proc planted_logs {name case cond} {
    global d conds worst vdd MC
    set dir $d/judge/$name
    file delete -force $dir
    foreach n $conds {
        file mkdir $dir/$n
        file copy $d/real/$n/ngspice.log $dir/$n/ngspice.log
    }
    set f $dir/$cond/ngspice.log
    set ls [split [read_file $f] \n]
    set h [lsearch -regexp $ls {^RESCOLS }]
    if {$h < 0} { error "no RESCOLS line in $d/real/$cond/ngspice.log" }
    set cols [regexp -all -inline {\S+} [lindex $ls $h]]
    set w [dict get $worst $cond]
    if {[dict exists $case plant]} {
        lassign [dict get $case plant] what factor
        if {$what eq "node"} {
            set col [string tolower [dict get $w node]]; set v [dict get $w nv]; set lim $MC(hold_node_min)
        } else {
            set col [string tolower [dict get $w out]]; set v [dict get $w ov]; set lim $MC(hold_out_max)
        }
        set value [format %.6e [expr {$factor * $lim * [dict get $vdd $cond]}]]
    } else {
        set col [string tolower [dict get $w node]]; set v [dict get $w nv]; set value nan
    }
    set k [lsearch -exact $cols $col]
    set i [lsearch -regexp $ls "^RES $v "]
    if {$k < 1 || $i < 0} { error "no column $col or vector $v in $f" }
    set how plant
    if {[dict exists $case garble]} { set how [dict get $case garble] }
    switch -- $how {
        plant - nan {
            set l [regexp -all -inline {\S+} [lindex $ls $i]]
            lset ls $i [join [lreplace $l $k $k $value]]
        }
        drop {
            set ls [lreplace $ls [lindex [lsearch -all -regexp $ls {^RES }] end] [lindex [lsearch -all -regexp $ls {^RES }] end]]
        }
        header {
            lset ls $h [join [lreplace $cols 2 3 [lindex $cols 3] [lindex $cols 2]]]
        }
        default { error "unknown garble [dict get $case garble]" }
    }
    write_file $f [join $ls \n]
    return $dir
}
# a case's verdict: rc and the bench's lines against expect / reason
proc judge_case {label case rc out {cond ""}} {
    global conds
    set want [dict get $case expect]
    set got [expr {$rc == 0 && [regexp -line {^HOLD PASS } $out] ? "PASS" : "FAIL"}]
    set problems {}
    if {$got ne $want} { lappend problems "$want expected, got $got" }
    if {$cond ne ""} {
        # the planted condition alone may fail; the others keep their measured levels
        foreach n $conds {
            lassign [cond_line $out $n] v l
            if {$n ne $cond && $v ne "ok"} { lappend problems "$n: [expr {$l eq "" ? "no line" : $l}] (untouched, must pass)" }
            if {$n eq $cond && $v ne [expr {$want eq "PASS" ? "ok" : "FAIL"}]} { lappend problems "$n: [expr {$l eq "" ? "no line" : $l}]" }
        }
        set fl [lindex [cond_line $out $cond] 1]
    } else {
        set fl [join [lsearch -all -inline -regexp [split $out \n] {^(FAIL|error|HOLD FAIL)}] " | "]
    }
    if {$want eq "FAIL" && [dict exists $case reason] && ![regexp -- [dict get $case reason] $fl]} {
        lappend problems "not for the reason named ([dict get $case reason]): $fl"
    }
    if {[llength $problems]} { bad "$label: [join $problems {; }]" } else {
        ok "$label: $got as expected: [expr {$fl ne "" ? $fl : [lastline $out]}]"
    }
}

set t0 [clock milliseconds]
set nj 0
foreach f [lsort [glob $top/tests/cases/hold/*.case]] {
    set case [read_case $f]
    set name [file rootname [file tail $f]]
    if {![dict exists $case plant] && ![dict exists $case garble]} continue
    foreach cond $conds {
        if {[catch {planted_logs $name $case $cond} dir]} { bad "$name at $cond: $dir"; continue }
        # the reason may name the planted node or output and its vector: %N %V, %O %W
        set w [dict get $worst $cond]
        set k $case
        if {[dict exists $k reason]} {
            dict set k reason [string map [list %N [dict get $w node] %V [dict get $w nv] %O [dict get $w out] %W [dict get $w ov]] [dict get $k reason]]
        }
        lassign [run tclsh $bench -netlist $net -out $dir/out -judge $dir] rc out
        incr nj
        judge_case "$name at $cond" $k $rc $out $cond
    }
}
puts "verdict cases: $nj bench verdicts in [secs $t0] s"

# ---- a physical fault on a copy of the extraction, and a missing or truncated netlist ------
# the node the real run holds lowest, over every condition
set node ""; set lowest 1e9
dict for {cond w} $worst { if {[dict get $w level] < $lowest} { set lowest [dict get $w level]; set node [dict get $w node] } }
foreach f [lsort [glob $top/tests/cases/hold/*.case]] {
    set case [read_case $f]
    set name [file rootname [file tail $f]]
    if {[dict exists $case leak]} {
        set txt [read_file $net]
        set r "Rleak_test $node VSS [dict get $case leak]"
        if {![regsub -nocase {\n(\.ends)} $txt "\n* DELIBERATE TEST FAULT (tests/t13_hold.tcl, $name): a leak from $node to VSS\n$r\n\\1" txt]} {
            bad "$name: no .ends in $net"; continue
        }
        write_file $d/$name.spice $txt
        set fnet $d/$name.spice
    } elseif {[dict exists $case netlist]} {
        switch -- [dict get $case netlist] {
            missing   { set fnet $d/$name.missing.spice; file delete $fnet }
            truncated {
                set txt [read_file $net]
                write_file $d/$name.spice [string range $txt 0 [expr {[string length $txt] / 2}]]
                set fnet $d/$name.spice
            }
            default { bad "$name: unknown netlist [dict get $case netlist]"; continue }
        }
    } else continue
    set t0 [clock milliseconds]
    lassign [run tclsh $bench -netlist $fnet -out $d/$name] rc out
    if {[dict exists $case reason]} { dict set case reason [string map [list %N $node] [dict get $case reason]] }
    judge_case "$name ([secs $t0] s)" $case $rc $out
}
puts "t13 took [secs $t00] s"
finish "t13 hold bench: me_g1new_x1 keeperless on its extraction at [join $conds {, }], verdict at its limits, a leak and a bad netlist caught"
