# Test 12: every figure of the cell reports of issue 7 item 6 (reports/CELL.md of each
# cell with a static reference ref/CELL.v) against an independent derivation, and a FAIL
# naming the line of every table cell or number that no check reads (issue 28):
#   * the figure table: size and sites (the LEF's SIZE, tech/me_site.lef), transistors
#     (the C-only extraction's devices), the longest series stacks and the dynamic nodes
#     (this test's own derivation on the extraction, tried on tests/cases/stack/five_*);
#     the DRC and LVS rows must be the verdicts t1 gates; the specify-point table and its
#     line equal to the committed Liberty;
#   * the numbers of the method text against tech/params.tcl, the Liberty and own counts;
#   * the planted report cases (tests/fixtures/c-report, ../shared/cases/c-report,
#     tests/cases/report/cases.tsv): one text edit of a copy, judged on what this test
#     derived (no new simulation), each FAIL naming the edited line;
#   * CLK->output delays at MC(report_loads): at a table load (index_2) equal to the
#     committed Liberty's value at (the report slew, that load) (the bench, t10,
#     re-simulates the Liberty); at any other load (0.005 pF, simulated by the report)
#     against this test's own simulation, sharing nothing with scripts/report.tcl but the
#     netlist and tech/params.tcl: the contract's events (char/README.md, "What is
#     measured", several outputs; timeline MC(ev_*)), every vector of the FULL sets its own
#     instance of the cell (at most MC(report_check_delay_batch) a deck, one transient),
#     exact tanh edges (B-sources) shared by the instances, 50 % crossings and settling by
#     .meas; the worst (largest) over each set within max(MC(bench_tol_time_pct) %,
#     MC(bench_tol_time_ns)), the bench's time tolerance.  Planted on the report's numbers:
#     x(1 +- 1.2 tol) must fail, x(1 +- 0.8 tol) pass; the best vector's delay in place of
#     the worst must fail; evaluate and precharge swapped must fail.  The report's `from`
#     column must say which of the two each row is.
#   * energy per cycle: this test's own simulation, sharing nothing with scripts/report.tcl
#     but the netlist and tech/params.tcl: the sequence cut into runs of
#     MC(report_check_energy_run) vectors, each run its own deck (one instance with its own
#     supply, the MC(report_history) vectors before the run replayed first), exact tanh
#     edges (B-sources), the supply charge per half-cycle measured by ngspice itself (.meas
#     INTEG), the outputs' settling by .meas FIND.  Every reported energy (mean precharge,
#     mean evaluate, mean cycle, worst cycle) within MC(report_energy_tol_pct) of it;
#     planted on the report's numbers, x1.06 and x0.94 of the tolerance (5 % -> x1.06,
#     x0.94) must fail, x1.04 and x0.96 must pass.
#   * leakage: equal to the committed Liberty (the bench re-simulates the leakage states),
#     the least and largest states named as in it;
#   * the worst vectors named by the report: their delay (energy) in this test's
#     simulation within the tolerance of the worst;
#   * the static reference: ref/run.tcl again (Yosys, its function on every vector,
#     OpenSTA); the report's cells, area and delays equal its; then OpenSTA's delay at the
#     last load of MC(report_loads) against the same delay computed here from the kit
#     Liberty's tables (every arc of the netlist, its own slew propagation and bilinear
#     interpolation) within MC(ref_sta_tol_pct); x(1 +- 1.2 tol) must fail, x(1 +- 0.8 tol)
#     pass; and a planted wrong static function (tests/cases/report/) must fail ref/run.tcl.
# Decks run at most MC_JOBS at once; each is run by `ngspice -b` from its netlist's .tran
# (the .control block only sets one thread: with .meas lines in the deck, a `run` there
# makes ngspice -b simulate everything twice).
# Time for me_g1new_x1 (CPU-s a corner): delays about 63, energy about 30; the rest about 40 s.
# Development: ?-cell CELL? (pending or not) ?-report FILE.md? ?-lib DIR? ?-only PARTS?
# (PARTS from {figures delays leakage static energy}): one cell's report and Liberty from
# elsewhere; with fewer parts, no coverage and no planted report cases.
source [file join [file dirname [info script]] lib.tcl]
source $top/scripts/liberty.tcl
cd $top
kit_or_die
set work $top/run/tests/t12
file delete -force $work
file mkdir $work

# ---- the report's figures, and what checks each ---------------------------------------------
# The report is read into ::ML (its lines).  A check that reads a figure claims it: a table
# cell (line, column) or, on any other line, the characters of a regexp capture.  At the
# end every cell of every table and every number on every other line must have been
# claimed, or t12 fails naming the line: no figure of the report is checked by nothing.
# A check's verdicts go through jok/jbad: printed (::JMODE main) or, for a planted case
# (::JMODE case), collected in ::JFAIL.
proc jok {msg} { if {$::JMODE eq "main"} { ok $msg } }
proc jbad {msg} { if {$::JMODE eq "main"} { bad $msg } else { lappend ::JFAIL $msg } }
proc md_init {md} {
    set ::ML [split $md \n]
    array unset ::CL
    array set ::CL {}
}
proc md_cells {l} { lmap c [lrange [split $l |] 1 end-1] {string trim $c} }
# the table whose header line is HEAD exactly: list of rows {line-index cells}; the header
# is claimed (a table no check asks for is left unclaimed)
proc md_table {head} {
    set i [lsearch -exact [lmap l $::ML {string trim $l}] $head]
    if {$i < 0} { jbad "the report has no table headed '$head'"; return {} }
    set ::CL($i,h) 1
    set out {}
    for {incr i 2} {$i < [llength $::ML] && [string match |* [lindex $::ML $i]]} {incr i} {
        lappend out [list $i [md_cells [lindex $::ML $i]]]
    }
    return $out
}
# the row of ROWS whose first cells are KEYS (claimed), or "" after a FAIL
proc md_row {rows what args} {
    foreach r $rows {
        lassign $r ln cells
        if {[lrange $cells 0 [expr {[llength $args] - 1}]] eq $args} {
            for {set k 0} {$k < [llength $args]} {incr k} { set ::CL($ln,$k) 1 }
            return $r
        }
    }
    jbad "the report has no row '[join $args { | }]' in $what"
    return ""
}
# cell COL of ROW, claimed; the report's line number of a row
proc md_cell {row col} { set ::CL([lindex $row 0],$col) 1; lindex $row 1 $col }
proc md_at {row} { return "report line [expr {[lindex $row 0] + 1}]" }
# two figures the same: numbers as numbers, anything else as text
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}] }
    expr {$a eq $b}
}
# the first line outside the tables that RE matches: its captures (claimed) against WANT
# (one value a capture); a FAIL names the line; no such line is a FAIL too
proc md_prose {what re want} {
    for {set i 0} {$i < [llength $::ML]} {incr i} {
        set l [lindex $::ML $i]
        if {[string match |* $l]} continue
        set m [regexp -indices -inline -- $re $l]
        if {![llength $m]} continue
        set got {}
        foreach span [lrange $m 1 end] {
            lassign $span x y
            lappend got [string range $l $x $y]
            for {set k $x} {$k <= $y} {incr k} { set ::CL($i,@$k) 1 }
        }
        set good [expr {[llength $got] == [llength $want]}]
        foreach g $got w $want { if {![same $g $w]} { set good 0 } }
        if {$good} { jok "$what: [join $got {, }] (report line [expr {$i + 1}])" } else {
            jbad "report line [expr {$i + 1}] '[string trim $l]': $what '[join $got {', '}]', this test '[join $want {', '}]'"
        }
        return
    }
    jbad "the report has no line stating $what (/$re/)"
}
# every figure nothing claimed: cells of table rows (and headers no check asked for), and
# numbers (not part of a name: no letter, digit, '_' or '.' before, no letter, digit or
# '_' after) on the other lines
proc md_unclaimed {} {
    set out {}
    set hcells {}
    for {set i 0} {$i < [llength $::ML]} {incr i} {
        set l [lindex $::ML $i]
        if {[string match |* $l]} {
            if {$i == 0 || ![string match |* [lindex $::ML [expr {$i - 1}]]]} {
                set hcells [md_cells $l]
                if {![info exists ::CL($i,h)]} { lappend out "report line [expr {$i + 1}]: a table no check reads ('[string trim $l]')" }
                continue
            }
            if {[regexp {^\|[-|: ]+\|$} [string trim $l]]} continue
            set cells [md_cells $l]
            for {set k 0} {$k < [llength $cells]} {incr k} {
                if {![info exists ::CL($i,$k)]} { lappend out "report line [expr {$i + 1}], column '[lindex $hcells $k]': '[lindex $cells $k]' is checked by nothing" }
            }
            continue
        }
        foreach r [regexp -all -indices -inline {\d+(?:\.\d+)?(?:[eE][-+]?\d+)?} $l] {
            lassign $r x y
            if {[regexp {[A-Za-z_0-9.]} [string index $l [expr {$x - 1}]]] || [regexp {[A-Za-z_0-9]} [string index $l [expr {$y + 1}]]]} continue
            if {![info exists ::CL($i,@$x)]} { lappend out "report line [expr {$i + 1}]: '[string range $l $x $y]' is checked by nothing ('[string trim $l]')" }
        }
    }
    return $out
}

