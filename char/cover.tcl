#!/usr/bin/env tclsh
# char/cover.tcl: the cover that -points replay simulates, written into a record of worst
# members.
#   tclsh char/cover.tcl CELL -from DIR ?-corners tt,ss? ?-record DIR?
# DIR is the OUT of `char/run.tcl CELL -points replay` run on a record WITHOUT a cover, so
# that it simulated every recorded winner at every table point (DIR/<corner>/results.tcl,
# its `vals`: set -> I -> J -> member -> values).  At each point and set this chooses a few
# of those members, greedily (the member that gives the most values first), such that every
# table value of that point and set is given by one of them within MC(char_replay_tol_pct)
# percent BELOW the worst of all winners (never above: the worst is the largest), and writes
# them as `replay` lines into RECORD/CELL_<corner>.worst (default lib/).  The winners are
# left as they are; -points replay then simulates the cover alone (char/README.md).
source [file join [file dirname [info script]] lib.tcl]
set cell [lindex $argv 0]
if {$cell eq "" || [string match -* $cell]} { ch::die "usage: tclsh char/cover.tcl CELL -from DIR ?-corners tt,ss? ?-record DIR?" }
array set opt {from "" corners "" record ""}
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -from { set opt(from) $v }
        -corners { set opt(corners) $v }
        -record { set opt(record) $v }
        default { ch::die "usage: tclsh char/cover.tcl CELL -from DIR ?-corners tt,ss? ?-record DIR?" }
    }
}
ch::load_params
ch::cell_cfg $cell
if {$opt(from) eq ""} { ch::die "-from DIR (a -points replay run of $cell) is needed" }
if {$opt(record) eq ""} { set opt(record) [file join $ch::root lib] }
set tol [expr {$MC(char_replay_tol_pct) / 100.0}]
foreach corner [expr {$opt(corners) eq "" ? $MC(corners) : [split $opt(corners) ,]}] {
    set rf [file join $opt(record) ${cell}_$corner.worst]
    if {[catch {ch::read_worst $rf} rec]} { ch::die $rec }
    if {[dict size [dict get $rec replay]]} { ch::die "$rf has a cover already: the run in $opt(from) simulated it, not every winner" }
    set f [file join $opt(from) $corner results.tcl]
    if {![file readable $f]} { ch::die "no $f" }
    source $f
    if {![dict exists $RES vals] || [dict get $RES netlist] ne [dict get $rec netlist]} {
        ch::die "$f is not a -points replay run on the netlist of $rf"
    }
    # table keys of each set: eval O,cr_Q; pre O,cf_Q; data,P P,O,Q -> the member's value name O,Q
    set keys {}
    foreach k [dict keys [dict get $rec who]] {
        set w [split $k ,]
        if {[lindex $w end] in {su ho}} continue
        if {[llength $w] == 2} {
            set sn [expr {[string match cr_* [lindex $w 1]] ? "eval" : "pre"}]
            dict lappend keys $sn [list $k [lindex $w 0],[string range [lindex $w 1] 3 end]]
        } else {
            dict lappend keys data,[lindex $w 0] [list $k [lindex $w 1],[lindex $w 2]]
        }
    }
    set cover {}; set nw 0; set nc 0
    dict for {sn ijm} [dict get $RES vals] {
        dict for {i jm} $ijm {
            dict for {j mr} $jm {
                # the worst of every value over the winners simulated here, which must be
                # the recorded winner's (the replay reproduces the full run)
                set need {}
                foreach kq [dict get $keys $sn] {
                    lassign $kq k q
                    set t ""
                    dict for {m r} $mr { if {[dict exists $r $q] && ($t eq "" || [dict get $r $q] > $t)} { set t [dict get $r $q] } }
                    set w [dict get $rec who $k $i $j]
                    if {$t eq "" || ![dict exists $mr $w $q] || [dict get $mr $w $q] != $t} {
                        ch::die "$corner $k ($i,$j): the recorded winner [list $w] is not the worst of the run in $opt(from)"
                    }
                    dict set need $q $t
                }
                set ms [dict keys $mr]
                incr nw [llength $ms]
                set c {}
                while {[dict size $need]} {
                    set best ""; set bn 0
                    foreach m $ms {
                        set n 0
                        dict for {q t} $need { if {[dict exists $mr $m $q] && [dict get $mr $m $q] >= $t - $tol * abs($t)} { incr n } }
                        if {$n > $bn} { set best $m; set bn $n }
                    }
                    lappend c $best
                    dict for {q t} $need { if {[dict exists $mr $best $q] && [dict get $mr $best $q] >= $t - $tol * abs($t)} { dict unset need $q } }
                }
                incr nc [llength $c]
                dict set cover $sn $i $j $c
            }
        }
    }
    dict set rec replay $cover
    dict set rec capwho [dict get $rec cap]
    ch::write_worst $rf $cell $corner all $rec
    puts "cover $cell $corner: $nc members at the table points, of $nw winners (within $MC(char_replay_tol_pct) % below each worst); written into $rf"
}
