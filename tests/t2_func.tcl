# Test 2: post-extraction function.  Every cell's extracted netlist (C only, the one the
# Liberty is characterised from) is simulated at tt and ss for every input vector and
# compared with its Verilog model; the same run writes the per-corner Liberty and the
# Verilog with specify that t3 compares.  Then the gate's own cases (tests/cases/func/):
# one vector of the reference wrong at ss, and X held at 0.85 VDD where a 1 needs 0.9,
# must fail; X at 0.92 VDD must pass.
source [file join [file dirname [info script]] lib.tcl]
cd $top
foreach c $CELLS {
    lassign [run tclsh char/run.tcl $c -corners tt,ss] rc out
    foreach corner {tt ss} {
        set l [lsearch -inline -regexp [split $out \n] "^FUNC (PASS|FAIL) $c $corner"]
        if {[string match "FUNC PASS*" $l]} { ok $l } else { bad "$c $corner: [expr {$l eq {} ? [lastline $out] : $l}]" }
    }
    if {$rc} { bad "char/run.tcl $c: [lastline $out]" }
}
set base $top/run/tests/func_cases
file delete -force $base
foreach f [lsort [glob tests/cases/func/*.case]] {
    set name [file rootname [file tail $f]]
    set k [dict merge [dict create add {} model {}] [read_case $f]]
    set c [dict get $k cell]
    set d $base/$name
    file mkdir $d
    set net $top/run/$c/$c.cap.spice
    if {[dict get $k add] ne ""} {
        set lines {}
        foreach l [split [read_file $net] \n] {
            if {[string match -nocase .ends* $l]} { lappend lines [dict get $k add] }
            lappend lines $l
        }
        set net $d/$c.spice
        write_file $net [join $lines \n]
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
}
finish "t2 post-extraction function at tt and ss, and its cases: $CELLS"