# ---- energy: the per-vector decks ----------------------------------------------------------
# tanh edge terms for a B-source: levels L0 then {t50 L1 ...} (ns), VDD V, 20-80 % slew S
proc bsrc {L0 edges V S} {
    set tau [expr {$S / log((1 + 0.6) / (1 - 0.6))}]  ;# 2 atanh(0.6): 20-80 % = S
    set terms [list [expr {$L0 * $V}]]
    set L $L0
    foreach {t50 L1} $edges {
        if {$L1 == $L} continue
        lappend terms "[expr {($L1 - $L) * $V / 2.0}]*(1+tanh((time-[format %.6e [expr {$t50 * 1e-9}]])/[format %.6e [expr {$tau * 1e-9}]]))"
        set L $L1
    }
    return "V = [join $terms +]"
}
# energies (fJ) of every vector k of the sequence: dict k -> {pre eval vector}.  One deck a
# run of MC(report_check_energy_run) consecutive vectors of the sequence (k0 .. k0+M-1): one
# instance of the cell with its own supply, the MC(report_history) vectors before k0 first,
# then the run; every cycle of the run measured (so each measured cycle follows at least
# the MC(report_history) vectors before it, as in the report's one long transient).
proc energy_check {cell netlist corner slew load dir} {
    global MC
    set info [cell_info $cell]
    set ins [dict get $info inputs]; set outs [dict get $info output]
    set clk [dict get $info clock]; set fn [dict get $info function]
    lassign $MC(corner,$corner) model V T
    set N [expr {1 << [llength $ins]}]
    set h $MC(report_history); set P $MC(report_period_ns)
    set e [expr {$MC(report_edge_slews) * $slew}]
    set ports [subckt_pins $netlist $cell]
    set M $MC(report_check_energy_run)
    set res {}
    set names {}
    for {set k0 0} {$k0 < $N} {incr k0 $M} {
        set m [expr {min($M, $N - $k0)}]
        # cycle j = 0 .. h+m-1 applies s_(k0 - h + j); CLK rises at jP + P/2 + e, falls at (j+1)P + e
        set J [expr {$h + $m}]
        set vs {}
        for {set j 0} {$j < $J} {incr j} { lappend vs [expr {($MC(report_vector_mul) * (($k0 - $h + $j + $N) % $N)) % $N}] }
        set clkedges {}
        for {set j 0} {$j < $J} {incr j} {
            lappend clkedges [expr {$j * $P + $P / 2.0 + $e}] 1
            if {$j < $J - 1} { lappend clkedges [expr {($j + 1) * $P + $e}] 0 }
        }
        set d "* tests/t12_report.tcl: energy of $cell at $corner, vectors $k0..[expr {$k0 + $m - 1}] of the sequence after $h before them\n"
        append d ".lib cornerMOSlv.lib $model\n.include $netlist\n.temp $T\n.options reltol=1e-4\n"
        append d "Bclk nclk 0 [bsrc 0 $clkedges $V $slew]\nVdd sup 0 DC $V\n"
        set conn {}
        foreach p $ports {
            if {$p eq [dict get $info power]} { lappend conn sup
            } elseif {$p eq [dict get $info ground]} { lappend conn 0
            } elseif {$p eq $clk} { lappend conn nclk
            } else { lappend conn i_$p }
        }
        append d "Xi [join $conn] $cell\n"
        foreach o $outs { append d "Cl_$o i_$o 0 ${load}p\n" }
        foreach p $ins {
            set b [lsearch $ins $p]
            set ed {}
            for {set j 1} {$j < $J} {incr j} { lappend ed [expr {$j * $P + $P / 4.0 + $e}] [expr {([lindex $vs $j] >> $b) & 1}] }
            append d "B_$p i_$p 0 [bsrc [expr {([lindex $vs 0] >> $b) & 1}] $ed $V $slew]\n"
        }
        for {set j $h} {$j < $J} {incr j} {
            set k [expr {$k0 + $j - $h}]
            set t0 [expr {$j * $P}]; set t1 [expr {$j * $P + $P / 2.0}]; set t2 [expr {($j + 1) * $P}]
            append d ".meas tran qp$k INTEG i(Vdd) FROM=${t0}n TO=${t1}n\n"
            append d ".meas tran qe$k INTEG i(Vdd) FROM=${t1}n TO=${t2}n\n"
            foreach o $outs {
                append d ".meas tran op${k}_$o FIND v(i_$o) AT=${t1}n\n"
                append d ".meas tran oe${k}_$o FIND v(i_$o) AT=${t2}n\n"
            }
        }
        set stop [expr {$J * $P + $e / 2.0}]
        append d ".tran [expr {$MC(report_check_tmax_ns) / 10.0}]n ${stop}n 0 $MC(report_check_tmax_ns)n\n"
        append d ".control\nset num_threads=1\n.endc\n.end\n"
        set name e_${corner}_$k0
        write_file $dir/$name.cir $d
        lappend names $name
    }
    run_decks $dir $names
    for {set k0 0} {$k0 < $N} {incr k0 $M} {
        set name e_${corner}_$k0
        set log [read_file $dir/$name.log]
        for {set k $k0} {$k < min($N, $k0 + $M)} {incr k} {
            set vec [expr {($MC(report_vector_mul) * $k) % $N}]
            foreach q {qp qe} {
                if {![regexp -nocase -line "^$q$k\\s*=\\s*(\\S+)" $log - v]} { error "no $q$k in $dir/$name.log" }
                set $q $v
            }
            foreach o $outs {
                set ex [dict get $fn $o]
                foreach p $ins { regsub -all "\\m$p\\M" $ex [expr {($vec >> [lsearch $ins $p]) & 1}] ex }
                foreach {m want} [list op 0 oe [expr {[expr $ex] ? 1 : 0}]] {
                    if {![regexp -nocase -line "^$m${k}_$o\\s*=\\s*(\\S+)" $log - v]} { error "no $m${k}_$o in $dir/$name.log" }
                    if {abs($v - $want * $V) > $MC(report_settle) * $V} { error "$corner vector $vec: $o = $v V at the end of [expr {$m eq "op" ? "precharge" : "evaluate"}], not settled at [expr {$want * $V}] V" }
                }
            }
            dict set res $k [list [expr {-$V * $qp * 1e15}] [expr {-$V * $qe * 1e15}] $vec]
        }
    }
    return $res
}
# run the decks of energy_check side by side, at most MC_JOBS at once
proc run_decks {dir names} {
    set jobs [mc_jobs]
    set ::deck_running 0
    foreach name $names {
        while {$::deck_running >= $jobs} { vwait ::deck_running }
        set ch [open "|[list sh -c "cd $dir && exec ngspice -b $name.cir > $name.log 2>&1"]" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list deck_done $ch]
        incr ::deck_running
    }
    while {$::deck_running > 0} { vwait ::deck_running }
}
proc deck_done {ch} {
    read $ch
    if {[eof $ch]} { fconfigure $ch -blocking 1; catch {close $ch}; incr ::deck_running -1 }
}

