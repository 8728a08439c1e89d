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
# Then the sign-off STA at its limit (tests/cases/blocksta/): the real block_sta.sh, from a
# patched copy of the scripts, on this run's netlist, SDC and SPEF (no flow rerun; one STA
# session per corner).  For each kind (setup; hold, a check not launched by a domino CLK;
# the precharge race) and each corner of the spec, the capture clock pin of that corner's
# worst path of the kind (read from this run's sta_<corner>.rpt and sta_<corner>.log) gets
# the clock uncertainty that moves that path's slack to -0.003 ns (the corner must fail
# naming that kind, the other corner pass) and to +0.003 ns (must pass); setup at the first
# corner also to -0.0004 ns (shown as -0.000, must fail).  Then inputs removed or garbled
# (no SPEF, a SPEF cut after half its nets, a SPEF value garbled; a session cut before its
# numbers and a garbled slack line, at each corner): must fail; the unpatched copy passes.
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

# ---- the sign-off STA at its limit -------------------------------------------------------
source $top/blocks/spine/spec.tcl
set stacases $top/tests/cases/blocksta
set stawork $top/run/tests/blocksta
# the STA_SLACK lines of a session's log: dict setup|hold|race -> slack (ns)
proc sta_slacks {log} {
    set d {}
    if {![file readable $log]} { return $d }
    foreach l [split [read_file $log] \n] {
        if {[regexp {^STA_SLACK (setup|hold|race) (\S+)$} $l - k v] && [string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}
# the paths of a report (report_checks blocks): dict sec (the ### section), start
# (startpoint), type (max|min), cpin and ccell (the capture clock pin and its cell: the
# last pin of the required-time half; "" for an output port), slack
proc rpt_paths {file} {
    set paths {}; set sec ""; set cur {}
    foreach l [split [read_file $file] \n] {
        if {[regexp {^### (.*)$} $l - sec]} { continue }
        if {[regexp {^Startpoint: (\S+)} $l - sp]} {
            if {[dict size $cur]} { lappend paths $cur }
            set cur [dict create sec $sec start $sp type "" cpin "" ccell "" slack "" half 0]
            continue
        }
        if {![dict size $cur]} continue
        if {[regexp {^Path Type: (\S+)} $l - t]} {
            dict set cur type $t
        } elseif {[regexp {\sdata arrival time\s*$} $l]} {
            dict incr cur half
        } elseif {[dict get $cur half] == 1 && [regexp {\s[v^] (\S+) \((\S+)\)\s*$} $l - pin cell]} {
            dict set cur cpin $pin; dict set cur ccell $cell
        } elseif {[regexp {^\s+(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $l - v]} {
            dict set cur slack $v
        }
    }
    if {[dict size $cur]} { lappend paths $cur }
    return [lmap p $paths { if {[dict get $p slack] eq "" || [dict get $p type] eq ""} continue; set p }]
}
# the least-slack path of a list
proc worst_path {paths} {
    set w {}
    foreach p $paths { if {![dict size $w] || [dict get $p slack] < [dict get $w slack]} { set w $p } }
    return $w
}
# one corner's part of block_sta.sh's verdict line: {PASS|FAIL|missing reasons}
proc sta_corner {out c} {
    set l [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL) block_sta }]
    set re [string map [list CORNER $c] {(?:: |; )CORNER (PASS|FAIL) setup \S* hold \S* race \S* ns \(min period [^)]*\)(?: \[([^\]]*)\])?}]
    if {![regexp $re $l - v why]} { return [list missing {}] }
    return [list $v [expr {$why eq "" ? {} : [split [string map {"; " \x01} $why] \x01]}]]
}
# one case: a copy of scripts/ tech/ blocks/ cells/LIST with PATCH (tests/cases/blocksta/,
# placeholders filled from SUBST) applied, a run folder whose views and results are this
# run's (SPEF as is, missing, truncated or garbled); runs the copy's block_sta.sh.
# Returns {rc output seconds} (rc -1: the case could not be built).
proc sta_case {name patch subst spef} {
    set d $::stawork/$name
    file delete -force $d
    file mkdir $d/root/cells $d/run/results
    foreach x {scripts tech blocks} { file copy $::top/$x $d/root/$x }
    file copy $::top/cells/LIST $d/root/cells/LIST
    if {$patch ne ""} {
        write_file $d/$patch [string map $subst [read_file $::stacases/$patch]]
        lassign [run patch -p1 --fuzz=0 -d $d/root -i $d/$patch] rc out
        if {$rc} { return [list -1 "$patch does not apply: [lastline $out]" 0] }
    }
    file link -symbolic $d/run/views $::run/views
    foreach f {6_final.v 6_final.sdc} { file link -symbolic $d/run/results/$f $::run/results/$f }
    set src $::run/results/6_final.spef
    switch -- $spef {
        asis    { file link -symbolic $d/run/results/6_final.spef $src }
        missing {}
        truncated {
            # cut before the first *D_NET of its second half: a whole SPEF, half its nets gone
            set ls [split [read_file $src] \n]
            set nets [lsearch -all -regexp $ls {^\*D_NET }]
            if {[llength $nets] < 2} { return [list -1 "$src has [llength $nets] *D_NET sections" 0] }
            write_file $d/run/results/6_final.spef [join [lrange $ls 0 [lindex $nets [expr {[llength $nets] / 2}]]-1] \n]\n
        }
        garbled {
            # the first capacitance value of the first net's *CAP section: a letter in its digits
            set ls [split [read_file $src] \n]
            set i [lsearch -regexp $ls {^\*CAP}]
            if {$i < 0 || ![regexp {^(.*\s)(\S+)$} [lindex $ls $i+1] - head v]} { return [list -1 "no *CAP value in $src" 0] }
            lset ls $i+1 "${head}x$v"
            write_file $d/run/results/6_final.spef [join $ls \n]
        }
    }
    set t0 [clock milliseconds]
    lassign [run bash $d/root/scripts/block_sta.sh $d/run spine] rc out
    return [list $rc $out [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
proc sta_limit_cases {} {
    global SPEC run
    set t0 [clock milliseconds]
    set n 0
    # the baseline: this run's STA_SLACK lines and report paths, per corner
    foreach c $SPEC(corners) {
        set sl($c) [sta_slacks $run/sta_$c.log]
        set rpt $run/sta_$c.rpt
        if {[dict size $sl($c)] != 3 || ![file readable $rpt]} { bad "blocksta: no baseline slacks at $c ($run/sta_$c.log, sta_$c.rpt): no case can be planted"; return }
        set paths [rpt_paths $rpt]
        # the domino instances: the startpoints the report's "path through <inst>/<pin>" sections name
        set dom {}
        foreach p $paths { if {[regexp {^(?:max|min) path through (\S+)/\S+$} [dict get $p sec] - i]} { lappend dom $i } }
        set dom [lsort -unique $dom]
        set racecap [lsort -unique [lmap p $paths { if {[dict get $p type] eq "min" && [dict get $p start] in $dom && [dict get $p cpin] ne ""} { dict get $p cpin } else continue }]]
        set tg($c,setup) [worst_path [lmap p $paths { if {[dict get $p type] eq "max" && [dict get $p cpin] ne ""} { set p } else continue }]]
        set tg($c,race)  [worst_path [lmap p $paths { if {[string match "precharge race*" [dict get $p sec]]} { set p } else continue }]]
        # hold: the worst min path not launched by a domino CLK whose capture clock pin
        # captures no race path (so that its plant leaves every race path as it is)
        set tg($c,hold)  [worst_path [lmap p $paths { if {[dict get $p type] eq "min" && [dict get $p cpin] ne "" && [dict get $p start] ni $dom && [dict get $p cpin] ni $racecap} { set p } else continue }]]
        foreach k {setup race hold} {
            if {![dict size $tg($c,$k)]} { bad "blocksta: no $k path with a capture clock pin in $rpt"; return }
        }
        # the report's worst setup and race paths are the log's numbers (1 ps rounding)
        foreach k {setup race} {
            if {abs([dict get $tg($c,$k) slack] - [dict get $sl($c) $k]) > 0.0006} {
                bad "blocksta: $rpt's worst $k path ([dict get $tg($c,$k) slack] ns) is not the log's $k slack [dict get $sl($c) $k] ns"; return
            }
        }
        # its exact slack: the log's for setup and race, the report's (1 ps) for hold
        foreach k {setup race} { dict set tg($c,$k) exact [dict get $sl($c) $k] }
        dict set tg($c,hold) exact [dict get $tg($c,hold) slack]
        puts "blocksta baseline $c: setup [dict get $sl($c) setup] ns (capture [dict get $tg($c,setup) cpin]), hold not launched by a domino CLK [dict get $tg($c,hold) slack] ns (from [dict get $tg($c,hold) start], capture [dict get $tg($c,hold) cpin]), race [dict get $sl($c) race] ns (capture [dict get $tg($c,race) cpin]); worst hold [dict get $sl($c) hold] ns"
    }
    set kn {setup setup hold hold race {precharge race}}
    foreach k {setup hold race} {
        set check [expr {$k eq "setup" ? "-setup" : "-hold"}]
        set u0 [expr {$k eq "setup" ? $SPEC(uncertainty_setup) : $SPEC(uncertainty_hold)}]
        foreach c $SPEC(corners) {
            set sides {fail 0.003 pass -0.003}
            # and once a slack under the report's last digit: -0.0004 ns shows as -0.000
            if {$k eq "setup" && $c eq [lindex $SPEC(corners) 0]} { lappend sides fail_subps 0.0004 }
            foreach {side delta} $sides {
                set name ${k}_${c}_$side
                set unc [format %.6f [expr {$u0 + [dict get $tg($c,$k) exact] + $delta}]]
                lassign [sta_case $name uncertainty.patch [list @CORNER@ $c @CHECK@ $check @PIN@ [dict get $tg($c,$k) cpin] @UNCERTAINTY@ $unc] asis] rc out dt
                incr n
                set got [sta_slacks $::stawork/$name/run/sta_$c.log]
                set got [expr {[dict exists $got $k] ? [dict get $got $k] : "none"}]
                set what "blocksta $name: $k at $c [format %+.4f [expr {-$delta}]] ns from its baseline ([dict get $tg($c,$k) cpin] $check uncertainty $unc): $k slack $got ns"
                set problems {}
                if {$rc < 0} { lappend problems $out }
                foreach o $SPEC(corners) {
                    lassign [sta_corner $out $o] v why
                    if {$o ne $c} {
                        if {$v ne "PASS"} { lappend problems "$o: $v $why (must pass, untouched)" }
                    } elseif {$side eq "pass"} {
                        if {$v ne "PASS"} { lappend problems "$c: $v $why (must pass)" }
                    } else {
                        if {$v ne "FAIL"} { lappend problems "$c: $v (must fail)" }
                        if {![llength [lsearch -all -glob $why "negative [dict get $kn $k] slack *"]]} { lappend problems "$c: the reasons {$why} do not name the $k" }
                        foreach w $why {
                            if {![regexp {^negative (setup|hold|precharge race) slack } $w]} { lappend problems "$c: a reason other than a negative slack: $w" }
                            if {$k eq "setup" && [regexp {^negative (hold|precharge race) } $w]} { lappend problems "$c: names $w" }
                            if {$k eq "hold" && [regexp {^negative precharge race } $w]} { lappend problems "$c: names $w (the race was not touched)" }
                        }
                    }
                }
                if {$side ne "pass" && $rc == 0} { lappend problems "exit status 0" }
                if {$side eq "pass" && $rc != 0} { lappend problems "exit status $rc" }
                # the plant hit what it aimed at: just negative or just positive (within 0.0005 ns
                # of -delta: the hold path's baseline is the report's, rounded to 1 ps)
                if {![string is double -strict $got] || abs($got + $delta) > ($side eq "fail_subps" ? 0.0001 : 0.0006)} {
                    lappend problems "$k slack $got ns is not the planted [format %+.4f [expr {-$delta}]] ns"
                }
                if {[llength $problems]} { bad "$what: [join $problems {; }] ([lindex [split $out \n] 0])" } else { ok "$what: [expr {$side eq "pass" ? "passes" : "fails"}] ([format %.1f $dt] s)" }
            }
        }
    }
    # inputs removed or garbled: every corner (SPEF) or the one corner (session) must fail
    set bads [list \
        spef_missing   {}              {} missing   all {errors in } \
        spef_truncated {}              {} truncated all {driven nets without parasitics} \
        spef_garbled   {}              {} garbled   all {errors in } \
    ]
    foreach c $SPEC(corners) {
        lappend bads report_truncated_$c truncated.patch [list @CORNER@ $c] asis $c {no setup slack} \
                     slack_garbled_$c    garbled.patch   [list @CORNER@ $c] asis $c {unreadable setup slack}
    }
    foreach {name patch subst spef where want} $bads {
        lassign [sta_case $name $patch $subst $spef] rc out dt
        incr n
        set problems {}
        if {$rc <= 0} { lappend problems [expr {$rc < 0 ? $out : "exit status 0"}] }
        foreach o $SPEC(corners) {
            lassign [sta_corner $out $o] v why
            if {$where eq "all" || $where eq $o} {
                if {$v ne "FAIL" || ![llength [lsearch -all -glob $why "*$want*"]]} { lappend problems "$o: $v {$why} (must fail on \"$want\")" }
            } elseif {$v ne "PASS"} { lappend problems "$o: $v {$why} (must pass, untouched)" }
        }
        if {[llength $problems]} { bad "blocksta $name: [join $problems {; }]" } else { ok "blocksta $name: fails ([string range [lindex [split $out \n] 0] 0 200]...) ([format %.1f $dt] s)" }
    }
    # the copy itself, unpatched: must pass (the cases above differ from it by their plant alone)
    lassign [sta_case unchanged "" {} asis] rc out dt
    incr n
    if {$rc != 0} { bad "blocksta unchanged copy: [lindex [split $out \n] 0]" } else { ok "blocksta unchanged copy passes ([format %.1f $dt] s)" }
    puts "blocksta: $n STA runs in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}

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
    sta_limit_cases
}
finish "t5 spine block routed, STA at tt and ss (and each kind at each corner at its limit), constraints = spec, DRC 0, LVS match"
