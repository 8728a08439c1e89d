# Test 7: with PDK_ROOT pointing to an empty folder every stage stops with one line naming
# `nokit`, and the test suite itself reports a failure.
source [file join [file dirname [info script]] lib.tcl]
cd $top
set empty $top/run/tests/empty_pdk_root
file delete -force $empty
file mkdir $empty
set env(PDK_ROOT) $empty
set c [lindex $CELLS 0]
set stages [list \
    "make cell"      [list make -s cell C=$c] \
    "make check"     [list make -s check C=$c] \
    "make PDK=nokit" [list make -s cell C=$c PDK=nokit] \
    "char/run.tcl"   [list tclsh char/run.tcl $c -corners tt,ss] \
    "func/run.tcl"   [list tclsh func/run.tcl $c -corners tt,ss] \
    "make func"      [list make -s func C=$c] \
    "hold bench"     [list tclsh schematics/sizing/me_g1new_x1_hold.tcl] \
    "make block"     [list make -s block TREE=spine] \
    "drc.tcl"        [list tclsh scripts/drc.tcl run/$c/$c.gds $c run/tests/nokit_drc] \
    "lvs.sh"         [list sh scripts/lvs.sh run/$c/$c.lvs.spice run/$c/$c.cdl $c run/tests/nokit_lvs] \
    "lvs_kit.tcl"    [list tclsh scripts/lvs_kit.tcl run/$c/$c.gds run/$c/$c.cdl $c run/tests/nokit_klvs] \
    "sch2spice.sh"   [list sh scripts/sch2spice.sh $c run/tests/nokit_sch] \
    "xor_kit.py"     [list [python_exe] scripts/xor_kit.py run/$c/$c.gds $c] \
]
foreach {name cmd} $stages {
    lassign [run {*}$cmd] rc out
    # make's own "make: *** ... Error 1" trailer is not the stage's line
    set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] {^make(\[\d+\])?: }]
    set nk [lsearch -all -inline $lines *nokit*]
    if {$rc == 0} {
        bad "$name passed without a kit"
    } elseif {[llength $lines] != 1 || [llength $nk] != 1} {
        bad "$name: want one line naming nokit, got [llength $lines] lines: [join $lines { | }]"
    } else {
        ok "$name: $nk"
    }
}
lassign [run tclsh tests/run.tcl] rc out
if {$rc == 0 || ![regexp -line {^nokit} $out] || ![regexp -line {^(\d+) passed, ([1-9]\d*) failed} $out]} {
    bad "the test suite without a kit: rc=$rc, [lastline $out]"
} else {
    ok "the test suite without a kit fails: [lastline $out]"
}
finish "t7 every stage stops on nokit and the suite fails without a kit"