# ---- CLK->output delays at the report loads off the grid: this test's own simulation -------
# a B-source wave: base level L0, then edges {t50 slew L1} (ns, levels 0/1 of VDD V), each
# an exact tanh with 20-80 % time = its slew
proc tanh_wave {V L0 edges} {
    set terms [list [expr {$L0 * $V}]]
    set L $L0
    foreach e $edges {
        lassign $e t50 S L1
        if {$L1 == $L} continue
        set tau [expr {$S / log((1 + 0.6) / (1 - 0.6))}]
        lappend terms "[expr {($L1 - $L) * $V / 2.0}]*(1+tanh((time-[format %.6e [expr {$t50 * 1e-9}]])/[format %.6e [expr {$tau * 1e-9}]]))"
        set L $L1
    }
    return "V = [join $terms +]"
}
# the value of output O's function at vector vec (bit i = input i of the registry)
proc fval {info o vec} {
    set ex [dict get [dict get $info function] $o]
    set ins [dict get $info inputs]
    foreach p $ins { regsub -all "\\m$p\\M" $ex [expr {($vec >> [lsearch $ins $p]) & 1}] ex }
    expr {[expr $ex] ? 1 : 0}
}
# The contract's CLK->O delays (char/README.md, "What is measured", several outputs) at one
# corner and load, the report slew s and the auxiliary slew a (index_1[1]), over the FULL
# vector sets: evaluate = every vector firing some output (CLK rises at s), precharge =
# every vector (all inputs high, CLK rises at a, the inputs 0 in the vector fall at a,
# CLK falls at s).  Decks of this test: every vector its own instance of the cell in one
# transient (at most MC(report_check_delay_batch) a deck), all instances sharing the CLK
# source and, for the data pins, a DC high, ground or (precharge) one falling source;
# every output its own load; ngspice's .meas takes the 50 % crossings (from the edge's span
# on) and the levels before the edge and at the window's end.
# Returns dict O -> {rise_max rise_vec rise_min fall_max fall_vec fall_min} (ns), and
# per,O,E|P,V -> the delay (ns) of vector V (evaluate E, precharge P)
proc delay_check {cell netlist corner s a load dir} {
    global MC
    set info [cell_info $cell]
    set ins [dict get $info inputs]; set outs [dict get $info output]; set clk [dict get $info clock]
    lassign $MC(corner,$corner) model V T
    set N [expr {1 << [llength $ins]}]
    set ports [subckt_pins $netlist $cell]
    set span [list apply {{x} { expr {$::MC(ev_edge_slews) * $x} }}]
    set settle [list apply {{L} { expr {$::MC(ev_settle_ns) + $::MC(ev_settle_ns_per_pf) * $L} }}]
    # the timeline (tech/params.tcl MC(ev_*)): an edge's 50 % point one span after the
    # previous window ends (the first after MC(ev_t0_ns)); its window: span + settle
    set tE [expr {$MC(ev_t0_ns) + [{*}$span $s]}]
    set endE [expr {$tE + [{*}$span $s] + [{*}$settle $load]}]
    set tR [expr {$MC(ev_t0_ns) + [{*}$span $a]}]
    set tD [expr {$tR + [{*}$span $a] + [{*}$settle $load] + [{*}$span $a]}]
    set tF [expr {$tD + [{*}$span $a] + [{*}$settle 0] + [{*}$span $s]}]
    set endP [expr {$tF + [{*}$span $s] + [{*}$settle $load]}]
    set sets [dict create E {} P {}]
    for {set v 0} {$v < $N} {incr v} {
        if {[llength [lmap o $outs { if {[fval $info $o $v]} { set o } else continue }]]} { dict lappend sets E $v }
        dict lappend sets P $v
    }
    set vh [expr {$MC(delay_th) * $V}]
    set names {}; set decks {}
    foreach kind {E P} {
        set vs [dict get $sets $kind]
        for {set i 0} {$i < [llength $vs]} {incr i $MC(report_check_delay_batch)} {
            set part [lrange $vs $i [expr {$i + $MC(report_check_delay_batch) - 1}]]
            set d "* tests/t12_report.tcl: CLK->output delays of $cell, $corner, $load pF, [expr {$kind eq "E" ? "evaluate" : "precharge"}], vectors [lindex $part 0]..[lindex $part end]\n"
            append d ".lib cornerMOSlv.lib $model\n.include $netlist\n.temp $T\n.options $MC(report_check_delay_options)\n"
            append d "Vdd vdd 0 DC $V\nVhi hi 0 DC $V\n"
            if {$kind eq "E"} {
                append d "Bclk clk 0 [tanh_wave $V 0 [list [list $tE $s 1]]]\n"
                set tb [expr {$tE - [{*}$span $s]}]; set te $endE; set edge RISE
            } else {
                append d "Bclk clk 0 [tanh_wave $V 0 [list [list $tR $a 1] [list $tF $s 0]]]\n"
                append d "Bfall fall 0 [tanh_wave $V 1 [list [list $tD $a 0]]]\n"
                set tb [expr {$tF - [{*}$span $s]}]; set te $endP; set edge FALL
            }
            foreach v $part {
                set conn {}
                foreach p $ports {
                    set b [lsearch $ins $p]
                    if {$p eq [dict get $info power]} { lappend conn vdd
                    } elseif {$p eq [dict get $info ground]} { lappend conn 0
                    } elseif {$p eq $clk} { lappend conn clk
                    } elseif {$b >= 0} {
                        set one [expr {($v >> $b) & 1}]
                        lappend conn [expr {$kind eq "E" ? ($one ? "hi" : "0") : ($one ? "hi" : "fall")}]
                    } elseif {$p in $outs} { lappend conn o${v}_$p
                    } else { error "netlist port $p of $cell is not in the registry" }
                }
                append d "X$v [join $conn] $cell\n"
                foreach o $outs {
                    append d "Cl${v}_$o o${v}_$o 0 ${load}p\n"
                    if {$kind eq "P" || [fval $info $o $v]} {
                        append d ".meas tran d${v}_$o TRIG v(clk) VAL=$vh TD=${tb}n $edge=1 TARG v(o${v}_$o) VAL=$vh TD=${tb}n $edge=1\n"
                        append d ".meas tran b${v}_$o FIND v(o${v}_$o) AT=${tb}n\n"
                        append d ".meas tran e${v}_$o FIND v(o${v}_$o) AT=${te}n\n"
                    } else {
                        append d ".meas tran x${v}_$o MAX v(o${v}_$o) FROM=0 TO=${te}n\n"
                    }
                }
            }
            # run one TMAX past the window's end (the last time point must not fall short of it)
            append d ".tran [expr {$MC(report_check_delay_tmax_ns) / 10.0}]n [expr {$te + $MC(report_check_delay_tmax_ns)}]n 0 $MC(report_check_delay_tmax_ns)n\n"
            append d ".control\nset num_threads=1\n.endc\n.end\n"
            set name d_${corner}_${kind}_$i
            write_file $dir/$name.cir $d
            lappend names $name
            lappend decks [list $name $kind $part]
        }
    }
    run_decks $dir $names
    set res {}
    foreach o $outs { dict set res $o [list -1 "" 1e9 -1 "" 1e9] }
    foreach dk $decks {
        lassign $dk name kind part
        set m {}
        foreach {- n x} [regexp -all -line -inline {^\s*(\w+)\s*=\s*(\S+)} [read_file $dir/$name.log]] { dict set m [string tolower $n] $x }
        foreach v $part {
            foreach o $outs {
                set lo [string tolower $o]
                set what "$corner $load pF [expr {$kind eq "E" ? "evaluate" : "precharge"}] of vector $v, $o"
                if {$kind eq "E" && ![fval $info $o $v]} {
                    if {![dict exists $m x${v}_$lo]} { error "$what: no measurement in $dir/$name.log" }
                    if {[dict get $m x${v}_$lo] >= $vh} { error "$what: not fired, yet it reaches [dict get $m x${v}_$lo] V" }
                    continue
                }
                foreach q {d b e} { if {![dict exists $m $q${v}_$lo]} { error "$what: no $q measurement in $dir/$name.log" } }
                set from [expr {$kind eq "E" ? 0 : $V}]
                foreach {q want} [list b $from e [expr {$V - $from}]] {
                    if {abs([dict get $m $q${v}_$lo] - $want) > $MC(report_settle) * $V} {
                        error "$what: [dict get $m $q${v}_$lo] V [expr {$q eq "b" ? "before the edge" : "at the window's end"}], not settled at $want V"
                    }
                }
                set dl [expr {[dict get $m d${v}_$lo] * 1e9}]
                dict set res per,$o,$kind,$v $dl
                set i [expr {$kind eq "E" ? 0 : 3}]
                set r [dict get $res $o]
                if {$dl > [lindex $r $i]} { set r [lreplace $r $i [expr {$i + 1}] $dl $v] }
                if {$dl < [lindex $r [expr {$i + 2}]]} { lset r [expr {$i + 2}] $dl }
                dict set res $o $r
            }
        }
    }
    foreach o $outs { if {[lindex [dict get $res $o] 0] < 0 || [lindex [dict get $res $o] 3] < 0} { error "$corner $load pF: no evaluate or no precharge event of $o" } }
    return $res
}

