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
#              netgen, and schematic-side CDLs (W and L each +-1.1 %, just past netgen's
#              1 %, and +-0.9 %, just inside it; A/B swap, VDD/VSS swap) against the real
#              layout with netgen and with the kit's KLayout deck
#   portswap   every cell of cells/LIST, the rows of tests/fixtures/c-portswap (issue 22):
#              two ports exchanged in the .subckt line of the schematic or the layout
#              netlist -> both LVS scripts on their own (port order against cells/LIST)
#   symbol     two data-input pins exchanged in schematics/CELL.sym (a scratch copy of the
#              tree, one cell) -> make check
#   drcflags   the kit DRC call of scripts/drc.tcl with one rule group switched off (a copy
#              patched with the deliberate test bug tests/cases/faults/drc_FLAG.patch, FLAG
#              each of --no_feol --no_beol --no_offgrid --no_angle --no_recommended
#              --disable_extra_rules --precheck_drc) on a GDS of the rule-group cases alone
#              (tests/drccases.tcl) -> the case just past a rule of that group gives no error
#              and the suite fails; the unpatched call on the same GDS judges every case right
# The views of a faulty .mag come from a copy of scripts/views.tcl with the deliberate test
# bug tests/cases/faults/no_magic_drc.patch applied (its Magic DRC gate removed).
source [file join [file dirname [info script]] lib.tcl]
source $top/tests/drccases.tcl
cd $top
set base0 $top/run/faults
file delete -force $base0
file mkdir $base0
set rc_magic $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

proc caught {what check rc out} {
    if {$rc == 0} { bad "$what passed $check: [lastline $out]" } else { ok "$what caught by $check: [lastline $out]" }
}
# The views of a faulty copy come from a copy of scripts/views.tcl (and tech/params.tcl,
# which it sources) in run/faults/patched/, with the deliberate test bug
# tests/cases/faults/no_magic_drc.patch applied: its Magic DRC gate removed, so that the
# check under test is the one that judges the fault.  The product's views.tcl has no such
# switch.  A patch that does not apply exactly (--fuzz=0) fails the run.
set patched $base0/patched
set patch_ok 0
proc patch_views {} {
    global top patched patch_ok
    file mkdir $patched/scripts $patched/tech
    file copy -force $top/scripts/views.tcl $patched/scripts/views.tcl
    file copy -force $top/tech/params.tcl $patched/tech/params.tcl
    set p $top/tests/cases/faults/no_magic_drc.patch
    if {![file exists $p]} { bad "no $p"; return }
    lassign [run patch -p1 --fuzz=0 --batch --forward --no-backup-if-mismatch -d $patched -i $p] rc out
    set v [read_file $patched/scripts/views.tcl]
    if {$rc} {
        bad "tests/cases/faults/no_magic_drc.patch does not apply to scripts/views.tcl: [join [split [string trim $out] \n] { | }]"
    } elseif {$v eq [read_file $top/scripts/views.tcl] || ![string match "*puts \"test bug: Magic DRC finds*" $v]} {
        bad "tests/cases/faults/no_magic_drc.patch applied but left no gate-less copy of scripts/views.tcl"
    } else {
        set patch_ok 1
        ok "tests/cases/faults/no_magic_drc.patch applies to a copy of scripts/views.tcl (run/faults/patched/)"
    }
}
patch_views

