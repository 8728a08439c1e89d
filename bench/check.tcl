# bench/check.tcl: a Liberty file checked against the bench's own measurements of one
# corner (bench/sim.tcl), entry by entry.  Sourced by bench/run.tcl.
#   bc::check CELL CORNER LIBFILE MEAS MAXCAP ?MODE?  -> prints one line a comparison;
#   returns {n nfail first}
# MEAS: the corner's measurements; MAXCAP: dict load -> transitions at that load; MODE
# (all|spec, bench/run.tcl -points): the table points compared, every simulated point
# (bn::points).
namespace eval bc {}

# ---- tolerances (tech/params.tcl) -------------------------------------------------------
proc bc::tol {kind bench} {
    global MC
    switch $kind {
        time  { expr {max($MC(bench_tol_time_pct) / 100.0 * abs($bench), $MC(bench_tol_time_ns))} }
        cons  { expr {$MC(bench_tol_cons_ns)} }
        power { expr {$MC(bench_tol_power_pct) / 100.0 * abs($bench)} }
        cap   { expr {$MC(bench_tol_cap_pct) / 100.0 * abs($bench)} }
        leak  { expr {$MC(bench_tol_leak_pct) / 100.0 * abs($bench)} }
        exact { expr {1e-6 * max(1.0, abs($bench))} }
    }
}

# ---- one line a comparison ---------------------------------------------------------------
proc bc::line {ok entry point lib bench diff tol} {
    variable R
    incr R(n)
    if {!$ok} {
        incr R(nfail)
        if {$R(first) eq ""} { set R(first) "$entry $point lib $lib bench $bench" }
    }
    puts [format "%-4s %s %s %s %s lib %s bench %s diff %s tol %s" [expr {$ok ? "ok" : "FAIL"}] \
        $R(cell) $R(corner) $entry $point $lib $bench $diff $tol]
}
proc bc::num {entry point lib bench kind} {
    if {![string is double -strict $bench]} { bc::line 0 $entry $point $lib "(not simulated)" - -; return }
    if {![string is double -strict $lib]} { bc::line 0 $entry $point "'$lib'" [bc::g $bench] - -; return }
    set t [bc::tol $kind $bench]
    set d [expr {$lib - $bench}]
    bc::line [expr {abs($d) <= $t}] $entry $point [bc::g $lib] [bc::g $bench] [bc::g $d] [bc::g $t]
}
proc bc::str {entry lib want} {
    bc::line [expr {$lib eq $want}] $entry - [expr {$lib eq "" ? "(none)" : $lib}] $want - -
}
proc bc::bad {entry lib why} { bc::line 0 $entry - $lib "($why)" - - }
proc bc::g {x} { format %.6g $x }

