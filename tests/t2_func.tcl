# Test 2: post-extraction function.  Every cell's extracted netlist (C only, the one the
# Liberty is characterised from) is simulated at tt and ss:
#   char/run.tcl  every input vector against the Verilog model (FUNC lines); the same run
#                 writes the per-corner Liberty and the Verilog with specify that t3 compares
#                 (the full run, or for a cell with more than MC(test_full_inputs) data
#                 inputs `-points replay`: every table point on the member the committed
#                 record lib/CELL_<corner>.worst names);
#   func/run.tcl  every input vector against the paper's equations (func/equations.tcl):
#                 levels, glitches and the settled supply current (EQ lines).
# Then the cases of tests/cases/func/ (check char: the char gate; check func: the equation
# check, each FAIL case naming the kinds of failure it must give and no other) and of
# tests/cases/stack/ (the dynamic-node report of scripts/stack.tcl).
source [file join [file dirname [info script]] lib.tcl]
cd $top
# the worst settled currents (uA) of each good cell: cur(cell,corner,pre|eval)
foreach c $CELLS {
    # a cell whose Liberty is pending: char's function check only (no Liberty to compare)
    set only [expr {$c in $RELEASED ? [list -points [test_char_points $c]] : {-only func}}]
    if {$c ni $RELEASED} { pending $c "char/run.tcl -only func (no Liberty written)" }
    lassign [run tclsh char/run.tcl $c -corners tt,ss {*}$only] rc out
    foreach l [lsearch -all -inline -regexp [split $out \n] {^char: (tt|ss): ngspice}] { puts "     $l" }
    foreach corner {tt ss} {
        set l [lsearch -inline -regexp [split $out \n] "^FUNC (PASS|FAIL) $c $corner"]
        if {[string match "FUNC PASS*" $l]} { ok $l } else { bad "$c $corner: [expr {$l eq {} ? [lastline $out] : $l}]" }
    }
    if {$rc} { bad "char/run.tcl $c: [lastline $out]" }
    lassign [run tclsh func/run.tcl $c -corners tt,ss] rc out
    foreach corner {tt ss} {
        set l [lsearch -inline -regexp [split $out \n] "^EQ (PASS|FAIL) $c $corner"]
        if {[string match "EQ PASS*" $l]} { ok $l } else { bad "$c $corner: [expr {$l eq {} ? [lastline $out] : $l}]" }
        if {[regexp {worst currents precharge ([-0-9.e+]+) uA.*evaluate ([-0-9.e+]+) uA} $l - ip ie]} {
            set cur($c,$corner,pre) $ip
            set cur($c,$corner,eval) $ie
        }
    }
    if {$rc} { bad "func/run.tcl $c: [lastline $out]" }
}

# ---- a faulty copy of a netlist (the edits of a func case), written to $dst
# words of a device line: name d g s b model ...
proc dev_words {l} { regexp -all -inline {\S+} $l }
proc is_mos {w type} { expr {[string index [string tolower [lindex $w 0]] 0] in {x m} && [string match "*_${type}*" [lindex $w 5]]} }
proc edit_netlist {src dst k c} {
    global MC cur
    set info [cell_info $c]
    set CK [dict get $info clock]; set VDD [dict get $info power]; set VSS [dict get $info ground]
    regsub -all {\n\+} [read_file $src] { } txt
    set lines [split $txt \n]
    set add {}
    if {[dict get $k add] ne ""} { lappend add [dict get $k add] }
    # regate {FROM TO}: the first NMOS gated by FROM is gated by TO
    if {[dict get $k regate] ne ""} {
        lassign [dict get $k regate] from to
        set done 0
        set lines [lmap l $lines {
            set w [dev_words $l]
            if {!$done && [is_mos $w nmos] && [lindex $w 2] eq $from} { set done 1; lset w 2 $to; join $w } else { set l }
        }]
        if {!$done} { error "regate: no NMOS gated by $from" }
    }
    # rail {OUT FRAC}: the PMOS between OUT and VDD fed instead from a rail at FRAC x VDD
    if {[dict get $k rail] ne ""} {
        lassign [dict get $k rail] o fr
        set done 0
        set lines [lmap l $lines {
            set w [dev_words $l]
            if {[is_mos $w pmos] && ([lindex $w 1] eq $o && [lindex $w 3] eq $VDD || [lindex $w 3] eq $o && [lindex $w 1] eq $VDD)} {
                incr done
                foreach i {1 3} { if {[lindex $w $i] eq $VDD} { lset w $i n_fault_rail } }
                join $w
            } else { set l }
        }]
        if {!$done} { error "rail: no PMOS between $o and $VDD" }
        lappend add "Efault_rail n_fault_rail $VSS $VDD $VSS $fr"
    }
    # ipre / ieval K: a current from VDD to VSS only while CLK is low / high, sized so that
    # the cell's worst settled current in that phase (measured above) plus it is K x the limit
    foreach ph {pre eval} {
        set kk [dict get $k i$ph]
        if {$kk eq ""} continue
        set corner [dict get $k corner]
        if {![info exists cur($c,$corner,$ph)]} { error "i$ph: no measured current of $c at $corner" }
        set i0 [expr {($kk * $MC(func_i${ph}_ua,$corner) - $cur($c,$corner,$ph)) * 1e-6}]
        set g [expr {$ph eq "pre" ? "(1-v($CK,$VSS)/v($VDD,$VSS))" : "(v($CK,$VSS)/v($VDD,$VSS))"}]
        lappend add "Bfault_i$ph $VDD $VSS I=[format %.6g $i0]*$g"
    }
    # foot 1: the first NMOS gated by the clock with a channel on VSS has its source and
    # drain shorted (its other channel net becomes VSS)
    if {[dict get $k foot] ne ""} {
        set net ""
        foreach l $lines {
            set w [dev_words $l]
            if {[is_mos $w nmos] && [lindex $w 2] eq $CK} {
                if {[lindex $w 3] eq $VSS && [lindex $w 1] ne $VSS} { set net [lindex $w 1]; break }
                if {[lindex $w 1] eq $VSS && [lindex $w 3] ne $VSS} { set net [lindex $w 3]; break }
            }
        }
        if {$net eq ""} { error "foot: no NMOS gated by $CK on $VSS" }
        set lines [lmap l $lines {
            if {[string match {[.*]*} [string trim $l]]} { set l } else {
                join [lmap x [dev_words $l] {expr {$x eq $net ? $VSS : $x}}]
            }
        }]
    }
    set out {}
    foreach l $lines {
        if {[string match -nocase .ends* [string trim $l]]} { lappend out {*}$add }
        lappend out $l
    }
    write_file $dst [join $out \n]
}

