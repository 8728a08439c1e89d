# Test 5: the routed block.  The spine block uses every cell of the library (its
# cells.txt equals cells/LIST and spine.v instantiates each: two levels of me_dand2_x1,
# and me_g1new_x1 whose GG and GP are captured and feed a me_dand2_x1, between
# falling-edge kit flops) through OpenROAD-flow-scripts with our site; then placement and
# power, sign-off STA at every corner of the block's spec (blocks/spine/spec.tcl: tt =
# kit typ + our tt Liberty, ss = kit slow + our ss, both with the platform's one RC set;
# no error, every output of every domino cell (cells/LIST) timed, no negative slack), what
# the flow and the STA really used equals the spec, kit DRC 0 on the merged GDS and kit
# KLayout LVS match.
# Then the spec comparison's planted faults (tests/cases/blockspec/: a period 1 % and one
# digit off, a derate missing and one extra, the corner-RC pairs swapped, no SPEF at
# ss), each applied to a copy of what was read back from this run, must fail on their
# value, and the unchanged read-back must pass: no flow rerun.
source [file join [file dirname [info script]] lib.tcl]
cd $top
# the run folder of blocks/block.mk (BLOCK_RUN moves it)
set run [expr {[info exists env(BLOCK_RUN)] ? $env(BLOCK_RUN) : "$top/run/block/spine"}]
# the block uses every cell of the library
set used [lsort [regexp -all -inline {\S+} [read_file $top/blocks/spine/cells.txt]]]
foreach c $CELLS { if {$c ni $RELEASED} { pending $c "not in the block (no Liberty)" } }
if {$used ne [lsort $RELEASED]} { bad "blocks/spine/cells.txt lists {$used}, the released cells are {[lsort $RELEASED]}" } else { ok "spine lists every released cell: $used" }
set sv [read_file $top/blocks/spine/spine.v]
foreach c $RELEASED { if {![regexp "\\m$c\\s+\\w+\\s*\\(" $sv]} { bad "blocks/spine/spine.v has no instance of $c" } }
lassign [run make -s block TREE=spine] rc out
if {$rc} { bad "make block TREE=spine: [lastline $out]" } else {
    ok [lastline $out]
    foreach s {block_check block_sta block_spec block_drc block_lvs} {
        lassign [run make -s $s TREE=spine] rc out
        set v [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL)}]
        if {$rc} { bad "$s: [expr {$v ne {} ? $v : [lastline $out]}]" } else { ok "$s: $v" }
    }
    if {[file exists $run/sta.rpt]} { set fh [open $run/sta.rpt]; puts [string trimright [read $fh]]; close $fh }
    foreach f [lsort [glob $top/tests/cases/blockspec/*.tcl]] {
        lassign [run tclsh scripts/block_spec.tcl $run spine -case $f] rc out
        if {$rc} { bad "blockspec [lastline $out]" } else { ok "blockspec [lastline $out]" }
    }
}
finish "t5 spine block routed, STA at tt and ss, constraints = spec, DRC 0, LVS match"
