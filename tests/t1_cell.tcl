# Test 1: every cell rebuilt from its .mag and schematic (and a cell's placement script,
# cells/draw/CELL.tcl where there is one, gives its .mag again); then the library run
# (scripts/check.tcl -lib, what make libcheck runs): ONE kit DRC run over every cell alone
# and in its abutment arrays and the kit-only control region, 0 errors; netgen LVS match
# with no property error and the kit's KLayout LVS deck (strict top-level ports) per cell.
# The same DRC run holds the mapping cases of tests/cases/drc/libmap.tcl: a Metal1 bar that
# breaks M1.b only beside the cell's own mirror image must be reported at exactly the pairs
# where the run placed it so, a planted error in a kit-only region must come out as a
# control failure, and one inside a cell must be named as inside that cell.  The same run
# holds the rule-group cases (tests/drccases.tcl: tests/cases/drc/groups.tcl and the c-feol
# rows of issue 30): for every rule group the call runs, a case just past one of its rules
# must fail naming that rule on the planted shapes and a case just inside it must give 0
# errors, so the run shows which rule set it applies.
source [file join [file dirname [info script]] lib.tcl]
source $top/tests/cases/drc/libmap.tcl
source $top/tests/drccases.tcl
cd $top
foreach c $CELLS {
    lassign [run make -s cell C=$c] rc out
    if {$rc} { bad "make cell C=$c: [lastline $out]"; continue }
    ok [lastline $out]
}
# a cell drawn by a placement script (cells/draw/CELL.tcl): the script, run again, gives the
# committed .mag (all but Magic's timestamp line), so the two never drift apart
set rc_magic $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
foreach c $CELLS {
    if {![file exists $top/cells/draw/$c.tcl]} continue
    set d $top/run/tests/t1_draw/$c
    file delete -force $d
    file mkdir $d
    lassign [run env TOP=$top OUT=$d magic -dnull -noconsole -rcfile $rc_magic $top/cells/draw/$c.tcl] rc out
    set strip {{f} { regsub -all -line {^timestamp .*$} [read_file $f] {} }}
    if {![file exists $d/$c.mag]} {
        bad "cells/draw/$c.tcl saved no $c.mag: [lastline $out]"
    } elseif {[apply $strip $d/$c.mag] ne [apply $strip $top/cells/$c.mag]} {
        bad "cells/draw/$c.tcl does not give the committed cells/$c.mag (diff $d/$c.mag cells/$c.mag)"
    } else { ok "cells/draw/$c.tcl gives the committed cells/$c.mag" }
}

# the case groups, beside the library in the same GDS
set c [lindex $CELLS 0]
set d $top/run/tests/t1
file delete -force $d
file mkdir $d
if {![regexp {SIZE\s+([\d.]+)\s+BY} [read_file run/$c/$c.lef] - w]} { bad "no SIZE in run/$c/$c.lef" }
lassign $LIBMAP_BAR bw bl by
set x1 [expr {$w - $LIBMAP_EDGE}]
lassign $LIBMAP_SQ sx sy ss
lassign $LIBMAP_IN ix iy is
set spec "group m1b case alone pairs
cell $LIBMAP_COPY $top/run/$c/$c.gds $c
plant $LIBMAP_COPY 8 0 [format {%.3f %.3f %.3f %.3f} [expr {$x1 - $bw}] $by $x1 [expr {$by + $bl}]]
group ctl case control
plant control 10 0 [format {%.3f %.3f %.3f %.3f} $sx $sy [expr {$sx + $ss}] [expr {$sy + $ss}]]
group in case alone
cell mc_case_in $top/run/$c/$c.gds $c
plant mc_case_in 8 0 [format {%.3f %.3f %.3f %.3f} $ix $iy [expr {$ix + $is}] [expr {$iy + $is}]]
"
# the rule-group cases on the same cell, and the c-feol rows on theirs
foreach b [drc_kit_values] { bad "kit rule: $b" }
if {[catch {drc_cases $c} cases]} { bad "rule-group cases: $cases"; set cases {} }
set shared [file normalize $top/../shared/cases/c-feol/cases.tsv]
puts "     c-feol: tests/fixtures/c-feol/cases.tsv[expr {[file exists $shared] ? " and $shared (a row in both runs once)" : " (no $shared)"}]: [llength [lsearch -all -exact [lmap x $cases { dict get $x group }] c-feol]] rows"
append spec [drc_case_spec $cases]
write_file $d/cases.spec $spec
lassign [run tclsh scripts/check.tcl -lib -cases $d/cases.spec] rc out
foreach l [split $out \n] { if {[regexp {^(case )?(DRC|LVS|KLVS|CHECK) } $l]} { puts "     $l" } }
if {$rc} { bad "library check: [lastline $out]" } else { ok "library check: [lastline $out]" }