set base $top/run/tests/func_cases
file delete -force $base
foreach f [lsort [glob tests/cases/func/*.case]] {
    set name [file rootname [file tail $f]]
    set k [dict merge [dict create check char add {} model {} netlist {} regate {} rail {} ipre {} ieval {} foot {} on {}] [read_case $f]]
    set c [dict get $k cell]
    set d $base/$name
    file mkdir $d
    set net [expr {[dict get $k netlist] eq "" ? "$top/run/$c/$c.cap.spice" : "$top/[dict get $k netlist]"}]
    if {[dict get $k check] eq "char"} {
        if {[dict get $k add] ne ""} {
            edit_netlist $net $d/$c.spice $k $c
            set net $d/$c.spice
        }
        set cmd [list tclsh char/run.tcl $c -corners [dict get $k corner] -only func -netlist $net -out $d/char]
        if {[dict get $k model] ne ""} { lappend cmd -model tests/cases/func/[dict get $k model] }
        lassign [run {*}$cmd] rc out
        set l [lsearch -inline -regexp [split $out \n] {^FUNC (PASS|FAIL)}]
        set got [expr {[string match "FUNC PASS*" $l] && $rc == 0 ? "PASS" : "FAIL"}]
        if {$l eq ""} {
            bad "case $name: no verdict: [lastline $out]"
        } elseif {$got ne [dict get $k expect]} {
            bad "case $name: want [dict get $k expect], got $l"
        } else { ok "case $name ([dict get $k expect] as wanted): $l" }
        continue
    }
    # the equation check on a faulty copy
    if {![file readable $net]} { bad "case $name: no netlist $net"; continue }
    if {[catch {edit_netlist $net $d/$c.spice $k $c} e]} { bad "case $name: could not plant: $e"; continue }
    if {[read_file $d/$c.spice] eq [read_file $net]} { bad "case $name: the copy is unchanged"; continue }
    lassign [run tclsh func/run.tcl $c -corners [dict get $k corner] -netlist $d/$c.spice -out $d/func] rc out
    set l [lsearch -inline -regexp [split $out \n] {^EQ (PASS|FAIL)}]
    set got [expr {[string match "EQ PASS*" $l] && $rc == 0 ? "PASS" : "FAIL"}]
    set kinds {}
    if {[regexp {\(failures: ([^;]*);} $l - fl]} {
        foreach x [split $fl ,] { lappend kinds [regsub {^\s*\d+\s+} [string trim $x] {}] }
    }
    if {$l eq ""} {
        bad "case $name: no verdict: [lastline $out]"
    } elseif {$got ne [dict get $k expect]} {
        bad "case $name: want [dict get $k expect], got $l"
    } elseif {$got eq "FAIL" && [lsort $kinds] ne [lsort [dict get $k on]]} {
        bad "case $name: want failures of kind [join [dict get $k on] { and }] alone, got $l"
    } else { ok "case $name ([dict get $k expect] as wanted): $l" }
}

# ---- the dynamic-node report: each case a netlist (path from the top of the tree) and
# the lines it must give (want: line starts; dyn: the {stack footed} of every DYN line)
foreach f [lsort [glob tests/cases/stack/*.case]] {
    set name [file rootname [file tail $f]]
    set k [dict merge [dict create args {} want {} dyn {}] [read_case $f]]
    set net [dict get $k netlist]
    if {![file readable $net]} { bad "stack case $name: no netlist $net"; continue }
    lassign [run tclsh scripts/stack.tcl $net nmos {*}[dict get $k args]] rc out
    set lines [split [string trim $out] \n]
    set miss {}
    foreach w [dict get $k want] {
        if {[lsearch -glob $lines "$w*"] < 0} { lappend miss $w }
    }
    # dyn: the sorted list of {stack footed|unfooted} of its DYN lines, whatever the node names
    if {[dict get $k dyn] ne ""} {
        set got [lsort [lmap l [lsearch -all -inline $lines {DYN *}] {lrange $l 3 4}]]
        if {$got ne [lsort [dict get $k dyn]]} { lappend miss "DYN lines {[dict get $k dyn]} (got {$got})" }
    }
    if {$rc || [llength $miss]} {
        bad "stack case $name: missing [join $miss {; }] in: [join $lines { | }]"
    } else { ok "stack case $name: [join [lsearch -all -inline -regexp $lines {^(DYN|DYNAMIC) }] { | }]" }
}
finish "t2 post-extraction function at tt and ss (Verilog and equations), and its cases: $CELLS"
