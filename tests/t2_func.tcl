# Test 2: post-extraction function.  Every cell's extracted netlist (R+C) is simulated at
# tt and ss for every input vector and compared with its Verilog model; the same run
# writes the per-corner Liberty and the Verilog with specify that t3 compares.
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
finish "t2 post-extraction function at tt and ss: $CELLS"