# the cases, from the run's map of errors: {group region kind rule box placements}
set map [split [string trim [read_file run/libcheck/run/drc.map]] \n]
set m1b [lsearch -all -inline -index 0 -exact $map m1b]
set gap [format %.3f [expr {2 * $LIBMAP_EDGE}]]
# the copy beside its own mirror image as placed (left R0 and right MY, or MX and R180)
set pl [lsearch -all -inline -regexp [split [read_file run/libcheck/lib.place] \n] {^place m1b pairs }]
set want {}
foreach p $pl {
    foreach q $pl {
        lassign $p - - - c1 o1 x0 y0 x1
        lassign $q - - - c2 o2 u0 v0
        if {$x1 == $u0 && $y0 == $v0 && "$o1 $o2" in {{R0 MY} {MX R180}}} { lappend want [list "$c1 $o1" "$c2 $o2"] }
    }
}
set got [lsort [lmap m $m1b { lindex $m 5 }]]
set rules [lsort -unique [lmap m $m1b { lindex $m 3 }]]
set regions [lsort -unique [lmap m $m1b { lindex $m 1 }]]
if {[llength $want] && $got eq [lsort $want] && $rules eq "M1.b" && $regions eq "pairs"} {
    ok "m1b: a Metal1 gap $gap (M1.b $MC(m1_b)) beside the copy's mirror image reported at exactly [join [lmap p $got { join $p { | } }] {; }]"
} else {
    bad "m1b: want M1.b at [join [lmap p $want { join $p { | } }] {; }] only, got [llength $m1b] errors: [join [lmap m $m1b { list [lindex $m 3] [lindex $m 1] [join [lindex $m 5] { | }] }] {; }]"
}
set ctl [lsearch -all -inline -index 0 -exact $map ctl]
set first "[lindex $MC(libdrc_kit_cells) 0] R0"
set v [lsearch -inline -regexp [split $out \n] {^case DRC [A-Z ]+ ctl:}]
if {[llength $ctl] && [llength [lsearch -all -index 2 -exact $ctl control]] == [llength $ctl]
        && [lsort -unique [lmap m $ctl { lindex $m 5 }]] eq [list [list $first]]
        && [string match "case DRC CONTROL FAIL ctl:*" $v]} {
    ok "ctl: a Metal2 square in the kit-only region is a control failure: $v"
} else {
    bad "ctl: want a control failure on $first, got [llength $ctl] errors ([join [lmap m $ctl { lrange $m 1 3 }] {; }]), verdict: $v"
}
set in [lsearch -all -inline -index 0 -exact $map in]
set where [lsort -unique [lmap m $in { list [lindex $m 1] [lindex $m 5] }]]
set rules [lsort -unique [lmap m $in { lindex $m 3 }]]
if {[llength $in] && $where eq [list {inside mc_case_in}] && [lsearch -all -not -glob $rules M1.*] eq ""} {
    ok "in: a Metal1 square inside a cell reported as mc_case_in (inside): [join $rules { }]"
} else {
    bad "in: want Metal1 errors inside mc_case_in only, got [llength $in]: [join [lmap m $in { lrange $m 1 3 }] {; }]"
}
# the rule-group cases: each as it must come out
set places [split [read_file run/libcheck/lib.place] \n]
foreach x $cases {
    lassign [drc_case_verdict $x $map $places] good msg
    if {$good} { ok $msg } else { bad $msg }
}
finish "t1 cells rebuilt; one DRC run (cells alone and in abutment arrays, kit-only control) 0 errors, errors mapped to their placements, every rule group shown by its cases; LVS match (netgen and kit deck): $CELLS"
