# Test 12: every figure of the cell reports of issue 7 item 6 (reports/CELL.md of each
# cell with a static reference ref/CELL.v) against an independent derivation.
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
#   * leakage: equal to the committed Liberty (the bench re-simulates the leakage states).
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
# (PARTS from {delays leakage static energy}): one cell's report and Liberty from elsewhere.
source [file join [file dirname [info script]] lib.tcl]
source $top/scripts/liberty.tcl
cd $top
kit_or_die
set work $top/run/tests/t12
file delete -force $work
file mkdir $work

# ---- the report's figures ----------------------------------------------------------------
# the rows of a markdown table after the line that starts with HEAD: lists of cells
proc md_table {md head} {
    set ls [split $md \n]
    set i [lsearch -glob $ls "$head*"]
    if {$i < 0} { error "no table headed '$head'" }
    set out {}
    for {incr i 2} {$i < [llength $ls] && [string match |* [lindex $ls $i]]} {incr i} {
        lappend out [lmap c [lrange [split [lindex $ls $i] |] 1 end-1] {string trim $c}]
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
# Returns dict O -> {rise_max rise_vec rise_min fall_max fall_vec fall_min} (ns)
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
proc gate {what got want tol} {
    if {[within $got $want $tol]} { ok "$what: $got vs $want (tol $tol %)" } else { bad "$what: $got vs $want, off by more than $tol %" }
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

# the static reference part of a report
proc static_check {cell md outs} {
    global MC top work
    lassign [run tclsh $top/ref/run.tcl $cell -out $work/ref] rc out
    if {$rc} { bad "$cell: ref/run.tcl: [lastline $out]"; return }
    set R [read_file $work/ref/ref.tcl]
    set cl [join [lmap {t n} [dict get $R cells] {string cat "$n x $t"}] ", "]
    if {![string match "*[dict get $R ncells] cells ($cl), [format %.2f [dict get $R area]] um2 from the kit Liberty*" [string map {\n " "} $md]]} {
        bad "$cell: the report's static cells and area are not ref/run.tcl's ([dict get $R ncells] cells ($cl), [format %.2f [dict get $R area]] um2)"
    } else { ok "$cell static: [dict get $R ncells] cells, [format %.2f [dict get $R area]] um2 as reported" }
    set srows [md_table $md "| corner | load pF | static"]
    foreach c $MC(corners) {
        foreach load $MC(report_loads) {
            set row [lsearch -inline -index 1 [lsearch -inline -index 0 -all $srows $c] $load]
            set col 2
            foreach o $outs {
                lassign [dict get $R delay,$c,$load,$o] ds from
                set want "[format %.1f [expr {$ds * 1000}]] ($from)"
                if {[lindex $row $col] ne $want} { bad "$cell static $c $load pF ->$o: report [lindex $row $col], OpenSTA $want" }
                incr col 3
            }
        }
    }
    # OpenSTA's delay at the last report load against the kit Liberty's tables, here
    set load [lindex $MC(report_loads) end]
    foreach c $MC(corners) {
        set mine [static_delay $work/ref/net.v $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$MC(ref_kit_lib,$c).lib [dict get $R slew] $load $outs]
        foreach o $outs {
            gate "$cell static ->$o $c $load pF: OpenSTA vs the kit tables" [lindex [dict get $R delay,$c,$load,$o] 0] [dict get $mine $o] $MC(ref_sta_tol_pct)
        }
    }
    # a wrong static function must fail
    foreach f [glob -nocomplain $top/tests/cases/report/${cell}_*.v] {
        lassign [run tclsh $top/ref/run.tcl $cell -out $work/ref_case -v $f] rc out
        if {$rc && [string match "*ref function*" $out]} { ok "planted [file tail $f] fails: [lastline $out]" } else { bad "planted [file tail $f] was not caught: [lastline $out]" }
    }

}

# development: one cell (pending or not), its report and Liberty from elsewhere, some parts
set opt [dict create -cell "" -report "" -lib $top/lib -only {delays leakage static energy}]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts "error: usage: tclsh tests/t12_report.tcl ?-cell CELL? ?-report FILE.md? ?-lib DIR? ?-only {delays leakage static energy}?"; exit 1 }
    dict set opt $k $v
}
set parts [dict get $opt -only]
foreach p $parts { if {$p ni {delays leakage static energy}} { puts "error: -only takes parts of {delays leakage static energy}, not '$p'"; exit 1 } }
set libdir [file normalize [dict get $opt -lib]]
if {[dict get $opt -cell] ne ""} {
    check_cell_name [dict get $opt -cell]
    set full [list [dict get $opt -cell]]
} else {
    set full [lsort [lmap f [glob -nocomplain $top/ref/*.v] {
        set c [file rootname [file tail $f]]; if {$c in $CELLS} { set c } else continue
    }]]
    if {![llength $full]} { bad "no cell of cells/LIST has a static reference (ref/CELL.v)" }
    foreach c $full { if {$c ni $RELEASED} { pending $c "no report (its delays and leakage come from the Liberty)" } }
    set full [lmap c $full { if {$c in $RELEASED} { set c } else continue }]
}
foreach cell $full {
    set info [cell_info $cell]
    set outs [dict get $info output]; set clk [dict get $info clock]
    set rfile [expr {[dict get $opt -report] ne "" ? [file normalize [dict get $opt -report]] : "$top/reports/$cell.md"}]
    if {![file exists $rfile]} { bad "$cell: no $rfile (make report C=$cell)"; continue }
    set md [read_file $rfile]
    set L {}
    foreach c $MC(corners) {
        if {![file exists $libdir/${cell}_$c.lib]} { bad "$cell: no $libdir/${cell}_$c.lib"; continue }
        dict set L $c [lib_parse [read_file $libdir/${cell}_$c.lib]]
    }
    if {[dict size $L] != [llength $MC(corners)]} continue
    set slew [lindex [lib_table [dict get $L [lindex $MC(corners) 0]] $cell [lindex $outs 0] $clk rising_edge cell_rise] 0 [lindex $MC(spec_point) 0]]
    set aux [lindex [lib_table [dict get $L [lindex $MC(corners) 0]] $cell [lindex $outs 0] $clk rising_edge cell_rise] 0 1]

    # -- delays at MC(report_loads): a table load = the committed Liberty's value at that
    #    point; any other = this test's own simulation, within the bench's time tolerance --
    set drows [md_table $md "| corner | load pF | CLK->"]
    set nd 0; set ns 0
    if {"delays" in $parts} {
        set dnl ""
        if {![regexp {one session a corner on\s+`([^`]+)`} $md - dnl]} { set dnl "" }
        if {$dnl ne "" && [file pathtype $dnl] ne "absolute"} { set dnl $top/$dnl }
        if {$dnl eq "$top/run/$cell/$cell.$MC(char_view).spice"} {
            lassign [run tclsh $top/scripts/cell.tcl $cell -ifstale] rc out
            if {$rc} { bad "$cell: make cell: [lastline $out]"; continue }
        }
        set ddir $work/delays
        file mkdir $ddir
        file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $ddir/.spiceinit
        foreach c $MC(corners) {
            set lib [dict get $L $c]
            foreach load $MC(report_loads) {
                set row [lsearch -inline -index 0 -all $drows $c]
                set row [lsearch -inline -index 1 $row $load]
                if {$row eq ""} { bad "$cell $c $load pF: no delay row in the report"; continue }
                set i2 [lindex [lib_table $lib $cell [lindex $outs 0] $clk rising_edge cell_rise] 1]
                set grid [expr {[llength [lmap x $i2 { if {abs($x - $load) < 1e-9} { set x } else continue }]] > 0}]
                set src [lindex $row end]
                if {$src ne [expr {$grid ? "Liberty" : "simulated"}]} { bad "$cell $c $load pF: the report says '$src', but the load is [expr {$grid ? "" : "not "}]a table load" }
                if {$grid} {
                    set col 2
                    foreach o $outs {
                        foreach {type tbl} {rising_edge cell_rise falling_edge cell_fall} {
                            set want [format %.1f [expr {[lib_at [lib_table $lib $cell $o $clk $type $tbl] $slew $load] * 1000}]]
                            if {[lindex $row $col] ne $want} { bad "$cell $c $load pF CLK->$o $type: report [lindex $row $col] ps, Liberty $want ps" } else { incr nd }
                            incr col
                        }
                    }
                    continue
                }
                # off the grid: this test's own simulation
                if {$dnl eq "" || ![file exists $dnl]} { bad "$cell: the report names no delay netlist that exists ('$dnl')"; continue }
                set t0 [clock milliseconds]; set c0 [child_cpu]
                if {[catch {delay_check $cell $dnl $c $slew $aux $load $ddir} S]} { bad "$cell $c $load pF delays: $S"; continue }
                puts "     t12: delays of $cell at $c, $load pF: [format %.1f [expr {[child_cpu] - $c0}]] CPU-s, [secs_since $t0] s"
                set col 2
                set got {}
                foreach o $outs {
                    lassign [dict get $S $o] rmax rvec rmin fmax fvec fmin
                    set rep_r [lindex $row $col]; set rep_f [lindex $row [expr {$col + 1}]]
                    foreach {what rep mx mn vec} [list evaluate $rep_r $rmax $rmin $rvec precharge $rep_f $fmax $fmin $fvec] {
                        set want [format %.4f [expr {$mx * 1000}]]
                        time_gate "$cell $c $load pF CLK->$o $what (ps; report, this test's worst, vector $vec)" $rep $want
                        incr ns
                        # planted: the best vector's delay in place of the worst must fail
                        set best [expr {$mn * 1000}]
                        if {[within $best $want [time_tol $want]]} { bad "  planted min-for-max on $cell $c CLK->$o $what ([format %.1f $best] ps against $want ps): passes" } else { ok "  planted min-for-max ([format %.1f $best] ps): fails" }
                    }
                    # planted: evaluate and precharge swapped must fail
                    set wr [expr {$rmax * 1000}]; set wf [expr {$fmax * 1000}]
                    if {[within $rep_f $wr [time_tol $wr]] && [within $rep_r $wf [time_tol $wf]]} { bad "  planted swap on $cell $c CLK->$o: evaluate $rep_f / precharge $rep_r passes" } else { ok "  planted evaluate/precharge swapped on CLK->$o: fails" }
                    incr col 2
                }
            }
        }
        ok "$cell: $nd delays at table loads = the committed Liberty's, $ns off the grid checked by this test's simulation"
    }

    # -- leakage: the committed Liberty's --
    set lrows [md_table $md "| corner | cell_leakage_power"]
    if {"leakage" in $parts} {
        foreach c $MC(corners) {
            set lib [dict get $L $c]
            set lrow [lsearch -inline -index 0 $lrows $c]
            set cl ""; set vals {}
            foreach e [lib_flat $lib] {
                if {[lindex $e 0 end] eq "cell_leakage_power"} { set cl [lindex $e 1] }
                if {[string match leakage_power* [lindex $e 0 end-1]] && [lindex $e 0 end] eq "value"} { lappend vals [lindex $e 1] }
            }
            set want [list [format %.1f $cl] [llength $vals] [format %.1f [tcl::mathfunc::min {*}$vals]] [format %.1f [tcl::mathfunc::max {*}$vals]]]
            set got [list [lindex $lrow 1] [lindex $lrow 2] [lindex [lindex $lrow 3] 0] [lindex [lindex $lrow 4] 0]]
            if {$got ne $want} { bad "$cell $c leakage: report $got, Liberty $want" } else { ok "$cell $c leakage $got pW (mean, states, least, largest) = the Liberty's" }
        }
    }

    # -- the static reference --
    if {"static" in $parts} { static_check $cell $md $outs }
    # -- energy per cycle: this test's own simulation --
    if {"energy" ni $parts} continue
    if {![regexp {netlist\s+`([^`]+)`} $md - nl]} { bad "$cell: the report names no energy netlist"; continue }
    if {[file pathtype $nl] ne "absolute"} { set nl $top/$nl }
    if {$nl eq "$top/run/$cell/$cell.$MC(char_view).spice"} {
        lassign [run tclsh $top/scripts/cell.tcl $cell -ifstale] rc out
        if {$rc} { bad "$cell: make cell: [lastline $out]"; continue }
    }
    if {![file exists $nl]} { bad "$cell: no energy netlist $nl"; continue }
    set erows [md_table $md "| corner | precharge, mean"]
    set dir $work/energy
    file mkdir $dir
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    foreach c $MC(corners) {
        set t0 [clock milliseconds]
        set c0 [child_cpu]
        if {[catch {energy_check $cell $nl $c $slew [lindex $MC(report_loads) end] $dir} E]} { bad "$cell $c energy: $E"; continue }
        puts "     t12: energy of $cell at $c, [dict size $E] vectors: [format %.1f [expr {[child_cpu] - $c0}]] CPU-s, [secs_since $t0] s"
        set sp 0.0; set se 0.0; set worst -1e99; set wv ""
        dict for {k v} $E {
            lassign $v p e vec
            set sp [expr {$sp + $p}]; set se [expr {$se + $e}]
            if {$p + $e > $worst} { set worst [expr {$p + $e}]; set wv $vec }
        }
        set N [dict size $E]
        set row [lsearch -inline -index 0 $erows $c]
        if {$row eq ""} { bad "$cell $c: no energy row in the report"; continue }
        foreach {what col val} [list "mean precharge" 1 [expr {$sp / $N}] "mean evaluate" 2 [expr {$se / $N}] \
                "mean cycle" 3 [expr {($sp + $se) / $N}] "worst cycle" 4 $worst] {
            gate "$cell $c energy, $what (fJ; report, this test)" [lindex [lindex $row $col] 0] [format %.4f $val] $MC(report_energy_tol_pct)
        }
        set ones [lmap p [dict get $info inputs] {if {($wv >> [lsearch [dict get $info inputs] $p]) & 1} { set p } else continue}]
        puts "     this test's worst vector at $c: ([join $ones +]) [format %.3f $worst] fJ; the report's: [lindex $row 4]"
    }
}
finish [expr {[llength $full] ? "t12 reports of [join $full {, }] ($parts): delays off the grid and energy by independent simulations, delays at table loads and leakage = Liberty, static reference re-derived" : "t12 no released module with a static reference yet (pending lines above)"}]
