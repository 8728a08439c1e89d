#!/usr/bin/env tclsh
# Kit KLayout DRC on one GDS; counts the .lyrdb items.  The call (below) switches off
# density alone (--no_density), so it runs every rule group run_drc.py has on by default:
# the main deck's front end (FEOL), back end (BEOL), forbidden layers, pins, off-grid and
# angle checks, the recommended rules, and the extra-rules deck sg13g2_maximal.drc; not
# density (window fill ratios of a whole chip, not of a cell) and not antenna (off unless
# --antenna is given).  tests/cases/drc/groups.tcl holds a case just past and one just
# inside a rule of each group (tests/t1_cell.tcl), and tests/t6_faults.tcl shows that the
# call with any one group's flag added fails them.
#   tclsh scripts/drc.tcl GDS TOPCELL RUNDIR ?PLACES?
# Last line: "DRC PASS <top> (0 errors)" or "DRC FAIL <top>: N errors (rule:count ...)".
# With PLACES (the .place file of scripts/libdrc.py) every error is named by the placements
# whose frame it touches (e.g. "me_dand2_x1 R0 | sg13g2_decap_4 MX"), or when none, whose
# bounding box it touches, and their region;
# an error the report puts inside a cell (deep mode does so when the cell has it wherever
# it stands, so alone too) is named "CELL (inside)" (region inside).  RUNDIR/drc.map gets one line an
# error: {group region kind rule {x0 y0 x1 y1} {placement ...}}.  One verdict line a group
# before the last line: "DRC PASS|FAIL|CONTROL FAIL GROUP: ..." (a case group's lines start
# "case "); the run fails when a check group has an error, a control failure when the error
# lies in its control region (kit cells alone).  Case groups do not decide the exit status.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl

lassign $argv gds cell rundir places
if {$rundir eq "" || [llength $argv] > 4} { fail "usage: drc.tcl GDS TOPCELL RUNDIR ?PLACES?" }
kit_or_die
if {![file exists $gds]} { fail "no GDS to check: $gds" }
if {$places ne "" && ![file exists $places]} { fail "no placement file: $places" }
set deck $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
file delete -force $rundir
file mkdir $rundir
set py [python_exe]
# run_drc.py: every rule group but density; one worker (MC(drc_threads), at most MC_JOBS)
set cmd [list $py $deck --path=[file normalize $gds] --topcell=$cell --run_dir=[file normalize $rundir] \
    --no_density --mp=[set nt [expr {min($MC(drc_threads), [mc_jobs])}]] --density_thr=$nt]
