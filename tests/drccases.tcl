# The DRC rule-group cases, shared by tests/t1_cell.tcl (in the library's one DRC run) and
# tests/t6_faults.tcl (the call with a rule group switched off): the project's cases of
# tests/cases/drc/groups.tcl and the c-feol rows (issue 30): tests/fixtures/c-feol/cases.tsv
# and, when it is beside the clone, ../shared/cases/c-feol/cases.tsv (a row in both runs
# once).  Each case is a case group of scripts/libdrc.py: a renamed copy of a library cell
# with the case's shapes, alone.  Needs tests/lib.tcl sourced first.
source $top/tests/cases/drc/groups.tcl

# c-feol: the spacing rule of a planted layer {layer datatype} -> {rule MC key}
set CFEOL_RULES {{5 0} {Gat.b gat_b} {8 0} {M1.b m1_b} {10 0} {M2.b m2_b}}

# the c-feol rows: a list of {name src row}, src the tables that hold the row, the row a
# dict of the table's columns
proc cfeol_rows {} {
    global top
    set out {}
    set seen {}
    set fixture $top/tests/fixtures/c-feol/cases.tsv
    set shared [file normalize $top/../shared/cases/c-feol/cases.tsv]
    foreach {src f} [list fixture $fixture shared $shared] {
        if {![file exists $f]} {
            if {$src eq "fixture"} { error "no $f" }
            continue
        }
        set lines [lsearch -all -inline -not -regexp [split [read_file $f] \n] {^\s*(#|$)}]
        set head [lmap c [split [lindex $lines 0] \t] { string trim $c }]
        if {$head ne {case cell layer datatype box1 box2 expect}} { error "$f: header '$head', want case cell layer datatype box1 box2 expect" }
        foreach l [lrange $lines 1 end] {
            set cols [lmap c [split $l \t] { regsub -all {\s+} [string trim $c] " " }]
            if {[llength $cols] != 7} { error "$f: not 7 tab-separated columns: $l" }
            set key [join $cols \t]
            if {[set i [lsearch -exact $seen $key]] >= 0} {
                lset out $i 1 [concat [lindex $out $i 1] $src]
                continue
            }
            lappend seen $key
            set row [dict create]
            foreach k $head v $cols { dict set row $k $v }
            set name cfeol_[dict get $row case]
            if {$name in [lmap r $out { lindex $r 0 }]} { append name _$src }
            lappend out [list $name $src $row]
        }
    }
    return $out
}

# every case: a list of dicts {name group case rule expect what cell shapes}
proc drc_cases {first} {
    global CFEOL_RULES MC
    set out {}
    foreach c [drcg_cases] {
        lassign $c group case rule expect what shapes
        lappend out [dict create name ${group}_$case group $group case $case rule $rule expect $expect \
            what $what cell $first shapes $shapes]
    }
    foreach r [cfeol_rows] {
        lassign $r name src row
        dict with row {
            if {![regexp {^[A-Za-z0-9_]+$} $case]} { error "c-feol: case name '$case' is not letters, digits and _" }
            if {$cell ni [lib_cells]} { error "c-feol $case: $cell is not a library cell" }
            set ld [list $layer $datatype]
            if {![dict exists $CFEOL_RULES $ld]} { error "c-feol $case: no spacing rule known for layer $layer/$datatype" }
            lassign [dict get $CFEOL_RULES $ld] rule key
            if {[llength $box1] != 4 || [llength $box2] != 4} { error "c-feol $case: a box is not x0 y0 x1 y1" }
            lassign $box1 a0 b0 a1 b1
            lassign $box2 c0 d0 c1 d1
            # the boxes' distance (euclidean, as the kit's space check measures)
            set dx [expr {max(0, max($c0 - $a1, $a0 - $c1))}]
            set dy [expr {max(0, max($d0 - $b1, $b0 - $d1))}]
            set s [expr {hypot($dx, $dy)}]
            set short [expr {$s < $MC($key) - 1e-9}]
            if {$expect ni {FAIL PASS} || $short != ($expect eq "FAIL")} {
                error "c-feol $case: spacing [format %.3f $s] against $rule $MC($key) does not give $expect"
            }
            set d [dict create name $name group c-feol case $case rule $rule expect $expect cell $cell \
                what "[join $src { and }] row: two $layer/$datatype boxes [format %.3f $s] apart ($rule $MC($key))" \
                shapes [list [list $layer $datatype {*}$box1] [list $layer $datatype {*}$box2]]]
        }
        lappend out $d
    }
    return $out
}

# the case groups for scripts/libdrc.py's spec (scripts/check.tcl -cases)
proc drc_case_spec {cases} {
    global top
    set s ""
    foreach c $cases {
        set n [dict get $c name]
        set cell [dict get $c cell]
        append s "group $n case alone\ncell mc_case_$n $top/run/$cell/$cell.gds $cell\n"
        foreach sh [dict get $c shapes] { append s "plant mc_case_$n [join $sh { }]\n" }
    }
    return $s
}

# the verdict on one case from a run's drc.map and .place: {1 message} when it came out as
# it must (FAIL: errors, each on the case's rule, on the copy, on its shapes; PASS: none)
proc drc_case_verdict {c map places} {
    global MC
    set n [dict get $c name]
    set copy mc_case_$n
    set mine [lsearch -all -inline -index 0 -exact $map $n]
    set pl [lsearch -inline -regexp $places "^place $n alone $copy "]
    lassign [lrange $pl 13 14] ox oy
    # the shapes' bounding box, cell coordinates
    set xs {}; set ys {}
    foreach sh [dict get $c shapes] {
        foreach {x y} [lrange $sh 2 end] { lappend xs $x; lappend ys $y }
    }
    set win [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    set rule [dict get $c rule]
    set head "[dict get $c group] [dict get $c case] ([dict get $c what])"
    set got {}; set wrong {}
    foreach m $mine {
        lassign $m - region - r box names
        lappend got $r
        # the marker in the copy's coordinates: as reported inside it, or less its origin
        if {$region ne "inside" && $ox ne ""} {
            lassign $box x0 y0 x1 y1
            set box [list [expr {$x0 - $ox}] [expr {$y0 - $oy}] [expr {$x1 - $ox}] [expr {$y1 - $oy}]]
        }
        lassign $box x0 y0 x1 y1
        lassign $win u0 v0 u1 v1
        set e $MC(grid)
        set on [expr {[llength $box] == 4 && $x1 >= $u0 - $e && $x0 <= $u1 + $e && $y1 >= $v0 - $e && $y0 <= $v1 + $e}]
        set at [expr {$region eq "inside" ? "$names (inside)" : [join $names { | }]}]
        if {$r ne $rule || !$on || !($names eq [list $copy] || $names eq [list "$copy R0"])} {
            lappend wrong "$r at $at [format {%.3f %.3f %.3f %.3f} {*}$box]"
        }
    }
    set tally [join [lmap r [lsort -unique $got] { string cat $r : [llength [lsearch -all -exact $got $r]] }] " "]
    if {$pl eq ""} { return [list 0 "$head: no placement of $copy in the run"] }
    if {[dict get $c expect] eq "PASS"} {
        if {![llength $mine]} { return [list 1 "$head: 0 errors, as it must"] }
        return [list 0 "$head: want 0 errors, got [llength $mine]: [join $wrong {; }]"]
    }
    if {![llength $mine]} { return [list 0 "$head: want $rule on $copy, got 0 errors"] }
    if {[llength $wrong]} { return [list 0 "$head: want $rule on $copy's planted shapes only, got $tally; not so: [join $wrong {; }]"] }
    return [list 1 "$head: fails on $rule, as it must ($tally, on $copy at its planted shapes)"]
}

# the kit's value of each rule the cases sit on, against tech/params.tcl: {key value where}
proc drc_kit_values {} {
    global env MC
    set dir $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks
    set json [read_file $dir/sg13g2_tech_default.json]
    set bad {}
    foreach {key k} {grid grid gat_a Gat_a gat_b Gat_b m1_b M1_b m2_a Mn_a m2_b Mn_b tm2_a TM2_a
                     tm2_br TM2_bR tm2_br_w TM2_bR_w tm2_br_cr TM2_bR_cr} {
        if {![regexp "\"$k\":\\s*(\[0-9.\]+)" $json - v] || $v != $MC($key)} {
            lappend bad "MC($key) $MC($key) is not the kit's $k ([expr {[info exists v] ? $v : "not found"}])"
        }
        unset -nocomplain v
    }
    # M2.d is a number of the extra-rules deck itself
    set max [read_file $dir/sg13g2_maximal.drc]
    if {![regexp {Metal2_outside_EdgeSeal\.ext_with_area\(\[\["<", ([0-9.]+)\.um2\]\]\)\s*end\.\(\)\.output\("M2\.d"} $max - v] || $v != $MC(m2_d)} {
        lappend bad "MC(m2_d) $MC(m2_d) is not the M2.d area of sg13g2_maximal.drc ([expr {[info exists v] ? $v : "not found"}])"
    }
    return $bad
}

# The kit DRC call with one rule group switched off: for each deliberate test bug
# tests/cases/faults/drc_FLAG.patch (FLAG added to the call of scripts/drc.tcl), a copy of
# scripts/drc.tcl (with the scripts/common.tcl and tech/params.tcl it sources) in DIR/FLAG/
# patched with it (`patch -p1 --fuzz=0`: a patch that no longer applies fails), run on a GDS
# of the rule-group cases alone (scripts/libdrc.py; one DRC run a flag, and one of the
# unpatched call, which must judge every case right).  With the flag the cases must go
# wrong: at least the case just past the rule of each group the flag switches off.
# DRC_FLAGS: flag -> the groups whose case past their rule it must make pass.
set DRC_FLAGS {
    no_feol             {feol c-feol}
    no_beol             {beol recommended}
    no_offgrid          offgrid
    no_angle            angle
    no_recommended      recommended
    disable_extra_rules extra
    precheck_drc        recommended
}
# one run of the call DRC (a drc.tcl) on DIR/cases.gds, every case judged:
# {number-wrong names-wrong messages-wrong seconds}, number -1 when the run gave no result
proc drc_judge_run {drc dir rundir cases places} {
    set t0 [clock milliseconds]
    lassign [run tclsh $drc $dir/cases.gds cases_drc $rundir $dir/cases.place] rc out
    set dt [secs_since $t0]
    if {![file exists $rundir/drc.map]} { return [list -1 {} [list "no result: [lastline $out]"] $dt] }
    set map [split [string trim [read_file $rundir/drc.map]] \n]
    set names {}; set msgs {}
    foreach c $cases {
        lassign [drc_case_verdict $c $map $places] good msg
        if {!$good} { lappend names [dict get $c name]; lappend msgs $msg }
    }
    return [list [llength $names] $names $msgs $dt]
}
# returns a list of {good message}
proc drc_flag_check {dir cell} {
    global top DRC_FLAGS
    set res {}
    file delete -force $dir
    file mkdir $dir
    if {[catch {drc_cases $cell} cases]} { return [list [list 0 "rule-group cases: $cases"]] }
    write_file $dir/cases.spec [drc_case_spec $cases]
    lassign [run [python_exe] $top/scripts/libdrc.py $dir/cases.spec $dir/cases.gds cases_drc] rc out
    if {$rc} { return [list [list 0 "GDS of the rule-group cases: [lastline $out]"]] }
    set places [split [read_file $dir/cases.place] \n]
    lassign [drc_judge_run $top/scripts/drc.tcl $dir $dir/control $cases $places] n names msgs dt
    if {$n != 0} {
        lappend res [list 0 "the unpatched call on the cases' GDS ($dt s): [join $msgs {; }]"]
    } else {
        lappend res [list 1 "the unpatched call on the cases' GDS: all [llength $cases] cases as they must be ($dt s)"]
    }
    dict for {flag groups} $DRC_FLAGS {
        set p $top/tests/cases/faults/drc_$flag.patch
        set pd $dir/$flag
        file mkdir $pd/scripts $pd/tech
        foreach f {scripts/drc.tcl scripts/common.tcl tech/params.tcl} { file copy -force $top/$f $pd/$f }
        if {![file exists $p]} { lappend res [list 0 "--$flag: no $p"]; continue }
        lassign [run patch -p1 --fuzz=0 --batch --forward --no-backup-if-mismatch -d $pd -i $p] rc out
        if {$rc} {
            lappend res [list 0 "--$flag: tests/cases/faults/drc_$flag.patch does not apply to scripts/drc.tcl: [join [split [string trim $out] \n] { | }]"]
            continue
        }
        if {![regexp -- "\n\\s+--no_density --$flag --mp=" [read_file $pd/scripts/drc.tcl]]} {
            lappend res [list 0 "--$flag: the patch applied but the copy's call has no --$flag"]
            continue
        }
        lassign [drc_judge_run $pd/scripts/drc.tcl $dir $pd/run $cases $places] n names msgs dt
        set want [lmap c $cases { expr {[dict get $c group] in $groups && [dict get $c expect] eq "FAIL" ? [dict get $c name] : [continue]} }]
        set missing [lmap w $want { expr {$w in $names ? [continue] : $w} }]
        if {$n < 0} {
            lappend res [list 0 "--$flag: [join $msgs]"]
        } elseif {$n == 0} {
            lappend res [list 0 "--$flag added to the call: every case still as it must be ($dt s)"]
        } elseif {[llength $missing]} {
            lappend res [list 0 "--$flag added to the call: [join $missing {, }] still caught; wrong: [join $msgs {; }]"]
        } else {
            lappend res [list 1 "--$flag added to the call fails the suite ($dt s): [join $msgs {; }]"]
        }
    }
    return $res
}