# ---- the static reference: its delay from the kit Liberty's tables ------------------------
# the kit Liberty's cells as dicts: area; pins {PIN {dir cap_rise cap_fall}}; arcs: list of
# {out related sense {cell_rise tbl cell_fall tbl rise_transition tbl fall_transition tbl}}
# (every timing group, conditional or not: OpenSTA takes the worst of them)
proc kit_cells {file want} {
    set out {}
    foreach c [lindex [lib_parse [read_file $file]] 0 3] {
        if {[lindex $c 0] ne "group" || [lindex $c 1] ne "cell" || [lindex $c 2] ni $want} continue
        set name [lindex $c 2]
        set pins {}; set arcs {}
        foreach p [lindex $c 3] {
            if {[lindex $p 0] ne "group" || [lindex $p 1] ne "pin"} continue
            set pn [lindex $p 2]
            set a {}
            foreach x [lindex $p 3] { if {[lindex $x 0] eq "attr"} { dict set a [lindex $x 1] [lindex $x 2] } }
            # a max (late) path sees the upper end of a pin's capacitance range
            set cap {}
            foreach rf {rise fall} {
                if {[dict exists $a ${rf}_capacitance_range]} { lappend cap [lindex [lib_numbers [dict get $a ${rf}_capacitance_range]] end]
                } elseif {[dict exists $a ${rf}_capacitance]} { lappend cap [dict get $a ${rf}_capacitance]
                } elseif {[dict exists $a capacitance]} { lappend cap [dict get $a capacitance]
                } else { lappend cap 0 }
            }
            dict set pins $pn [list [dict get $a direction] {*}$cap]
            foreach t [lindex $p 3] {
                if {[lindex $t 0] ne "group" || [lindex $t 1] ne "timing"} continue
                set ta {}; set tb {}
                foreach x [lindex $t 3] {
                    if {[lindex $x 0] eq "attr"} { dict set ta [lindex $x 1] [lindex $x 2]; continue }
                    set d {}
                    foreach y [lindex $x 3] { dict set d [lindex $y 1] [lib_numbers [lindex $y 2]] }
                    dict set tb [lindex $x 1] [list [dict get $d index_1] [dict get $d index_2] [dict get $d values]]
                }
                lappend arcs [list $pn [dict get $ta related_pin] [dict get $ta timing_sense] $tb]
            }
        }
        dict set out $name [dict create pins $pins arcs $arcs]
    }
    return $out
}
# bilinear interpolation (linear extrapolation outside) of a table at (x, y)
proc interp {tbl x y} {
    lassign $tbl i1 i2 v
    set n2 [llength $i2]
    lassign [bracket $i1 $x] r0 r1 fx
    lassign [bracket $i2 $y] c0 c1 fy
    set v00 [lindex $v [expr {$r0 * $n2 + $c0}]]; set v01 [lindex $v [expr {$r0 * $n2 + $c1}]]
    set v10 [lindex $v [expr {$r1 * $n2 + $c0}]]; set v11 [lindex $v [expr {$r1 * $n2 + $c1}]]
    expr {(1 - $fx) * ((1 - $fy) * $v00 + $fy * $v01) + $fx * ((1 - $fy) * $v10 + $fy * $v11)}
}
proc bracket {idx x} {
    set n [llength $idx]
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} { incr k }
    set a [lindex $idx $k]; set b [lindex $idx [expr {$k + 1}]]
    list $k [expr {$k + 1}] [expr {($x - $a) / double($b - $a)}]
}
# the worst arrival at each output of a gate-level netlist (Yosys write_verilog): every
# input a port of transition SLEW, every output loaded by LOAD; no wires (pre-layout).
# Returns dict output -> ns
proc static_delay {netfile kit slew load outs} {
    set txt [read_file $netfile]
    set insts {}
    foreach {- type name body} [regexp -all -inline {\m(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);} $txt] {
        set conn {}
        foreach {- p n} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] { dict set conn $p [string trim $n] }
        lappend insts [list $type $name $conn]
    }
    set alias {}
    foreach {- a b} [regexp -all -inline {assign\s+(\S+)\s*=\s*(\S+)\s*;} $txt] { dict set alias $a $b }
    proc ::net_of {alias n} { while {[dict exists $alias $n]} { set n [dict get $alias $n] }; return $n }
    set types [lsort -unique [lmap i $insts {lindex $i 0}]]
    set K [kit_cells $kit $types]
    # the load of every net: the pins it drives (rise, fall capacitance) + LOAD at outputs
    set capr {}; set capf {}
    foreach o $outs { dict set capr [net_of $alias $o] $load; dict set capf [net_of $alias $o] $load }
    foreach i $insts {
        lassign $i type name conn
        dict for {p n} $conn {
            lassign [dict get $K $type pins $p] dir cr cf
            if {$dir ne "input"} continue
            set n [net_of $alias $n]
            if {![dict exists $capr $n]} { dict set capr $n 0.0; dict set capf $n 0.0 }
            dict set capr $n [expr {[dict get $capr $n] + $cr}]
            dict set capf $n [expr {[dict get $capf $n] + $cf}]
        }
    }
    # arrival and slew {rise fall} of every net; inputs at 0 with SLEW
    set at {}; set sl {}
    set done 0
    set todo $insts
    while {[llength $todo]} {
        set left {}
        foreach i $todo {
            lassign $i type name conn
            set ready 1
            dict for {p n} $conn {
                if {[lindex [dict get $K $type pins $p] 0] ne "input"} continue
                set n [net_of $alias $n]
                if {![dict exists $at $n]} {
                    if {[regexp {^_} $n]} { set ready 0 } else { dict set at $n {0 0}; dict set sl $n [list $slew $slew] }
                }
            }
            if {!$ready} { lappend left $i; continue }
            foreach arc [dict get $K $type arcs] {
                lassign $arc op rp sense tb
                set on [net_of $alias [dict get $conn $op]]
                set in [net_of $alias [dict get $conn $rp]]
                set cl [list [dict get $capr $on] [dict get $capf $on]]
                foreach {orf tblname trname} {0 cell_rise rise_transition 1 cell_fall fall_transition} {
                    set irfs [switch -- $sense { positive_unate {list $orf} negative_unate {list [expr {1 - $orf}]} default {list 0 1} }]
                    foreach irf $irfs {
                        set s [lindex [dict get $sl $in] $irf]
                        set a [expr {[lindex [dict get $at $in] $irf] + [interp [dict get $tb $tblname] $s [lindex $cl $orf]]}]
                        set t [interp [dict get $tb $trname] $s [lindex $cl $orf]]
                        if {![dict exists $at $on]} { dict set at $on {-1e9 -1e9}; dict set sl $on {0 0} }
                        if {$a > [lindex [dict get $at $on] $orf]} { dict set at $on [lreplace [dict get $at $on] $orf $orf $a] }
                        if {$t > [lindex [dict get $sl $on] $orf]} { dict set sl $on [lreplace [dict get $sl $on] $orf $orf $t] }
                    }
                }
            }
        }
        if {[llength $left] == [llength $todo]} { error "static_delay: the netlist has a loop or an undriven net" }
        set todo $left
    }
    set res {}
    foreach o $outs { dict set res $o [tcl::mathfunc::max {*}[dict get $at [net_of $alias $o]]] }
    return $res
}

# ---- a gate: |got - want| within tol % of want ----------------------------------------------
proc within {got want tol} { expr {abs($got - $want) <= $tol / 100.0 * abs($want)} }
# a gate and its planted cases: the value itself must pass; x(1 + k tol) for k = +-1.2
# must fail, for k = +-0.8 pass (on a 5 % tolerance: x1.06, x0.94 fail, x1.04, x0.96 pass)
# (the planted cases in the main pass only: they judge the gate, not the report)
proc gate {what got want tol} {
    if {![string is double -strict $got]} { jbad "$what: '$got' is not a number"; return }
    if {[within $got $want $tol]} { jok "$what: $got vs $want (tol $tol %)" } else { jbad "$what: $got vs $want, off by more than $tol %" }
    if {$::JMODE ne "main"} return
    foreach k {1.2 -1.2 0.8 -0.8} {
        set f [expr {1 + $k * $tol / 100.0}]
        set p [within [expr {$got * $f}] $want $tol]
        if {$p == (abs($k) < 1)} { ok "  planted x[format %.6g $f]: [expr {$p ? "passes" : "fails"}]" } else { bad "  planted x[format %.6g $f] on $what: [expr {$p ? "passes" : "fails"}]" }
    }
}

# a delay gate: |got - want| within max(pct % of want, ns); planted: the reported value
# x(1 + k tol) (tol the gate's relative width at want) must fail for k = +-1.2, pass for +-0.8
proc time_tol {want} { expr {max($::MC(bench_tol_time_pct), 100.0 * $::MC(bench_tol_time_ns) / abs($want))} }
proc time_gate {what got want} {
    set tol [time_tol $want]
    gate $what $got $want $tol
}
# CPU seconds of the waited-for children (ngspice decks) so far
proc child_cpu {} {
    set st [read_file /proc/self/stat]
    set w [regexp -all -inline {\S+} [string range $st [string last ")" $st] end]]
    expr {([lindex $w 13] + [lindex $w 14]) / double([exec getconf CLK_TCK])}
}