if {[catch {exec {*}$cmd > $rundir/drc.log 2>@1} err]} {
    # run_drc.py exits non-zero when it finds errors; the .lyrdb decides
}
if {![regexp {Total DRC violations|DRC run completed|Memory Usage} [read_file $rundir/drc.log]]} {
    fail "DRC of $cell did not run (see $rundir/drc.log)"
}
set dbs [glob -nocomplain $rundir/*.lyrdb]
if {[llength $dbs] == 0} { fail "DRC did not run on $cell (no .lyrdb, see $rundir/drc.log)" }
# every <item> of the report is one error: its <category> is the rule, its <cell> where the
# report puts it, its <value>s the marker (coordinates in that cell)
set items {}
foreach db $dbs {
    foreach item [regexp -all -inline {<item>.*?</item>} [read_file $db]] {
        regexp {<category>'?([^<']*?)'?</category>} $item - rule
        set in $cell
        regexp {<cell>([^<]*)</cell>} $item - in
        set xs {}; set ys {}
        foreach {- x y} [regexp -all -inline {(-?[0-9.]+(?:[eE][-+]?[0-9]+)?),(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $item] {
            lappend xs $x; lappend ys $y
        }
        set box [expr {[llength $xs] ? [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] : {}}]
        lappend items [list $rule $in $box]
    }
}
proc tally {rules} {
    set s {}
    foreach r [lsort -unique $rules] { lappend s "$r:[llength [lsearch -all -exact $rules $r]]" }
    return [join $s " "]
}
set report $rundir/drc.report
set f [open $report w]
set all [lmap i $items { lindex $i 0 }]
foreach r [lsort -unique $all] { puts $f "$r [llength [lsearch -all -exact $all $r]]" }
puts $f "total [llength $items]"
close $f

set bad [llength $items]
if {$places ne ""} {
    # the placements, in buckets of MC(libdrc_gap) by bounding box
    set B $MC(libdrc_gap)
    set groups {}; set regions {}; set plc {}; set inside [dict create]; set bucket [dict create]
    foreach l [split [read_file $places] \n] {
        switch -- [lindex $l 0] {
            group  { dict set groups [lindex $l 1] [lindex $l 2] }
            region { lappend regions [lrange $l 1 end] }
            place {
                lassign $l - g r c o x0 y0 x1 y1 X0 Y0 X1 Y1
                set i [llength $plc]
                lappend plc [list $g $r $c $o $x0 $y0 $x1 $y1 $X0 $Y0 $X1 $Y1]
                for {set bx [expr {int(floor($X0 / $B))}]} {$bx <= int(floor($X1 / $B))} {incr bx} {
                    for {set by [expr {int(floor($Y0 / $B))}]} {$by <= int(floor($Y1 / $B))} {incr by} {
                        dict lappend bucket $bx,$by $i
                    }
                }
                if {![dict exists $inside $c] || $g ni [dict get $inside $c]} { dict lappend inside $c $g }
            }
        }
    }
    proc region_of {g r} {
        foreach reg $::regions { if {[lindex $reg 0] eq $g && [lindex $reg 1] eq $r} { return $reg } }
    }
    set eps 1e-6
    set map {}
    foreach it $items {
        lassign $it rule in box
        if {$in ne $cell} {
            # inside one of our cells: its own error, in every group that places it
            set gs [expr {[dict exists $inside $in] ? [dict get $inside $in] : {?}}]
            foreach g $gs { lappend map [list $g inside check $rule $box [list $in]] }
            continue
        }
        lassign $box mx0 my0 mx1 my1
        # the placements whose frame the marker touches, else those whose bounding box
        set near {}
        for {set bx [expr {int(floor($mx0 / $B))}]} {$bx <= int(floor($mx1 / $B))} {incr bx} {
            for {set by [expr {int(floor($my0 / $B))}]} {$by <= int(floor($my1 / $B))} {incr by} {
                if {[dict exists $bucket $bx,$by]} { lappend near {*}[dict get $bucket $bx,$by] }
            }
        }
        set near [lsort -unique -integer $near]
        foreach at {4 8} {
            set hit {}
            foreach i $near {
                lassign [lrange [lindex $plc $i] $at [expr {$at + 3}]] x0 y0 x1 y1
                if {$mx0 <= $x1 + $eps && $mx1 >= $x0 - $eps && $my0 <= $y1 + $eps && $my1 >= $y0 - $eps} {
                    lappend hit $i
                }
            }
            if {[llength $hit]} break
        }
        if {[llength $hit]} {
            lassign [lindex $plc [lindex $hit 0]] g r
            set hit [lsort -real -index 4 [lsort -real -index 5 [lmap i $hit { lindex $plc $i }]]]
            set names [lmap p $hit { concat [lindex $p 2] [lindex $p 3] }]
        } else {
            # beside no placement: the region that holds it
            set g ?; set r ?; set names {}
            foreach reg $regions {
                lassign $reg rg rr - x0 y0 x1 y1
                if {$mx0 >= $x0 - $B / 2 && $mx1 <= $x1 + $B / 2 && $my0 >= $y0 - $B / 2 && $my1 <= $y1 + $B / 2} {
                    set g $rg; set r $rr
                }
            }
        }
        set kind [expr {$r in {? inside} ? "check" : [lindex [region_of $g $r] 2]}]
        lappend map [list $g $r $kind $rule $box $names]
    }
    set f [open $rundir/drc.map w]
    foreach m $map { puts $f $m }
    close $f
    # verdicts, a group at a time
    set bad 0
    dict set groups ? check
    dict for {g role} $groups {
        set mine [lsearch -all -inline -index 0 -exact $map $g]
        if {$g eq "?" && ![llength $mine]} continue
        set pre [expr {$role eq "case" ? "case " : ""}]
        set ctl [lsearch -all -inline -index 2 -exact $mine control]
        set chk [lsearch -all -inline -index 2 -exact $mine check]
        if {$role eq "check"} { incr bad [llength $mine] }
        if {![llength $mine]} {
            set np [llength [lsearch -all -index 0 -exact $plc $g]]
            puts "${pre}DRC PASS $g: 0 errors ($np placements)"
            continue
        }
        # one line for each set of placements and region, with its rules
        foreach {what sub} [list "CONTROL FAIL" $ctl FAIL $chk] {
            if {![llength $sub]} continue
            set at [dict create]
            foreach m $sub {
                lassign $m - r - rule - names
                dict lappend at [list $r [join $names { | }]] $rule
            }
            set s {}
            dict for {k rules} $at {
                lassign $k r names
                lappend s "[expr {$names eq "" ? "no placement" : $names}] ($r): [tally $rules]"
            }
            if {[llength $s] > $MC(libdrc_show)} {
                set s [concat [lrange $s 0 $MC(libdrc_show)-1] [list "[expr {[llength $s] - $MC(libdrc_show)}] places more in [file tail $rundir]/drc.map"]]
            }
            set why [expr {$what eq "FAIL" ? "" : " in the kit-only control region"}]
            puts "${pre}DRC $what $g: [llength $sub] errors$why at [join $s {; }]"
        }
    }
}
if {$bad == 0} {
    puts "DRC PASS $cell (0 errors)"
} else {
    # the rules of the errors that count (with PLACES: those of the check groups)
    set rules [lmap i $items { lindex $i 0 }]
    if {$places ne ""} {
        set rules [lmap m $map { expr {[dict get $groups [lindex $m 0]] eq "check" ? [lindex $m 3] : [continue]} }]
    }
    puts "DRC FAIL $cell: $bad errors ([tally $rules])"
    exit 1
}
