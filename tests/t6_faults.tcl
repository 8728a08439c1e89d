# Test 6: planted faults, each made on a copy by this script; each must make the check that
# should catch it FAIL.  A fault that passes fails the run.  Every cell of cells/LIST with a
# fault file tests/cases/faults/CELL.tcl gets the faults that file places (FAULT(name)):
#   m1space  Metal1 spacing below the rule           -> kit DRC (M1.b)
#   m1b      M1.b boundary (tests/cases/drc/m1b.tcl): a gap one grid step under the rule
#            -> M1.b, a gap exactly at the rule -> 0 errors; in the same DRC run as m1space
#   contact  the only contact of a node removed      -> LVS
#   inner    an inner series node cut                -> LVS, post-extraction function
#            (char/run.tcl -only func) and the equation check (func/run.tcl)
#   swap     a list of edits (tests/fault_mag.tcl) that rewires gates, e.g. the user's
#            fault of me_g1new_x1 (issue 7): g_{i+3} and g_i swapped -> LVS and the
#            equation check (func/run.tcl) on the faulty copy's extraction
#   lefpin   a LEF pin moved off its shape           -> LEF-versus-GDS pin check
#   lvs cases  tests/cases/lvs/run.sh (once): layout-side netlists (a width and a keeper
#              length off by a property only, a device missing, A and B swapped) against
#              netgen, and schematic-side CDLs (width +0.5 % and +1.5 %, A/B swap, VDD/VSS
#              swap) against the real layout with netgen and with the kit's KLayout deck
source [file join [file dirname [info script]] lib.tcl]
cd $top
set base0 $top/run/faults
file delete -force $base0
file mkdir $base0
set rc_magic $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

proc caught {what check rc out} {
    if {$rc == 0} { bad "$what passed $check: [lastline $out]" } else { ok "$what caught by $check: [lastline $out]" }
}
# a copy of the cell's .mag with its FAULT(name) planted (one box erased, or a list of
# edits: tests/fault_mag.tcl), and its views (Magic's own DRC gate off:
# the check under test must be the one that catches the fault)
proc mag_fault {name} {
    global c base top rc_magic FAULT env
    set d $base/$name
    file mkdir $d/mag $d/views
    file copy $top/cells/$c.mag $d/mag/$c.mag
    lassign [run env FAULT_DIR=$d/mag CELL=$c FAULT_BOX=$FAULT($name) \
        magic -dnull -noconsole -rcfile $rc_magic $top/tests/fault_mag.tcl] rc out
    if {![regexp {fault: (erased|painted)} $out] || [regexp -line {^error:} $out]} { bad "$c $name: could not plant the fault: [lastline $out]"; return "" }
    lassign [run env MAGDIR=$d/mag MC_FAULT_NO_MAGIC_DRC=1 CELL=$c RUNDIR=$d/views TOP=$top \
        magic -dnull -noconsole -rcfile $rc_magic $top/scripts/views.tcl] rc out
    if {![regexp "views: $c done" $out]} { bad "$c $name: no views of the faulty copy: [lastline $out]"; return "" }
    if {[file size $d/mag/$c.mag] == [file size $top/cells/$c.mag] && [read_file $d/mag/$c.mag] eq [read_file $top/cells/$c.mag]} {
        bad "$c $name: the copy is unchanged"; return ""
    }
    return $d/views
}

# the equation check on a faulty copy's extraction must fail on its function (EQ FAIL)
proc eq_check {name v} {
    global c base
    lassign [run tclsh func/run.tcl $c -corners tt -netlist $v/$c.cap.spice -out $base/$name/func] rc out
    set f [lsearch -inline -regexp [split $out \n] {^EQ (PASS|FAIL)}]
    caught "$c $name" "the equation check" $rc [expr {$f ne "" ? $f : [lastline $out]}]
    if {$rc && ![string match "EQ FAIL*" $f]} { bad "$c $name: func/run.tcl failed but not on the function: [lastline $out]" }
}
proc tally {rules} {
    set s {}
    foreach r [lsort -unique $rules] { lappend s "$r:[llength [lsearch -all -exact $rules $r]]" }
    return [join $s " "]
}