# ---- the views: size, devices, stacks, derived here -------------------------------------------
# the MOS devices of a SPICE netlist: {ports devices}, a device {name n|p drain gate source}
# (Magic's trailing '#' of a net name dropped)
proc mos_devices {f} {
    regsub -all {\n\+} [read_file $f] { } txt
    set ports {}; set devs {}
    foreach l [split $txt \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set ports [lsearch -all -inline -not -glob [lrange $w 2 end] *=*]; continue }
        set i [lsearch -regexp $w {^sg13_lv_[np]mos$}]
        if {$i < 0} continue
        if {$i != 5} { error "$f: cannot read the device line '$l'" }
        lappend devs [list [lindex $w 0] [string index [lindex $w 5] 8] {*}[lmap n [lrange $w 1 3] {string trimright $n #}]]
    }
    if {![llength $ports]} { error "$f: no .subckt line" }
    list $ports $devs
}
# the longest series chain of type T: devices joined by nets that touch exactly two channel
# terminals, both of type T, and no gate and no port
proc series_max {ports devs t} {
    set touch {}
    foreach d $devs {
        lassign $d n dt a g b
        dict lappend touch $g gate
        foreach x [list $a $b] { dict lappend touch $x $dt:$n }
    }
    set parent {}
    foreach d $devs { if {[lindex $d 1] eq $t} { dict set parent [lindex $d 0] [lindex $d 0] } }
    proc ::uf_root {pv x} { upvar $pv p; while {[dict get $p $x] ne $x} { set x [dict get $p $x] }; return $x }
    dict for {net who} $touch {
        if {$net in $ports || [llength $who] != 2 || "gate" in $who} continue
        lassign $who u v
        if {![string match $t:* $u] || ![string match $t:* $v]} continue
        set ru [uf_root parent [string range $u 2 end]]; set rv [uf_root parent [string range $v 2 end]]
        if {$ru ne $rv} { dict set parent $ru $rv }
    }
    set size {}
    foreach x [dict keys $parent] { dict incr size [uf_root parent $x] }
    expr {[dict size $size] ? [tcl::mathfunc::max {*}[dict values $size]] : 0}
}
# the dynamic nodes: a PMOS gated by the clock with one channel terminal on the power pin;
# its other terminal, when an NMOS channel touches it.  Each one's stack: the most NMOS
# levels on a simple path over nets from it to ground (channels in parallel one level),
# never through another port or dynamic node; footed: ground cannot be reached once the
# NMOS gated by the clock are taken out.  Returns dict node -> {stack footed|unfooted}
proc dyn_stacks {ports devs clk pwr gnd} {
    set adj {}
    foreach d $devs {
        lassign $d n t a g b
        if {$t ne "n" || $a eq $b} continue
        dict lappend adj $a [list $b $g]; dict lappend adj $b [list $a $g]
    }
    set dyn {}
    foreach d $devs {
        lassign $d n t a g b
        if {$t ne "p" || $g ne $clk} continue
        foreach {x y} [list $a $b $b $a] { if {$x eq $pwr && $y ne $pwr && [dict exists $adj $y]} { lappend dyn $y } }
    }
    set dyn [lsort -unique $dyn]
    set stop [lmap x [concat $ports $dyn] { if {$x eq $gnd} continue; set x }]
    set res {}
    foreach x $dyn {
        set n [levels $adj $x $gnd $stop [list $x]]
        dict set res $x [list $n [expr {[reaches $adj $x $gnd $stop $clk] ? "unfooted" : "footed"}]]
    }
    return $res
}
proc levels {adj at gnd stop seen} {
    set best -1
    if {![dict exists $adj $at]} { return -1 }
    foreach o [lsort -unique [lmap e [dict get $adj $at] {lindex $e 0}]] {
        if {$o eq $gnd} { set best [expr {max($best, 1)}]; continue }
        if {$o in $seen || $o in $stop} continue
        set r [levels $adj $o $gnd $stop [concat $seen [list $o]]]
        if {$r > 0} { set best [expr {max($best, $r + 1)}] }
    }
    return $best
}
proc reaches {adj from gnd stop clk} {
    set todo [list $from]; set seen [list $from]
    while {[llength $todo]} {
        set todo [lassign $todo at]
        if {![dict exists $adj $at]} continue
        foreach e [dict get $adj $at] {
            lassign $e o g
            if {$g eq $clk} continue
            if {$o eq $gnd} { return 1 }
            if {$o in $seen || $o in $stop} continue
            lappend seen $o; lappend todo $o
        }
    }
    return 0
}
# a vector from the report's name of it (the data pins at 1, joined by +, or none); "" when
# the name is not one
proc vector_of {ins name} {
    if {$name eq "none"} { return 0 }
    set v 0
    foreach p [split $name +] {
        set b [lsearch -exact $ins $p]
        if {$b < 0} { return "" }
        set v [expr {$v | (1 << $b)}]
    }
    return $v
}
proc fmt_fF {loads} { join [lmap x $loads {format %g [expr {$x * 1000}]}] { and } }

# ---- what this test derives, once a cell (the simulations) ----------------------------------
# dict: figures {w h site site_w nn np dyn pmax}; liberty (corner -> parsed); slew aux
# specload; simloads; delays (corner,load -> delay_check's dict); energy (corner ->
# energy_check's dict); ref (ref/run.tcl's dict) and sta (corner -> output -> ns)
proc derive {cell md} {
    global MC top work libdir parts
    set info [cell_info $cell]
    set outs [dict get $info output]; set clk [dict get $info clock]
    set T [dict create full [file exists $top/ref/$cell.v]]
    set L {}
    foreach c $MC(corners) {
        if {![file exists $libdir/${cell}_$c.lib]} { error "no $libdir/${cell}_$c.lib" }
        dict set L $c [lib_parse [read_file $libdir/${cell}_$c.lib]]
    }
    dict set T liberty $L
    set tr [lib_table [dict get $L [lindex $MC(corners) 0]] $cell [lindex $outs 0] $clk rising_edge cell_rise]
    dict set T slew [lindex $tr 0 [lindex $MC(spec_point) 0]]
    dict set T aux [lindex $tr 0 1]
    dict set T specload [lindex $tr 1 [lindex $MC(spec_point) 1]]
    dict set T simloads [lmap x $MC(report_loads) { if {[llength [lmap y [lindex $tr 1] { if {abs($y - $x) < 1e-9} { set y } else continue }]]} continue; set x }]
    # the views of the same run (make cell), for the figures and the simulations
    lassign [run tclsh $top/scripts/cell.tcl $cell -ifstale] rc out
    if {$rc} { error "make cell: [lastline $out]" }
    set nl $top/run/$cell/$cell.$MC(char_view).spice
    if {"figures" in $parts} {
        lassign [lef_size $top/run/$cell/$cell.lef] w h
        set sl [read_file $top/tech/me_site.lef]
        if {![regexp {SITE\s+(\S+)} $sl - site] || ![regexp {SIZE\s+([\d.]+)\s+BY} $sl - sw]} { error "tech/me_site.lef: no SITE or SIZE" }
        lassign [mos_devices $nl] ports devs
        set nn [llength [lsearch -all -index 1 $devs n]]; set np [llength [lsearch -all -index 1 $devs p]]
        set dyn [dyn_stacks $ports $devs $clk [dict get $info power] [dict get $info ground]]
        dict set T figures [dict create w $w h $h site $site site_w $sw nn $nn np $np dyn $dyn pmax [series_max $ports $devs p] nser [series_max $ports $devs n]]
        puts "     t12: $cell from the views: LEF $w x $h um, site $site $sw um, $nn nmos + $np pmos, dynamic nodes [dict size $dyn], pmos series [series_max $ports $devs p]"
    }
    if {"delays" in $parts && [llength [dict get $T simloads]]} {
        set dnl [report_netlist $md {one session a corner on\s+`([^`]+)`} delay]
        set ddir [deck_dir delays]
        foreach c $MC(corners) {
            foreach load [dict get $T simloads] {
                set t0 [clock milliseconds]; set c0 [child_cpu]
                dict set T delays $c,$load [delay_check $cell $dnl $c [dict get $T slew] [dict get $T aux] $load $ddir]
                puts "     t12: delays of $cell at $c, $load pF: [format %.1f [expr {[child_cpu] - $c0}]] CPU-s, [secs_since $t0] s"
            }
        }
    }
    if {"static" in $parts} {
        lassign [run tclsh $top/ref/run.tcl $cell -out $work/ref] rc out
        if {$rc} { error "ref/run.tcl: [lastline $out]" }
        set R [read_file $work/ref/ref.tcl]
        dict set T ref $R
        set load [lindex $MC(report_loads) end]
        foreach c $MC(corners) {
            dict set T sta $c [static_delay $work/ref/net.v $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$MC(ref_kit_lib,$c).lib [dict get $R slew] $load $outs]
        }
        # a wrong static function must fail ref/run.tcl
        foreach f [glob -nocomplain $top/tests/cases/report/${cell}_*.v] {
            lassign [run tclsh $top/ref/run.tcl $cell -out $work/ref_case -v $f] rc out
            if {$rc && [string match "*ref function*" $out]} { ok "planted [file tail $f] fails: [lastline $out]" } else { bad "planted [file tail $f] was not caught: [lastline $out]" }
        }
    }
    if {"energy" in $parts} {
        set enl [report_netlist $md {netlist\s+`([^`]+)`} energy]
        set dir [deck_dir energy]
        foreach c $MC(corners) {
            set t0 [clock milliseconds]; set c0 [child_cpu]
            dict set T energy $c [energy_check $cell $enl $c [dict get $T slew] [lindex $MC(report_loads) end] $dir]
            puts "     t12: energy of $cell at $c: [format %.1f [expr {[child_cpu] - $c0}]] CPU-s, [secs_since $t0] s"
        }
    }
    return $T
}
# the netlist the report names (RE's capture), relative to the tree or absolute; it must exist
proc report_netlist {md re what} {
    if {![regexp $re $md - f]} { error "the report names no $what netlist" }
    if {[file pathtype $f] ne "absolute"} { set f $::top/$f }
    if {![file exists $f]} { error "the report's $what netlist $f does not exist" }
    return $f
}
# a folder of this test's decks, with the kit's .spiceinit
proc deck_dir {name} {
    set d $::work/$name
    file mkdir $d
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $d/.spiceinit
    return $d
}
proc lef_size {f} {
    if {![regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} [read_file $f] - w h]} { error "no SIZE in $f" }
    list $w $h
}

# ---- the verdict on a report's text, against what derive found -----------------------------
proc judge {cell md T} {
    global MC parts
    md_init $md
    set info [cell_info $cell]
    set ins [dict get $info inputs]; set outs [dict get $info output]; set clk [dict get $info clock]
    set N [expr {1 << [llength $ins]}]
    set L [dict get $T liberty]
    set slew [dict get $T slew]; set aux [dict get $T aux]; set simloads [dict get $T simloads]

    # -- the title: the cell's name; the figure table: size, devices, stacks (from the
    #    views), verdicts --
    if {"figures" in $parts} {
        md_prose "the cell's name" {^# (\S+)$} [list $cell]
        set F [dict get $T figures]
        dict with F {}
        set sites [expr {$w / $site_w}]
        set sites [expr {abs($sites - round($sites)) < 1e-6 ? round($sites) : "not a whole number of"}]
        set smax [tcl::mathfunc::max -1 {*}[lmap {k v} $dyn {lindex $v 0}]]
        set rows [md_table "| figure | value |"]
        # DRC and LVS: the verdicts t1 gates (make libcheck: every cell 0 kit DRC errors, alone
        # and in its arrays, and a match in netgen and in the kit deck), so the only true ones
        foreach {key want} [list size "$w x $h um ([format %.2f [expr {$w * $h}]] um2), $sites sites of $site" \
                transistors "[expr {$nn + $np}] ($nn nmos, $np pmos)" \
                "longest series stack (extracted)" [expr {[dict get $T full] ? "nmos $smax (dynamic node to ground, foot counted), pmos $pmax" : "nmos $nser, pmos $pmax"}] \
                "kit DRC, cell" "0 errors" "kit DRC, abutment array" "0 errors" \
                "netgen LVS" "match (no property error)" "kit KLayout LVS (strict ports)" "match"] {
            set r [md_row $rows "the figure table" $key]
            if {$r eq ""} continue
            set v [md_cell $r 1]
            if {$v eq $want} { jok "$cell $key: $v" } else { jbad "[md_at $r] ($key): '$v', from the views '$want'" }
        }
        # a module's report (a cell with a static reference) names its dynamic nodes
        set r [expr {[dict get $T full] ? [md_row $rows "the figure table" "dynamic nodes (extracted, scripts/stack.tcl)"] : ""}]
        if {$r ne ""} {
            set v [md_cell $r 1]
            set got {}
            set parsed [regexp {^(\d+): (.*)$} $v - n list]
            if {$parsed} {
                set items [regexp -all -inline {(\S+) \(stack (\d+), (footed|unfooted)\)} $list]
                foreach {x node k ft} $items { dict set got $node [list $k $ft] }
                # the list must be those items and nothing else
                if {[join [lmap {x node k ft} $items {set x}] ", "] ne $list} { set parsed 0 }
            }
            set want [join [lmap {k x} $dyn {string cat "$k (stack [lindex $x 0], [lindex $x 1])"}] ", "]
            set same [expr {$parsed && $n == [dict size $dyn] && [dict size $got] == [dict size $dyn]}]
            if {$same} { dict for {k x} $dyn { if {![dict exists $got $k] || [dict get $got $k] ne $x} { set same 0 } } }
            if {$same} { jok "$cell dynamic nodes: $v" } else { jbad "[md_at $r] (dynamic nodes): '$v', from the extraction '[dict size $dyn]: $want'" }
        }
        # the specify point: the committed Liberty's delays there and its mean leakage
        md_prose "the specify point (Liberty index_1, index_2)" {^(CLK->\S+) at input slew (\S+) ns, load (\S+) pF \(committed Liberty} \
            [list "CLK->[join $outs /]" $slew [dict get $T specload]]
        set head "| corner |"
        foreach o $outs { append head " evaluate ($o rise) ps | precharge ($o fall) ps |" }
        set rows [md_table "$head leakage pW (mean of states) |"]
        foreach c $MC(corners) {
            set r [md_row $rows "the specify-point table" "$c ($MC(corner,$c))"]
            if {$r eq ""} continue
            set lib [dict get $L $c]
            set col 1
            set want {}
            foreach o $outs {
                foreach {type tbl} {rising_edge cell_rise falling_edge cell_fall} {
                    lappend want $col [format %.1f [expr {[lib_at [lib_table $lib $cell $o $clk $type $tbl] $slew [dict get $T specload]] * 1000}]]
                    incr col
                }
            }
            foreach e [lib_flat $lib] { if {[lindex $e 0 end] eq "cell_leakage_power"} { set leak [lindex $e 1] } }
            lappend want $col [format %.1f $leak]
            foreach {k x} $want {
                set v [md_cell $r $k]
                if {$v eq $x} { jok "$cell $c specify point, column $k: $v = the Liberty's" } else { jbad "[md_at $r] ($c, column $k): '$v', the committed Liberty $x" }
            }
        }
    }

    # -- delays at MC(report_loads): a table load = the committed Liberty's value; any other =
    #    this test's own simulation within the bench's time tolerance; the worst vectors --
    if {"delays" in $parts} {
        md_prose "the report loads (fF)" {^## Delays at (.+) fF$} [list [fmt_fF $MC(report_loads)]]
        md_prose "the report slew and its index" {^CLK->output at input slew (\S+) ns \(index_1\[(\d+)\] of the committed Liberty\)} [list $slew [lindex $MC(spec_point) 0]]
        set th [format %g [expr {$MC(delay_th) * 100}]]
        md_prose "the delay thresholds (%)" {precharge \(output fall at CLK fall\), (\S+) %-(\S+) %\.} [list $th $th]
        if {[llength $simloads]} {
            set nE 0; set per {}
            for {set v 0} {$v < $N} {incr v} {
                set f 0
                foreach o $outs { if {[fval $info $o $v]} { incr f; dict incr per $o } }
                if {$f} { incr nE }
            }
            md_prose "the simulated loads (fF)" {^at any other load \((.+) fF\), this script's own simulation} [list [fmt_fF $simloads]]
            md_prose "the evaluate sets" {every vector that fires O \((.+) of (\d+)\), held from} \
                [list [join [lmap o $outs {string cat $o " " [dict get $per $o]}] ", "] $N]
            md_prose "the precharge set" {precharge of O: every vector \((\d+)\): all data inputs high} [list $N]
            md_prose "the precharge slews and levels" {^rises \((\S+) ns\) and every output fires, the inputs (\d) in the vector fall \((\S+) ns\)} [list $aux 0 $aux]
            md_prose "the events" {between its (\d+) events$} [list [expr {[llength $simloads] * ($nE + $N)}]]
            md_prose "the delay simulation's options" {^\((.+), TMAX (\S+) ns: `MC\(report_delay_\*\)`\)} [list $MC(report_delay_options) $MC(report_delay_tmax_ns)]
        }
        set head "| corner | load pF |"
        foreach o $outs { append head " CLK->$o evaluate ps | CLK->$o precharge ps |" }
        set drows [md_table "$head from |"]
        foreach c $MC(corners) {
            set lib [dict get $L $c]
            foreach load $MC(report_loads) {
                set r [md_row $drows "the delay table" $c $load]
                if {$r eq ""} continue
                set grid [expr {$load ni $simloads}]
                set col 2
                set src [md_cell $r [expr {2 + 2 * [llength $outs]}]]
                if {$src ne [expr {$grid ? "Liberty" : "simulated"}]} { jbad "[md_at $r] ($c $load pF): the report says '$src', but the load is [expr {$grid ? "" : "not "}]a table load" }
                foreach o $outs {
                    if {$grid} {
                        foreach {type tbl} {rising_edge cell_rise falling_edge cell_fall} {
                            set want [format %.1f [expr {[lib_at [lib_table $lib $cell $o $clk $type $tbl] $slew $load] * 1000}]]
                            set v [md_cell $r $col]
                            if {$v ne $want} { jbad "[md_at $r] ($c $load pF CLK->$o $type): '$v' ps, the committed Liberty $want ps" } else { jok "$cell $c $load pF CLK->$o $type $v ps = the Liberty's" }
                            incr col
                        }
                        continue
                    }
                    lassign [dict get $T delays $c,$load $o] rmax rvec rmin fmax fvec fmin
                    foreach {what mx mn vec} [list evaluate $rmax $rmin $rvec precharge $fmax $fmin $fvec] {
                        set rep [md_cell $r $col]
                        set want [format %.4f [expr {$mx * 1000}]]
                        time_gate "[md_at $r] ($cell $c $load pF CLK->$o $what, ps; the report, this test's worst, vector $vec)" $rep $want
                        if {$::JMODE eq "main"} {
                            # planted: the best vector's delay in place of the worst must fail
                            set best [expr {$mn * 1000}]
                            if {[within $best $want [time_tol $want]]} { bad "  planted min-for-max on $cell $c CLK->$o $what ([format %.1f $best] ps against $want ps): passes" } else { ok "  planted min-for-max ([format %.1f $best] ps): fails" }
                        }
                        incr col
                    }
                    if {$::JMODE eq "main"} {
                        # planted: evaluate and precharge swapped must fail
                        set rep_r [lindex $r 1 [expr {$col - 2}]]; set rep_f [lindex $r 1 [expr {$col - 1}]]
                        set wr [expr {$rmax * 1000}]; set wf [expr {$fmax * 1000}]
                        if {[string is double -strict $rep_r] && [string is double -strict $rep_f] && [within $rep_f $wr [time_tol $wr]] && [within $rep_r $wf [time_tol $wf]]} { bad "  planted swap on $cell $c CLK->$o: evaluate $rep_f / precharge $rep_r passes" } else { ok "  planted evaluate/precharge swapped on CLK->$o: fails" }
                    }
                }
            }
        }
        # the worst vectors of the simulated loads: each named vector is in its set, and in this
        # test's simulation its delay is within the time tolerance of the set's worst
        if {[llength $simloads]} {
            md_prose "the worst vectors' naming" {^The worst vectors of the simulated figures \(the data pins at (\d)\):$} [list 1]
            set head "| corner | load pF |"
            foreach o $outs { append head " worst vector, CLK->$o evaluate | worst vector, CLK->$o precharge |" }
            set vrows [md_table $head]
            foreach c $MC(corners) {
                foreach load $simloads {
                    set r [md_row $vrows "the worst-vector table" $c $load]
                    if {$r eq ""} continue
                    set S [dict get $T delays $c,$load]
                    set col 2
                    foreach o $outs {
                        lassign [dict get $S $o] rmax rvec rmin fmax fvec fmin
                        foreach {kind mx wv} [list E $rmax $rvec P $fmax $fvec] {
                            set name [md_cell $r $col]
                            set v [vector_of $ins $name]
                            set what "[md_at $r] ($c $load pF CLK->$o [expr {$kind eq "E" ? "evaluate" : "precharge"}] worst vector '$name')"
                            if {$v eq ""} { jbad "$what: not a vector of [join $ins {, }]"
                            } elseif {![dict exists $S per,$o,$kind,$v]} { jbad "$what: not in the set ([expr {$kind eq "E" ? "it does not fire $o" : "?"}])"
                            } else {
                                set d [expr {[dict get $S per,$o,$kind,$v] * 1000}]
                                set want [expr {$mx * 1000}]
                                if {[within $d $want [time_tol $want]]} { jok "$what: [format %.1f $d] ps here, the worst [format %.1f $want] ps" } else {
                                    jbad "$what: [format %.1f $d] ps in this test's simulation, the worst is [format %.1f $want] ps ([vector_name_of $ins $wv])"
                                }
                            }
                            incr col
                        }
                    }
                }
            }
        }
    }

    # -- leakage: the committed Liberty's, the least and largest states named --
    if {"leakage" in $parts} {
        set rows [md_table "| corner | cell_leakage_power pW (mean of states) | states | least pW (state) | largest pW (state) |"]
        foreach c $MC(corners) {
            set r [md_row $rows "the leakage table" $c]
            if {$r eq ""} continue
            set cl ""; set st {}
            foreach e [lib_flat [dict get $L $c]] {
                set k [lindex $e 0 end]; set g [lindex $e 0 end-1]
                if {$k eq "cell_leakage_power"} { set cl [lindex $e 1] }
                if {[string match leakage_power* $g] && $k in {value when}} { dict set st $g $k [lindex $e 1] }
            }
            set vals [lmap {g x} $st {dict get $x value}]
            foreach {col want} [list 1 [format %.1f $cl] 2 [dict size $st]] {
                set v [md_cell $r $col]
                if {$v eq $want} { jok "$cell $c leakage column $col: $v = the Liberty's" } else { jbad "[md_at $r] ($c leakage, column $col): '$v', the committed Liberty $want" }
            }
            foreach {col ext} {3 min 4 max} {
                set x [tcl::mathfunc::$ext {*}$vals]
                set whens [lmap {g s} $st { if {[dict get $s value] == $x} { dict get $s when } else continue }]
                set v [md_cell $r $col]
                if {[regexp {^(\S+) \(`(.*)`\)$} $v - n w] && $n eq [format %.1f $x] && $w in $whens} { jok "$cell $c leakage $ext: $v = the Liberty's" } else {
                    jbad "[md_at $r] ($c leakage, the [expr {$ext eq "min" ? "least" : "largest"}] state): '$v', the committed Liberty [format %.1f $x] (`[join $whens {` or `}]`)"
                }
            }
        }
    }

    # -- energy per cycle: this test's own simulation; the worst vector named --
    if {"energy" in $parts} {
        md_prose "the energy sequence's length" {^One transient over every vector of the data inputs \((\d+) cycles in the order$} [list $N]
        md_prose "the energy sequence" {^s_k = (\d+) k mod (\d+), after (\d+) cycles of the sequence's last vectors\), netlist$} [list $MC(report_vector_mul) $N $MC(report_history)]
        md_prose "the energy cycle (ns)" {A cycle of (\S+) ns: precharge \(CLK low\)} [list $MC(report_period_ns)]
        # the slews are 20-80 % (this test's tanh edges: 2 atanh(0.6))
        md_prose "the slew's thresholds (%)" {CLK and data edges tanh, (\d+)-(\d+) %$} {20 80}
        md_prose "the energy slew and load" {^(\S+) ns; every output \((.+)\) loaded by (\S+) fF\.} [list $slew [join $outs {, }] [fmt_fF [lindex $MC(report_loads) end]]]
        md_prose "the load energy's exponent" {the loads' C V\^(\d) included} {2}
        set rows [md_table "| corner | precharge, mean | evaluate, mean | cycle, mean | cycle, worst (data pins at 1) |"]
        foreach c $MC(corners) {
            set r [md_row $rows "the energy table" $c]
            if {$r eq ""} continue
            set E [dict get $T energy $c]
            set sp 0.0; set se 0.0; set worst -1e99; set wv ""; set byv {}
            dict for {k x} $E {
                lassign $x p e vec
                set sp [expr {$sp + $p}]; set se [expr {$se + $e}]
                dict set byv $vec [expr {$p + $e}]
                if {$p + $e > $worst} { set worst [expr {$p + $e}]; set wv $vec }
            }
            set n [dict size $E]
            foreach {what col val} [list "mean precharge" 1 [expr {$sp / $n}] "mean evaluate" 2 [expr {$se / $n}] \
                    "mean cycle" 3 [expr {($sp + $se) / $n}] "worst cycle" 4 $worst] {
                set cellv [md_cell $r $col]
                gate "[md_at $r] ($cell $c energy, $what, fJ; the report, this test)" [lindex $cellv 0] [format %.4f $val] $MC(report_energy_tol_pct)
            }
            set wname ""
            regexp {^\S+ \((.*)\)$} [lindex $r 1 4] - wname
            set v [vector_of $ins $wname]
            set what "[md_at $r] ($c energy, worst vector '$wname')"
            if {$v eq "" || ![dict exists $byv $v]} { jbad "$what: not a vector of [join $ins {, }]" } elseif {[within [dict get $byv $v] $worst $MC(report_energy_tol_pct)]} {
                jok "$what: [format %.3f [dict get $byv $v]] fJ here, the worst [format %.3f $worst] fJ"
            } else { jbad "$what: [format %.3f [dict get $byv $v]] fJ in this test's simulation, the worst is [format %.3f $worst] fJ ([vector_name_of $ins $wv])" }
        }
    }

    # -- the static reference: ref/run.tcl again; the CDL area and delays beside it --
    if {"static" in $parts} {
        set R [dict get $T ref]
        md_prose "the equations of the static reference" {\(equations \((\d)\)-\((\d)\) as the prefix tree\)} {1 2}
        set cl [join [lmap {t n} [dict get $R cells] {string cat "$n x $t"}] ", "]
        md_prose "the static cells and area (um2)" {^(\d+) cells \((.*)\), (\S+) um2 from the kit Liberty\.$} [list [dict get $R ncells] $cl [format %.2f [dict get $R area]]]
        if {"figures" in $parts} {
            set F [dict get $T figures]
            set area [expr {[dict get $F w] * [dict get $F h]}]
            md_prose "the CDL area (um2, LEF) and its ratio to the static area" {^The CDL cell: (\S+) um2, (\S+) x the static area\.$} \
                [list [format %.2f $area] [format %.2f [expr {$area / [dict get $R area]}]]]
        }
        md_prose "the static reference's input transition (ns)" {^(\S+) ns, every output loaded as given} [list [dict get $R slew]]
        set head "| corner | load pF |"
        foreach o $outs { append head " static ->$o ps (from) | CDL CLK->$o ps | CDL / static |" }
        set rows [md_table $head]
        foreach c $MC(corners) {
            set lib [dict get $L $c]
            foreach load $MC(report_loads) {
                set r [md_row $rows "the static table" $c $load]
                if {$r eq ""} continue
                set col 2
                foreach o $outs {
                    lassign [dict get $R delay,$c,$load,$o] ds from
                    set want "[format %.1f [expr {$ds * 1000}]] ($from)"
                    set v [md_cell $r $col]
                    if {$v ne $want} { jbad "[md_at $r] (static $c $load pF ->$o): '$v', OpenSTA $want" } else { jok "$cell static $c $load pF ->$o: $v" }
                    # the CDL evaluate delay: the Liberty's at a table load, this test's simulation else
                    set cdl [md_cell $r [expr {$col + 1}]]
                    if {$load ni $simloads} {
                        set x [format %.1f [expr {[lib_at [lib_table $lib $cell $o $clk rising_edge cell_rise] $slew $load] * 1000}]]
                        if {$cdl eq $x} { jok "$cell static table $c $load pF CDL CLK->$o $cdl = the Liberty's" } else { jbad "[md_at $r] ($c $load pF CDL CLK->$o): '$cdl', the committed Liberty $x" }
                    } elseif {"delays" in $parts} {
                        time_gate "[md_at $r] ($cell static table $c $load pF CDL CLK->$o, ps; the report, this test's worst)" $cdl [format %.4f [expr {[lindex [dict get $T delays $c,$load $o] 0] * 1000}]]
                    }
                    # the ratio: the report's CDL delay over OpenSTA's (rounding of both allowed)
                    set q [md_cell $r [expr {$col + 2}]]
                    if {[string is double -strict $q] && [string is double -strict $cdl] && abs($q - $cdl / ($ds * 1000)) <= 0.005 + 0.05 / ($ds * 1000) + 1e-9} {
                        jok "$cell static table $c $load pF CDL/static ->$o $q"
                    } else { jbad "[md_at $r] ($c $load pF CDL / static ->$o): '$q', $cdl / [format %.1f [expr {$ds * 1000}]] = [format %.3f [expr {[string is double -strict $cdl] ? $cdl / ($ds * 1000) : 0}]]" }
                    incr col 3
                }
            }
        }
        # OpenSTA's delay at the last report load against the kit Liberty's tables, here
        if {$::JMODE eq "main"} {
            set load [lindex $MC(report_loads) end]
            foreach c $MC(corners) {
                foreach o $outs {
                    gate "$cell static ->$o $c $load pF: OpenSTA vs the kit tables" [lindex [dict get $R delay,$c,$load,$o] 0] [dict get $T sta $c $o] $MC(ref_sta_tol_pct)
                }
            }
        }
    }
    # the tolerances the closing words state
    if {"delays" in $parts} {
        md_prose "the time tolerance" {within max\((\S+) %, (\S+) ps\), the bench's time tolerance} [list $MC(bench_tol_time_pct) [format %g [expr {$MC(bench_tol_time_ns) * 1000}]]]
    }
    if {"energy" in $parts} {
        md_prose "the energy tolerance" {^(\S+) %, `MC\(report_energy_tol_pct\)`\)} [list $MC(report_energy_tol_pct)]
    }
    # every figure of the report checked by something above
    if {$::COVER} {
        set un [md_unclaimed]
        foreach u $un { jbad $u }
        if {![llength $un]} { jok "$cell: every figure of the report is checked (every table cell, every number on the other lines)" }
    }
}
proc vector_name_of {ins v} {
    set ones [lmap p $ins { if {($v >> [lsearch $ins $p]) & 1} { set p } else continue }]
    expr {[llength $ones] ? [join $ones +] : "none"}
}

# ---- planted report cases: rows {file from to expect} (a header line naming them), each one
# text edit of a copy of the report (from found exactly once; "-" no edit); a FAIL must name
# the edited line ("report line N")
proc report_cases {cell md T} {
    global top
    set n 0
    foreach r [case_rows c-report $top/tests/cases/report/cases.tsv] {
        if {[lsort [dict keys $r]] ne {expect file from to}} { bad "a c-report row has not the columns file, from, to, expect: $r"; continue }
        dict with r {}
        if {$file ne "reports/$cell.md"} continue
        if {$expect ni {PASS FAIL}} { bad "c-report: expect '$expect' is neither PASS nor FAIL"; continue }
        incr n
        set tag "'[string range $from 0 40]' -> '[string range $to 0 40]'"
        set m $md; set ln 0
        if {$from ne "-"} {
            lassign [edit_once $md $from $to] k m ln
            if {$k != 1} { bad "case $tag: the text is in the report $k times, not once"; continue }
        }
        set ::JMODE case; set ::JFAIL {}
        if {[catch {judge $cell $m $T} err]} { lappend ::JFAIL "crash: $err" }
        set ::JMODE main
        set got [expr {[llength $::JFAIL] ? "FAIL" : "PASS"}]
        set named [llength [lsearch -all -glob $::JFAIL "*report line $ln\[ ,:(\]*"]]
        if {$got ne $expect} {
            bad "case $tag: $got, want $expect[expr {[llength $::JFAIL] ? " ([lindex $::JFAIL 0])" : ""}]"
        } elseif {$expect eq "FAIL" && !$named} {
            bad "case $tag: fails, but no FAIL names report line $ln: [lindex $::JFAIL 0]"
        } else {
            ok "case $tag: $got as expected[expr {$expect eq "FAIL" ? " ([lindex [lsearch -all -inline -glob $::JFAIL "*report line $ln\[ ,:(\]*"] 0])" : ""}]"
        }
    }
    if {!$n} { bad "no report case of $cell ran" }
}

# development: one cell (pending or not), its report and Liberty from elsewhere, some parts
set allparts {figures delays leakage static energy}
set opt [dict create -cell "" -report "" -lib $top/lib -only $allparts]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts "error: usage: tclsh tests/t12_report.tcl ?-cell CELL? ?-report FILE.md? ?-lib DIR? ?-only {$allparts}?"; exit 1 }
    dict set opt $k $v
}
set parts [dict get $opt -only]
foreach p $parts { if {$p ni $allparts} { puts "error: -only takes parts of {$allparts}, not '$p'"; exit 1 } }
set libdir [file normalize [dict get $opt -lib]]
# the cells: every released cell has a report; a module (a static reference ref/CELL.v) the
# full one, any other the figure table and the specify point (parts: figures)
if {[dict get $opt -cell] ne ""} {
    check_cell_name [dict get $opt -cell]
    set cells [list [dict get $opt -cell]]
} else {
    set cells $RELEASED
    if {![llength [lmap c $cells { if {[file exists $top/ref/$c.v]} { set c } else continue }]]} { bad "no released cell of cells/LIST has a static reference (ref/CELL.v)" }
    foreach f [glob -nocomplain $top/ref/*.v] {
        set c [file rootname [file tail $f]]
        if {$c in $CELLS && $c ni $RELEASED} { pending $c "no report (its delays and leakage come from the Liberty)" }
    }
}
set JMODE main
set COVER [expr {[llength $parts] == [llength $allparts]}]
# this test's own stack derivation on the written netlists of tests/cases/stack/: a
# five-high footed node ((A|E) in parallel one level) and the same without its foot
foreach {f want} {five_footed.spice {dn {5 footed}} five_nofoot.spice {dn {4 unfooted}}} {
    lassign [mos_devices $top/tests/cases/stack/$f] ports devs
    set got [dyn_stacks $ports $devs CLK VDD VSS]
    if {$got eq $want} { ok "t12's stack derivation on tests/cases/stack/$f: $got" } else { bad "t12's stack derivation on tests/cases/stack/$f: $got, want $want" }
}
set userparts $parts
foreach cell $cells {
    set parts [expr {[file exists $top/ref/$cell.v] ? $userparts : [lmap p $userparts { if {$p eq "figures"} { set p } else continue }]}]
    set rfile [expr {[dict get $opt -report] ne "" ? [file normalize [dict get $opt -report]] : "$top/reports/$cell.md"}]
    if {![file exists $rfile]} { bad "$cell: no $rfile (make report C=$cell)"; continue }
    set md [read_file $rfile]
    if {[catch {derive $cell $md} T]} { bad "$cell: $T"; continue }
    judge $cell $md $T
    if {$COVER} { report_cases $cell $md $T } else { puts "note: -only $userparts: no figure coverage and no planted report cases" }
}
set parts $userparts
set full [lmap c $cells { if {[file exists $top/ref/$c.v]} { set c } else continue }]
finish [expr {[llength $full] ? "t12 reports of [join $cells {, }] (modules: [join $full {, }]; $parts): size, devices, stacks from the views; delays off the grid and energy by independent simulations; delays at table loads and leakage = Liberty; static reference re-derived; every figure checked; planted report cases" : "t12 no released module with a static reference yet (pending lines above)"}]