# a copy of the cell's .mag with its FAULT(name) planted (one box erased, or a list of
# edits: tests/fault_mag.tcl), and its views by the patched copy of views.tcl
proc mag_fault {name} {
    global c base top rc_magic FAULT env patched patch_ok
    if {!$patch_ok} { bad "$c $name: no views of the faulty copy: the views.tcl copy is not patched"; return "" }
    set d $base/$name
    file mkdir $d/mag $d/views
    file copy $top/cells/$c.mag $d/mag/$c.mag
    lassign [run env FAULT_DIR=$d/mag CELL=$c FAULT_BOX=$FAULT($name) \
        magic -dnull -noconsole -rcfile $rc_magic $top/tests/fault_mag.tcl] rc out
    if {![regexp {fault: (erased|painted)} $out] || [regexp -line {^error:} $out]} { bad "$c $name: could not plant the fault: [lastline $out]"; return "" }
    lassign [run env MAGDIR=$d/mag CELL=$c RUNDIR=$d/views TOP=$patched \
        magic -dnull -noconsole -rcfile $rc_magic $patched/scripts/views.tcl] rc out
    if {![regexp "views: $c done" $out]} { bad "$c $name: no views of the faulty copy: [lastline $out]"; return "" }
    set m [lsearch -inline -regexp [split $out \n] {^test bug: Magic DRC}]
    puts "     $c $name: [expr {$m ne "" ? "Magic DRC flags the faulty copy, its views made by the patched copy ([string range $m 10 end])" : "the faulty copy is clean in Magic DRC"}]"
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

# drcflags: the kit DRC call with each rule group's flag added in turn (one DRC run a flag on
# the rule-group cases' GDS, and one of the unpatched call), tests/drccases.tcl
foreach r [drc_flag_check $base0/drcflags [lindex $CELLS 0]] {
    lassign $r good msg
    if {$good} { ok "drcflags: $msg" } else { bad "drcflags: $msg" }
}

# c-portswap (issue 22; tests/fixtures/c-portswap/README.md): two ports exchanged in the
# .subckt line of a netlist must fail LVS, each LVS script on its own, on every cell of
# cells/LIST: row 1 two data inputs exchanged in the schematic netlist (run/CELL/CELL.cdl),
# row 2 two outputs exchanged there (a one-output cell: the output and the clock), row 3 two
# data inputs exchanged in the layout netlist (run/CELL/CELL.lvs.spice), row 4 unchanged.
# netgen (scripts/lvs.sh) reads both netlists: FAIL FAIL FAIL PASS.  The kit deck
# (scripts/lvs_kit.tcl) reads the GDS and the CDL: FAIL FAIL, row 3 not its input (its
# layout side is the GDS, whose labels carry names and no order), PASS.
# make_case.sh: the shared case set's (../shared/cases/c-portswap) when present, else the
# copy in tests/fixtures/c-portswap.
set shared [file normalize $top/../shared/cases/c-portswap/make_case.sh]
set fixture $top/tests/fixtures/c-portswap/make_case.sh
if {[file exists $shared]} {
    set mk $shared
    set same [expr {[file exists $fixture] && [read_file $shared] eq [read_file $fixture]}]
    puts "     portswap: make_case.sh of the shared case set, $shared ([expr {$same ? "the same as" : "NOT the same as"}] tests/fixtures/c-portswap/make_case.sh)"
} else {
    set mk $fixture
    puts "     portswap: make_case.sh of tests/fixtures/c-portswap (no $shared)"
}
if {![file exists $mk]} { bad "portswap: no make_case.sh ($mk)" }
# the verdict of one LVS script: PASS, or FAIL and the exchanged pair its port-order reason names
proc ps_verdict {out} {
    set v [lsearch -inline -regexp [split $out \n] {^K?LVS (PASS|FAIL) }]
    if {[regexp {^K?LVS PASS } $v]} { return [list PASS $v] }
    if {[regexp {: port order of \.subckt \S+ in (\S+): (\S+) and (\S+) exchanged \(} $v - f p q]} { return [list FAIL $v $f $p $q] }
    return [list OTHER [expr {$v ne "" ? $v : [lastline $out]}]]
}
foreach c $CELLS {
    if {![file exists $mk]} break
    lassign [run tclsh scripts/cell.tcl $c -ifstale] rc out
    if {$rc} { bad "portswap $c: no views: [lastline $out]"; continue }
    set info [cell_info $c]
    set ins [dict get $info inputs]
    set outs [dict get $info output]
    set clk [dict get $info clock]
    set inpair [expr {[llength $ins] >= 2 ? [lrange $ins 0 1] : [list [lindex $ins 0] $clk]}]
    set outpair [expr {[llength $outs] >= 2 ? [lrange $outs 0 1] : [list [lindex $outs 0] $clk]}]
    set d $base0/portswap/$c
    file mkdir $d
    set inwhat [expr {[llength $ins] >= 2 ? "[join $inpair { and }]" : "[lindex $inpair 0] (its one data input) and $clk (the clock)"}]
    set outwhat [expr {[llength $outs] >= 2 ? "[join $outpair { and }] (outputs)" : "[lindex $outpair 0] (its one output) and $clk (the clock)"}]
    foreach {row file pair what} [list \
        1 cdl       $inpair  "$inwhat exchanged in the schematic netlist" \
        2 cdl       $outpair "$outwhat exchanged in the schematic netlist" \
        3 lvs.spice $inpair  "$inwhat exchanged in the layout netlist" \
        4 {}        {}       "unchanged"] {
        set lay $top/run/$c/$c.lvs.spice
        set sch $top/run/$c/$c.cdl
        if {$file ne ""} {
            lassign $pair p q
            set src $top/run/$c/$c.$file
            set dst $d/row$row.$c.$file
            lassign [run bash $mk $src $c $p $q $dst] rc out
            if {[catch {subckt_ports $src $c} was]} { bad "portswap $c row $row: $was"; continue }
            set want [lmap x $was { expr {$x eq $p ? $q : $x eq $q ? $p : $x} }]
            if {$rc || [catch {subckt_ports $dst $c} got] || $got ne $want} {
                bad "portswap $c row $row: make_case.sh did not exchange $p and $q in $src: [lastline $out]"
                continue
            }
            if {$file eq "cdl"} { set sch $dst } else { set lay $dst }
        }
        lassign [run sh scripts/lvs.sh $lay $sch $c $d/row$row.netgen] rc out
        set n [ps_verdict $out]
        if {$row == 3} {
            set k [list n/a "not its input: the kit deck reads the GDS"]
        } else {
            lassign [run tclsh scripts/lvs_kit.tcl run/$c/$c.gds $sch $c $d/row$row.klvs] rc out
            set k [ps_verdict $out]
        }
        set says {}
        set wrong {}
        foreach {tool v} [list netgen $n "kit deck" $k] {
            lassign $v got line f a b
            if {$got eq "FAIL"} {
                lappend says "$tool FAIL (port order: $a and $b exchanged in [file tail $f])"
            } elseif {$got eq "n/a"} {
                lappend says "$tool n/a ($line)"
            } else { lappend says "$tool $got" }
            set expect [expr {$row == 4 ? "PASS" : ($row == 3 && $tool eq "kit deck") ? "n/a" : "FAIL"}]
            if {$got ne $expect || ($got eq "FAIL" && !([lsort [list $a $b]] eq [lsort $pair] && $f eq ($file eq "cdl" ? $sch : $lay)))} {
                lappend wrong "$tool: want $expect[expr {$expect eq "FAIL" ? " on the port order of $p and $q" : ""}], got: $line"
            }
        }
        set msg "portswap $c row $row ($what): [join $says {, }]"
        if {[llength $wrong]} { bad "$msg; [join $wrong {; }]" } else { ok $msg }
    }
}

# the schematic symbol lists two data inputs in another order (their pin lines exchanged in
# schematics/CELL.sym), so the CDL that make cell writes starts with them exchanged: make
# check must fail (both LVS on the port order).  In a scratch copy of the tree
# (run/faults/symtree), on the cell of cells/LIST with the most data inputs (one make check
# costs a whole kit DRC run); make cell runs first on the unchanged symbol, so make check
# must also see that the edited symbol makes the views stale.
set sc [lindex $CELLS 0]
foreach c $CELLS { if {[llength [dict get [cell_info $c] inputs]] > [llength [dict get [cell_info $sc] inputs]]} { set sc $c } }
set sins [dict get [cell_info $sc] inputs]
set pair [expr {[llength $sins] >= 2 ? [lrange $sins 0 1] : [list [lindex $sins 0] [dict get [cell_info $sc] clock]]}]
lassign $pair p q
set st $base0/symtree
scratch_tree $st
lassign [run make -s -C $st cell C=$sc] rc out
if {$rc || ![regexp -line "^CELL PASS $sc" $out]} {
    bad "symbol $sc: make cell on the unchanged copy failed: [lastline $out]"
} else {
    after 1100
    set sym $st/schematics/$sc.sym
    set lines [split [read_file $sym] \n]
    set ip [lsearch -regexp $lines "^B .*\\{name=${p}( |\\})"]
    set iq [lsearch -regexp $lines "^B .*\\{name=${q}( |\\})"]
    if {$ip < 0 || $iq < 0} {
        bad "symbol $sc: no pin lines of $p and $q in schematics/$sc.sym"
    } else {
        set lp [lindex $lines $ip]
        set lines [lreplace $lines $ip $ip [lindex $lines $iq]]
        set lines [lreplace $lines $iq $iq $lp]
        write_file $sym [join $lines \n]
        lassign [run make -s -C $st check C=$sc] rc out
        set first [lindex [split [read_file $st/run/$sc/$sc.cdl] \n] 0]
        set ls [split $out \n]
        set n [lsearch -inline -regexp $ls "^LVS (PASS|FAIL) $sc"]
        set k [lsearch -inline -regexp $ls "^KLVS (PASS|FAIL) $sc"]
        set pat "*: port order of .subckt $sc in */run/$sc/$sc.cdl: $q and $p exchanged (*"
        if {$rc == 0 || [regexp -line "^CHECK PASS" $out] || ![regexp -line "^CHECK FAIL $sc$" $out]
                || ![string match "LVS FAIL $pat" $n] || ![string match "KLVS FAIL $pat" $k]} {
            bad "symbol $sc: pins $p and $q exchanged in schematics/$sc.sym (CDL '$first'): make check rc=$rc, want CHECK FAIL on the port order in both LVS, got: $n | $k | [lsearch -inline -regexp $ls {^CHECK }]"
        } else {
            ok "symbol $sc: pins $p and $q exchanged in schematics/$sc.sym, CDL '$first': make check fails: [lsearch -inline -regexp $ls {^CHECK }]; $n; $k"
        }
    }
}

# LVS verdicts on the written cases: a property error fails like a topology error
lassign [run bash tests/cases/lvs/run.sh $base0/lvs_cases] rc out
foreach l [split $out \n] { if {[regexp {^(ok|BAD) } $l]} { puts "     $l" } }
if {$rc} { bad "lvs cases: [lastline $out]" } else { ok "lvs cases: [lastline $out]" }
finish "t6 every planted fault caught"