# ---- the Liberty tree -----------------------------------------------------------------------
# attributes of a group body as a dict (name -> value), and its subgroups {name args kids}
proc bc::attrs {kids} {
    set d {}
    foreach n $kids { if {[lindex $n 0] eq "attr"} { dict set d [lindex $n 1] [lindex $n 2] } }
    return $d
}
proc bc::aget {d name} { expr {[dict exists $d $name] ? [dict get $d $name] : ""} }
proc bc::unq {s} { string trim [string trim $s] \" }

# a table group's {index_1 index_2 values} checked against the grid; "" when unusable
proc bc::table {entry kids grid templates tmpl} {
    set d {}
    foreach n $kids {
        if {[lindex $n 0] ne "attr"} { bc::bad $entry/[lindex $n 1] - "unknown entry in a table"; continue }
        dict set d [lindex $n 1] [lib_numbers [lindex $n 2]]
    }
    foreach i {index_1 index_2} {
        if {![dict exists $d $i] && [dict exists $templates $tmpl $i]} { dict set d $i [dict get $templates $tmpl $i] }
    }
    lassign $grid g1 g2
    foreach i {index_1 index_2} g [list $g1 $g2] {
        set have [expr {[dict exists $d $i] ? [dict get $d $i] : ""}]
        set same [expr {[llength $have] == [llength $g]}]
        if {$same} { foreach a $have b $g { if {abs($a - $b) > 1e-9 * max(1.0, abs($b))} { set same 0 } } }
        bc::line $same $entry/$i - [expr {$have eq "" ? "(none)" : "\"[join $have {, }]\""}] "\"[join $g {, }]\"" - -
        if {!$same} { return "" }
    }
    set v [expr {[dict exists $d values] ? [dict get $d values] : ""}]
    if {[llength $v] != [llength $g1] * [llength $g2]} { bc::bad $entry/values [llength $v] "[llength $g1]x[llength $g2] values expected"; return "" }
    return $v
}
proc bc::at {vals n2 i j} { lindex $vals [expr {$i * $n2 + $j}] }

# ---- the expected arcs, from what the simulation showed ------------------------------------
# the arcs of output P: dict {related timing_type} -> {sense S tables {name {kind cause
# quantity}} power {name {kind cause share}} xdir D}, from the events in which P switches
proc bc::arcs {meas p} {
    variable S
    set arcs {}
    dict for {k v} $meas {
        if {[lindex $k 0] ne "tim" || ![dict exists $v outs $p]} continue
        lassign $k - i j kind cause vec
        set xdir [dict get $v outs $p xdir]; set cdir [dict get $v cdir]
        if {$cause eq $S(clock)} {
            set type [expr {$cdir eq "rise" ? "rising_edge" : "falling_edge"}]; set sense ""
        } else {
            set type combinational
            set sense [expr {$cdir eq $xdir ? "positive_unate" : "negative_unate"}]
        }
        set id [list $cause $type]
        set a [dict create sense $sense tables [dict create cell_$xdir [list $kind $cause delay] ${xdir}_transition [list $kind $cause transition]] \
            power [dict create ${xdir}_power [list $kind $cause share]] xdir $xdir]
        if {[dict exists $arcs $id] && [dict get $arcs $id] ne $a} { error "simulation: arc $id -> $p behaves differently across vectors or points" }
        dict set arcs $id $a
    }
    return $arcs
}
# the worst (largest) of quantity q of output P over the events of (kind, cause) at point
# (i, j) in which P switches (q: delay, transition, or share: the event's energy share)
proc bc::worst {meas i j kind cause q p} {
    variable W
    if {![info exists W(built)]} { bc::index $meas }
    set k [list $i $j $kind $cause $q $p]
    expr {[info exists W($k)] ? $W($k) : ""}
}
# the worst of every (point, kind, cause, quantity, output) in one pass over MEAS
proc bc::index {meas} {
    variable W
    array unset W
    dict for {k v} $meas {
        if {[lindex $k 0] ne "tim"} continue
        lassign $k - i j kind cause vec
        set sh [dict get $v share]
        dict for {o m} [dict get $v outs] {
            foreach q {delay transition share} {
                set x [expr {$q eq "share" ? $sh : [dict get $m $q]}]
                set key [list $i $j $kind $cause $q $o]
                if {![info exists W($key)] || $x > $W($key)} { set W($key) $x }
            }
        }
    }
    set W(built) 1
}
# setup/hold of pin P at (i, j): the bench's worst over every (output, side vector)
proc bc::worst_cons {meas kind pin i j} {
    set k [list cons $kind $pin $i $j]
    expr {[dict exists $meas $k] ? [dict get $meas $k] : ""}
}
# ---- the check ------------------------------------------------------------------------------
proc bc::check {cell corner libfile meas maxcap {mode all}} {
    variable R
    variable S
    global MC
    array set S [array get bn::S]
    array unset R
    variable W
    array unset W
    set R(n) 0; set R(nfail) 0; set R(first) ""; set R(cell) $cell; set R(corner) $corner
    set R(tpts) [bn::points [llength $S(idx1)] 1 $mode]
    set R(cpts) [bn::points [llength $S(cidx1)] 0 $mode]
    set tree [lib_parse [read_file $libfile]]
    set lib [lsearch -inline -index 1 $tree library]
    if {$lib eq ""} { bc::bad library - "no library group"; return [list $R(n) $R(nfail) $R(first)] }
    set la [bc::attrs [lindex $lib 3]]
    # header: the corner, the units and thresholds the contract's numbers are in
    bc::num nom_voltage - [bc::aget $la nom_voltage] $S(V) exact
    bc::num nom_temperature - [bc::aget $la nom_temperature] $S(T) exact
    foreach {a want} {time_unit 1ns leakage_power_unit 1pw voltage_unit 1v capacitive_load_unit 1,pf} {
        bc::str $a [string tolower [string map {" " "" \" ""} [bc::aget $la $a]]] $want
    }
    foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        bc::num $a - [bc::aget $la $a] [expr {100 * $MC(delay_th)}] exact
    }
    foreach a {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} { bc::num $a - [bc::aget $la $a] [expr {100 * $MC(slew_lo)}] exact }
    foreach a {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} { bc::num $a - [bc::aget $la $a] [expr {100 * $MC(slew_hi)}] exact }
    bc::num slew_derate_from_library - [bc::aget $la slew_derate_from_library] 1 exact
    foreach n [lindex $lib 3] {
        lassign $n type name v kids
        if {$type eq "attr" && $name eq "voltage_map"} {
            lassign [split $v ,] pin volt
            set pin [string trim $pin]
            if {$pin eq $S(power)} { bc::num voltage_map($pin) - [string trim $volt] $S(V) exact }
            if {$pin eq $S(ground)} { bc::num voltage_map($pin) - [string trim $volt] 0 exact }
        }
        if {$type eq "group" && $name eq "operating_conditions"} {
            set oa [bc::attrs $kids]
            bc::num operating_conditions($v)/voltage - [bc::aget $oa voltage] $S(V) exact
            bc::num operating_conditions($v)/temperature - [bc::aget $oa temperature] $S(T) exact
        }
    }
    set templates {}
    foreach n [lindex $lib 3] {
        if {[lindex $n 0] eq "group" && [lindex $n 1] in {lu_table_template power_lut_template}} {
            foreach y [lindex $n 3] { if {[lindex $y 0] eq "attr"} { dict set templates [lindex $n 2] [lindex $y 1] [lib_numbers [lindex $y 2]] } }
        }
    }
    set cells [lsearch -all -inline -index 1 [lindex $lib 3] cell]
    set cg [lsearch -inline -index 2 $cells $cell]
    if {$cg eq ""} { bc::bad cell($cell) - "no such cell"; return [list $R(n) $R(nfail) $R(first)] }
    foreach c $cells { if {[lindex $c 2] ne $cell} { bc::bad cell([lindex $c 2]) - "not this cell" } }
    set R(templates) $templates
    bc::cell [lindex $cg 3] $meas $maxcap
    return [list $R(n) $R(nfail) $R(first)]
}
proc bc::cell {kids meas maxcap} {
    variable S
    variable R
    global MC
    set seen {}
    set pins [concat $S(inputs) $S(clock) $S(outputs)]
    # the bench's leakage states
    set states {}
    dict for {k v} $meas { if {[lindex $k 0] eq "leak"} { dict set states [lindex $k 1] [dict get $v power] } }
    foreach n $kids {
        lassign $n type name a3 a4
        if {$type eq "attr"} {
            set val $a3
            switch -- $name {
                area {
                    lassign [bc::lef_size] w h
                    if {$w eq ""} { bc::bad area $val "no LEF of the cell" } else { bc::num area - $val [expr {$w * $h}] exact }
                }
                dont_touch - dont_use { bc::str $name $val true }
                cell_leakage_power {
                    set m 0.0
                    dict for {k p} $states { set m [expr {$m + $p}] }
                    bc::num cell_leakage_power "mean([dict size $states])" $val [expr {$m / [dict size $states]}] leak
                }
                default { bc::bad $name $val "not an entry of the contract" }
            }
            if {[dict exists $seen $name]} { bc::bad $name $val "given twice" }
            dict set seen $name 1
            continue
        }
        set args [bc::unq $a3]
        switch -- $name {
            leakage_power {
                set a [bc::attrs $a4]
                set w [bc::when [bc::aget $a when]]
                foreach x $a4 { if {[lindex $x 1] ni {when value}} { bc::bad leakage_power($w)/[lindex $x 1] - "not an entry of the contract" } }
                if {![dict exists $states $w]} { bc::bad leakage_power($w) [bc::aget $a value] "no such state (bench: [join [dict keys $states] { }])"; continue }
                bc::num leakage_power($w) - [bc::aget $a value] [dict get $states $w] leak
                if {[dict exists $seen lk($w)]} { bc::bad leakage_power($w) - "given twice" }
                dict set seen lk($w) 1
            }
            pg_pin {
                set a [bc::attrs $a4]
                if {$args eq $S(power)} { set t primary_power } elseif {$args eq $S(ground)} { set t primary_ground } else {
                    bc::bad pg_pin($args) - "not the cell's power or ground"; continue
                }
                foreach x $a4 {
                    switch -- [lindex $x 1] {
                        voltage_name { bc::str pg_pin($args)/voltage_name [lindex $x 2] $args }
                        pg_type { bc::str pg_pin($args)/pg_type [lindex $x 2] $t }
                        default { bc::bad pg_pin($args)/[lindex $x 1] - "not an entry of the contract" }
                    }
                }
                dict set seen pg($args) 1
            }
            pin {
                if {$args ni $pins} { bc::bad pin($args) - "not a pin of the cell"; continue }
                if {[dict exists $seen pin($args)]} { bc::bad pin($args) - "given twice" }
                dict set seen pin($args) 1
                if {$args in $S(outputs)} { bc::outpin $args $a4 $meas $maxcap } else { bc::inpin $args $a4 $meas }
            }
            default { bc::bad $name($args) - "not an entry of the contract" }
        }
    }
    foreach e {area dont_touch dont_use cell_leakage_power} { if {![dict exists $seen $e]} { bc::bad $e (none) "missing" } }
    foreach w [dict keys $states] { if {![dict exists $seen lk($w)]} { bc::bad leakage_power($w) (none) "missing" } }
    foreach p [list $S(power) $S(ground)] { if {![dict exists $seen pg($p)]} { bc::bad pg_pin($p) (none) "missing" } }
    foreach p $pins { if {![dict exists $seen pin($p)]} { bc::bad pin($p) (none) "missing" } }
}
# a when string in the bench's order of literals (inputs, clock, output)
proc bc::when {w} {
    variable S
    set d {}
    foreach lit [split [string map {" " ""} $w] &] {
        if {[string match !* $lit]} { dict set d [string range $lit 1 end] 0 } else { dict set d $lit 1 }
    }
    set out {}
    foreach p [concat $S(inputs) $S(clock) $S(outputs)] {
        if {![dict exists $d $p]} { return $w }
        lappend out [expr {[dict get $d $p] ? $p : "!$p"}]
    }
    if {[dict size $d] != [llength $out]} { return $w }
    return [join $out &]
}
proc bc::lef_size {} {
    variable S
    foreach f [list $bn::top/run/$S(cell)/$S(cell).lef $bn::top/lef/$S(cell).lef] {
        if {![file exists $f]} continue
        set t [read_file $f]
        set i [string first "MACRO $S(cell)" $t]
        if {$i >= 0 && [regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} [string range $t $i end] - w h]} { return [list $w $h] }
    }
    return {}
}
proc bc::pin_common {p a want_dir} {
    variable S
    bc::str $p/direction [bc::aget $a direction] $want_dir
    bc::str $p/related_power_pin [bc::unq [bc::aget $a related_power_pin]] $S(power)
    bc::str $p/related_ground_pin [bc::unq [bc::aget $a related_ground_pin]] $S(ground)
}
# an input pin: capacitances, max_transition, clock, setup and hold
proc bc::inpin {p kids meas} {
    variable S
    set a [bc::attrs $kids]
    bc::pin_common $p $a input
    # pin capacitance: the worst condition of the contract's set
    set worst {rise {0 -} fall {0 -}}
    dict for {k v} $meas {
        if {[lindex $k 0] ne "cap" || [lindex $k 1] ne $p} continue
        foreach e {rise fall} {
            if {[dict get $v $e] > [lindex [dict get $worst $e] 0]} { dict set worst $e [list [dict get $v $e] [lindex $k 2]] }
        }
    }
    lassign [dict get $worst rise] cr wr; lassign [dict get $worst fall] cf wf
    set call [expr {max($cr, $cf)}]; set wall [expr {$cr >= $cf ? "rise:$wr" : "fall:$wf"}]
    foreach x $kids {
        lassign $x type name v
        if {$type eq "attr"} {
            switch -- $name {
                direction - related_power_pin - related_ground_pin {}
                rise_capacitance { bc::num $p/rise_capacitance "worst:$wr" $v $cr cap }
                fall_capacitance { bc::num $p/fall_capacitance "worst:$wf" $v $cf cap }
                capacitance { bc::num $p/capacitance "worst:$wall" $v $call cap }
                max_transition { bc::num $p/max_transition "index_1 last" $v [lindex $S(idx1) end] exact }
                clock {
                    if {$p ne $S(clock)} { bc::bad $p/clock $v "not the clock pin" } else { bc::str $p/clock $v true }
                }
                default { bc::bad $p/$name $v "not an entry of the contract" }
            }
        } elseif {$name eq "timing" && $p ne $S(clock)} {
            bc::constraint $p [lindex $x 3] $meas
        } else { bc::bad $p/$name - "not an entry of the contract" }
    }
    foreach e {rise_capacitance fall_capacitance capacitance max_transition} { if {![dict exists $a $e]} { bc::bad $p/$e (none) missing } }
    if {$p eq $S(clock) && ![dict exists $a clock]} { bc::bad $p/clock (none) missing }
    if {$p ne $S(clock) && [llength [bn::sens_any $p]]} {
        foreach t {setup_falling hold_falling} {
            if {![info exists ::bc::seen_cons($p,$t)]} { bc::bad $p/$S(clock)/$t (none) missing }
        }
    }
    array unset ::bc::seen_cons $p,*
}
proc bc::constraint {p kids meas} {
    variable S
    variable R
    set a [bc::attrs $kids]
    set rel [bc::unq [bc::aget $a related_pin]]
    set type [bc::aget $a timing_type]
    set e $p/$rel/$type
    if {$rel ne $S(clock) || $type ni {setup_falling hold_falling}} { bc::bad $e - "not an arc of the contract (setup_falling/hold_falling to $S(clock))"; return }
    if {[info exists ::bc::seen_cons($p,$type)]} { bc::bad $e - "given twice" }
    set ::bc::seen_cons($p,$type) 1
    set kind [expr {$type eq "setup_falling" ? "setup" : "hold"}]
    set have 0
    foreach x $kids {
        lassign $x t name v k4
        if {$t eq "attr"} {
            if {$name ni {related_pin timing_type}} { bc::bad $e/$name $v "not an entry of the contract" }
            continue
        }
        if {$name ne "rise_constraint"} { bc::bad $e/$name - "not an entry of the contract (only rise_constraint: $p rises)"; continue }
        set have 1
        set vals [bc::table $e/$name $k4 [list $S(cidx1) $S(cidx2)] $R(templates) [bc::unq $v]]
        if {$vals eq ""} continue
        foreach pt $R(cpts) {
            lassign $pt i j
            bc::num $e/$name ($i,$j) [bc::at $vals [llength $S(cidx2)] $i $j] [bc::worst_cons $meas $kind $p $i $j] cons
        }
    }
    if {!$have} { bc::bad $e/rise_constraint (none) missing }
}
# the output pin: arcs, internal power, max_capacitance, function
proc bc::outpin {p kids meas maxcap} {
    variable S
    variable R
    set a [bc::attrs $kids]
    bc::pin_common $p $a output
    set arcs [bc::arcs $meas $p]
    set seen {}; set pseen {}
    set grid [list $S(idx1) $S(idx2)]
    set n2 [llength $S(idx2)]
    foreach x $kids {
        lassign $x type name v k4
        if {$type eq "attr"} {
            switch -- $name {
                direction - related_power_pin - related_ground_pin {}
                min_capacitance { bc::num $p/min_capacitance "index_2 first" $v [lindex $S(idx2) 0] exact }
                max_capacitance { bc::maxcap $p $v $maxcap }
                function { bc::function $p $v $meas }
                default { bc::bad $p/$name $v "not an entry of the contract" }
            }
            continue
        }
        set ga [bc::attrs $k4]
        set rel [bc::unq [bc::aget $ga related_pin]]
        if {$name eq "timing"} {
            set tt [bc::aget $ga timing_type]
            if {$tt eq ""} { set tt combinational }
            set e $p/$rel/$tt
            if {![dict exists $arcs [list $rel $tt]]} {
                set sim [lsearch -all -inline -index 0 [dict keys $arcs] $rel]
                bc::bad $e - "no such arc in the simulation: $rel -> $p is [expr {$sim eq {} ? "none" : [join [lmap s $sim {lindex $s 1}] ,]}]"
                continue
            }
            if {[dict exists $seen $rel/$tt]} { bc::bad $e - "given twice" }
            dict set seen $rel/$tt 1
            set arc [dict get $arcs [list $rel $tt]]
            set tables {}
            foreach y $k4 {
                lassign $y t yn yv yk
                if {$t eq "attr"} {
                    switch -- $yn {
                        related_pin - timing_type {}
                        timing_sense {
                            if {[dict get $arc sense] eq ""} { bc::bad $e/timing_sense $yv "no sense on a clock-edge arc" } else { bc::str $e/timing_sense $yv [dict get $arc sense] }
                        }
                        default { bc::bad $e/$yn $yv "not an entry of the contract" }
                    }
                    continue
                }
                if {![dict exists $arc tables $yn]} {
                    bc::bad $e/$yn - "the simulation shows $p [string map {rise rises fall falls} [dict get $arc xdir]] on this arc"; continue
                }
                dict set tables $yn 1
                lassign [dict get $arc tables $yn] kind cause q
                set vals [bc::table $e/$yn $yk $grid $R(templates) [bc::unq $yv]]
                if {$vals eq ""} continue
                foreach pt $R(tpts) {
                    lassign $pt i j
                    bc::num $e/$yn ($i,$j) [bc::at $vals $n2 $i $j] [bc::worst $meas $i $j $kind $cause $q $p] time
                }
            }
            if {[dict get $arc sense] ne "" && ![dict exists $ga timing_sense]} { bc::bad $e/timing_sense (none) missing }
            foreach t [dict keys [dict get $arc tables]] { if {![dict exists $tables $t]} { bc::bad $e/$t (none) missing } }
        } elseif {$name eq "internal_power"} {
            set e $p/$rel/internal_power
            set arc ""
            dict for {id ar} $arcs { if {[lindex $id 0] eq $rel} { dict for {pn q} [dict get $ar power] { dict set arc $pn $q } } }
            if {$arc eq ""} { bc::bad $e - "no arc from $rel in the simulation"; continue }
            if {[dict exists $pseen $rel]} { bc::bad $e - "given twice" }
            dict set pseen $rel 1
            set tables {}
            foreach y $k4 {
                lassign $y t yn yv yk
                if {$t eq "attr"} { if {$yn ne "related_pin"} { bc::bad $e/$yn $yv "not an entry of the contract" }; continue }
                if {![dict exists $arc $yn]} { bc::bad $e/$yn - "the simulation has no such event from $rel"; continue }
                dict set tables $yn 1
                lassign [dict get $arc $yn] kind cause q
                set vals [bc::table $e/$yn $yk $grid $R(templates) [bc::unq $yv]]
                if {$vals eq ""} continue
                foreach pt $R(tpts) {
                    lassign $pt i j
                    bc::num $e/$yn ($i,$j) [bc::at $vals $n2 $i $j] [bc::worst $meas $i $j $kind $cause $q $p] power
                }
            }
            foreach t [dict keys $arc] { if {![dict exists $tables $t]} { bc::bad $e/$t (none) missing } }
        } else { bc::bad $p/$name - "not an entry of the contract" }
    }
    dict for {id ar} $arcs {
        lassign $id rel tt
        if {![dict exists $seen $rel/$tt]} { bc::bad $p/$rel/$tt (none) "missing: the simulation shows this arc" }
        if {![dict exists $pseen $rel]} { bc::bad $p/$rel/internal_power (none) missing; dict set pseen $rel 1 }
    }
    foreach e {max_capacitance function} { if {![dict exists $a $e]} { bc::bad $p/$e (none) missing } }
}
# max_capacitance of output P: at that load and the largest input slew, the worst transition of P over
# every arc and vector must equal max_transition (index_1 last) within the transition
# tolerance
proc bc::maxcap {p v maxcap} {
    variable S
    if {![string is double -strict $v] || $v <= 0} { bc::bad $p/max_capacitance $v "not a load"; return }
    set key [format %g $v]
    if {![dict exists $maxcap $key]} { bc::bad $p/max_capacitance $v "not simulated"; return }
    set worst ""; set which ""
    dict for {k m} [dict get $maxcap $key] {
        if {![dict exists $m outs $p]} continue
        set t [dict get $m outs $p transition]
        if {$worst eq "" || $t > $worst} { set worst $t; set which [join $k :] }
    }
    set mt [lindex $S(idx1) end]
    set t [bc::tol time $mt]
    set d [expr {$worst - $mt}]
    bc::line [expr {abs($d) <= $t}] $p/max_capacitance "load=[bc::g $v],slew=[bc::g $mt],worst=$which" \
        "[bc::g $mt](max_transition)" [bc::g $worst] [bc::g $d] [bc::g $t]
}
# function of output P: what P settles to with the inputs held, i.e. P in every DC state the bench
# simulated (precharge and evaluate): CLK & F
proc bc::function {p v meas} {
    variable S
    set e [string map {* & + | ' ""} [bc::unq $v]]
    set bad ""
    dict for {k m} $meas {
        if {[lindex $k 0] ne "leak"} continue
        set st [lindex $k 1]
        set vals {}
        foreach lit [split $st &] { if {[string match !* $lit]} { dict set vals [string range $lit 1 end] 0 } else { dict set vals $lit 1 } }
        set x $e
        dict for {q b} $vals { regsub -all "\\m$q\\M" $x $b x }
        if {[catch {expr {[expr $x] ? 1 : 0}} f]} { bc::bad $p/function $v "cannot read: $f"; return }
        if {$f != [dict get $m x $p]} { append bad " $st" }
    }
    bc::line [expr {$bad eq ""}] $p/function - "\"$v\"" [expr {$bad eq "" ? "agrees" : "differs at$bad"}] - -
}