# m1space: a Metal1 bar under M1.b added to the cell's GDS, and the M1.b boundary cases
# (tests/cases/drc/m1b.tcl) beside it in the same GDS, so one kit DRC run judges them all
proc m1space_fault {} {
    global c base top MC FAULT env
    source $top/tests/cases/drc/m1b.tcl
    set d $base/m1space
    file mkdir $d
    set json $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
    if {![regexp {"M1_b":\s*([0-9.]+)} [read_file $json] - kit_m1b] || $kit_m1b != $MC(m1_b)} {
        bad "m1b: MC(m1_b) $MC(m1_b) is not the kit deck's M1_b ([expr {[info exists kit_m1b] ? $kit_m1b : "not found"}] in $json)"
    }
    lassign $FAULT(m1space) - x0 y0 x1 y1
    set rects [list $x0 $y0 $x1 $y1]
    set win {}
    lassign $DRC_BAR bw bl
    foreach {name k x y want} $DRC_CASES {
        set gap [expr {$MC(m1_b) + $k * $MC(grid)}]
        set xr [expr {$x + $bw + $gap}]
        lappend rects $x $y [expr {$x + $bw}] [expr {$y + $bl}] $xr $y [expr {$xr + $bw}] [expr {$y + $bl}]
        dict set win $name [list [expr {$x - 1}] [expr {$xr + $bw + 1}] $want [format %.3f $gap]]
    }
    lassign [run [python_exe] tests/fault_gds.py run/$c/$c.gds $d/$c.gds $c 8 0 {*}$rects] rc out
    if {$rc} { bad "$c m1space: could not plant: $out"; return }
    lassign [run tclsh scripts/drc.tcl $d/$c.gds $c $d/drc] rc out
    # each error of the run goes to the case whose x range holds it, or to the cell
    set found [dict create cell {}]
    foreach n [dict keys $win] { dict set found $n {} }
    foreach f [glob -nocomplain $d/drc/*.lyrdb] {
        foreach item [regexp -all -inline {<item>.*?</item>} [read_file $f]] {
            if {![regexp {<category>'?([^<']*?)'?</category>} $item - rule]} continue
            if {![regexp {<value>[^(<]*\(([-0-9.eE]+),} $item - ex]} { set ex -1e9 }
            set r cell
            dict for {n w} $win { if {$ex >= [lindex $w 0] && $ex <= [lindex $w 1]} { set r $n } }
            dict lappend found $r $rule
        }
    }
    set cr [dict get $found cell]
    if {$rc == 0 || "M1.b" ni $cr} {
        bad "$c m1space passed DRC or not on M1.b in the cell: [lastline $out]"
    } else { ok "$c m1space caught by DRC: [tally $cr]" }
    foreach {n w} $win {
        lassign $w - - want gap
        set rules [dict get $found $n]
        if {$want eq "FAIL"} {
            if {[llength $rules] && [lsort -unique $rules] eq "M1.b"} {
                ok "$c $n: Metal1 gap $gap (M1.b $MC(m1_b)) caught by DRC: [tally $rules]"
            } else { bad "$c $n: Metal1 gap $gap (M1.b $MC(m1_b)) not caught on M1.b alone: [tally $rules]" }
        } elseif {[llength $rules]} {
            bad "$c $n: Metal1 gap $gap (M1.b $MC(m1_b)) gave errors: [tally $rules]"
        } else { ok "$c $n: Metal1 gap $gap (M1.b $MC(m1_b)): 0 errors" }
    }
}

foreach c $CELLS {
    set ff $top/tests/cases/faults/$c.tcl
    if {![file exists $ff]} { puts "     $c: no fault file tests/cases/faults/$c.tcl"; continue }
    array unset FAULT
    source $ff
    set base $base0/$c
    file mkdir $base
    puts "     $c: faults [lsort [array names FAULT]]"
    lassign [run tclsh scripts/cell.tcl $c -ifstale] rc out
    if {$rc} { bad "$c: no views to plant faults in: [lastline $out]"; continue }

    # m1space -> DRC, with the M1.b boundary cases beside the cell in the same GDS and run
    if {[info exists FAULT(m1space)]} { m1space_fault }

    # contact -> LVS
    if {[info exists FAULT(contact)] && [set v [mag_fault contact]] ne ""} {
        lassign [run sh scripts/lvs.sh $v/$c.lvs.spice run/$c/$c.cdl $c $base/contact/lvs] rc out
        caught "$c contact" LVS $rc $out
    }

    # inner -> LVS, post-extraction function (char) and the equation check
    if {[info exists FAULT(inner)] && [set v [mag_fault inner]] ne ""} {
        lassign [run sh scripts/lvs.sh $v/$c.lvs.spice run/$c/$c.cdl $c $base/inner/lvs] rc out
        caught "$c inner" LVS $rc $out
        lassign [run tclsh char/run.tcl $c -corners tt -only func -netlist $v/$c.cap.spice -out $base/inner/char] rc out
        set f [lsearch -inline -regexp [split $out \n] {^FUNC (PASS|FAIL)}]
        caught "$c inner" "post-extraction function" $rc [expr {$f ne "" ? $f : $out}]
        if {$rc && ![string match "FUNC FAIL*" $f]} { bad "$c inner: char failed but not on function: [lastline $out]" }
        eq_check inner $v
    }

    # swap (a list of edits) -> LVS and the equation check
    if {[info exists FAULT(swap)] && [set v [mag_fault swap]] ne ""} {
        lassign [run sh scripts/lvs.sh $v/$c.lvs.spice run/$c/$c.cdl $c $base/swap/lvs] rc out
        caught "$c swap" LVS $rc $out
        eq_check swap $v
    }

    # lefpin -> LEF-versus-GDS pin check (the committed LEF, else the regenerated one)
    if {[info exists FAULT(lefpin)]} {
        set d $base/lefpin
        file mkdir $d
        lassign $FAULT(lefpin) pin dx
        set lef [read_file [expr {[file exists lef/$c.lef] ? "lef/$c.lef" : "run/$c/$c.lef"}]]
        set in 0; set outl {}
        foreach l [split $lef \n] {
            if {[regexp "^\\s*PIN $pin\\s*$" $l]} { set in 1 }
            if {[regexp "^\\s*END $pin\\s*$" $l]} { set in 0 }
            if {$in && [regexp {^(\s*RECT\s+)([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)(.*)$} $l - pre a b cc dd post]} {
                set l [format "%s%.3f %.3f %.3f %.3f%s" $pre [expr {$a+$dx}] $b [expr {$cc+$dx}] $dd $post]
            }
            lappend outl $l
        }
        write_file $d/$c.lef [join $outl \n]
        if {[read_file $d/$c.lef] eq $lef} { bad "$c lefpin: could not plant" } else {
            lassign [run [python_exe] scripts/pincheck.py $d/$c.lef run/$c/$c.gds $c] rc out
            caught "$c lefpin" "pin check" $rc $out
        }
    }
}

# LVS verdicts on the written cases: a property error fails like a topology error
lassign [run bash tests/cases/lvs/run.sh $base0/lvs_cases] rc out
foreach l [split $out \n] { if {[regexp {^(ok|BAD) } $l]} { puts "     $l" } }
if {$rc} { bad "lvs cases: [lastline $out]" } else { ok "lvs cases: [lastline $out]" }
finish "t6 every planted fault caught"
