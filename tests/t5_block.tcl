# Test 5: the routed block.  The spine block (two levels of me_dand2_x1 between
# falling-edge kit flops) through OpenROAD-flow-scripts with our site; then placement and
# power, OpenSTA on our Liberty (no error, every domino output timed), kit DRC 0 on the
# merged GDS and kit KLayout LVS match.
source [file join [file dirname [info script]] lib.tcl]
cd $top
lassign [run make -s block TREE=spine] rc out
if {$rc} { bad "make block TREE=spine: [lastline $out]" } else {
    ok [lastline $out]
    foreach s {block_check block_sta block_drc block_lvs} {
        lassign [run make -s $s TREE=spine] rc out
        set v [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL)}]
        if {$rc} { bad "$s: [expr {$v ne {} ? $v : [lastline $out]}]" } else { ok "$s: $v" }
    }
}
finish "t5 spine block routed, STA, DRC 0, LVS match"
