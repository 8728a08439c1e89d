#!/usr/bin/env tclsh
# make report C=CELL: a short report of one cell, reports/CELL.md and reports/CELL.png,
# from the run folder (make cell, make check) and the committed Liberty.
#   tclsh scripts/report.tcl CELL ?-lib DIR? ?-netlist FILE? ?-out DIR? ?-only energy|delays?
# Every cell: size, devices, stacks, DRC and LVS verdicts, CLK->output delays and leakage
# at the specify point (MC(spec_point)).  A cell with a static reference (ref/CELL.v) gets
# the comparison of issue 7 item 6 besides: its dynamic nodes (scripts/stack.tcl), the
# CLK->output delays at the loads MC(report_loads) at every corner (a table load from the
# Liberty, any other simulated here: delay_sim below), leakage per state,
# energy per cycle (one long transient over every vector, below), and the same function
# as static CMOS on the kit's sg13g2_stdcell (ref/run.tcl: Yosys, OpenSTA) with the ratios.
#   -lib DIR      the Liberty CELL_<corner>.lib from DIR instead of lib/ (development)
#   -netlist FILE the netlist of the energy and delay simulations instead of run/CELL/CELL.<MC(char_view)>.spice
#   -out DIR      write CELL.md (and .png) into DIR instead of reports/
#   -only energy  the energy simulation alone: prints its figures, writes nothing in reports/
#   -only delays  the simulated CLK->output delays alone (the report loads off the Liberty's
#                 grid, below): prints them, writes nothing in reports/
#   -reuse 1      (development) no simulation: post-process run/report/CELL/energy_<corner>.dat
#                 and delay_<corner>.log again
# The simulations run in run/report/CELL/ (decks, logs, energy_<corner>.tcl per vector,
# delay_<corner>.cir/.log).  The simulated delays and the energy figures are checked by
# tests/t12_report.tcl, each with its own simulation.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
source $top/scripts/liberty.tcl
set cell [lindex $argv 0]
check_cell_name $cell
set libdir $top/lib
set netlist ""
set outdir $top/reports
set only ""
set reuse 0
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -lib { set libdir [file normalize $v] }
        -netlist { set netlist [file normalize $v] }
        -out { set outdir [file normalize $v] }
        -only { if {$v ni {energy delays}} { fail "-only takes energy or delays" }; set only $v }
        -reuse { set reuse [string is true -strict $v] }
        default { fail "usage: tclsh scripts/report.tcl CELL ?-lib DIR? ?-netlist FILE? ?-out DIR? ?-only energy|delays? ?-reuse 1?" }
    }
}
set r $top/run/$cell
set info [cell_info $cell]
set outs [dict get $info output]
set clk [dict get $info clock]
set full [file exists $top/ref/$cell.v]

# ---- energy per cycle: ONE long transient over every vector ----------------------------
# The cell at one corner, every output loaded by LOAD pF, its power pin on its own DC
# source, ground at 0.  The vectors run as one cyclic sequence s_k = (MC(report_vector_mul)
# k) mod 2^n (input i is bit i, in the registry's order); the transient starts
# MC(report_history) cycles early with the sequence's last vectors, so every measured
# cycle follows the same vectors as in any other simulation of the sequence.  A cycle of
# MC(report_period_ns): the precharge half (CLK falls at its start, the data change in its
# middle: falling-edge flops), then the evaluate half (CLK rises at its start); each edge
# a tanh of 20-80 % time SLEW, its 50 % point MC(report_edge_slews) slews after that
# start, drawn as PWL segments of a quarter slew over +-3 slews.  ngspice writes the
# supply current (wrdata); it is integrated here, trapezoid, split linearly at the
# half-cycle bounds: energy = VDD x the charge the supply delivers (the loads' C V^2
# included; the CLK and data sources' own charge is their drivers', not counted).  Every
# output must be settled at the end of every half-cycle: 0 after precharge, its function
# after evaluate, within MC(report_settle) x VDD.
# Returns a dict: seq (the vectors s_k), pre, eval (fJ, lists by k).
proc energy_pwl {L0 edges V slew} {
    set tau [expr {$slew / log(4.0)}]
    set pts [list 0 [expr {$L0 * $V}]]
    set L $L0
    foreach {t50 L1} $edges {
        if {$L1 == $L} continue
        for {set i -12} {$i <= 12} {incr i} {
            set x [expr {$i * $slew / 4.0}]
            set f [expr {$i == -12 ? 0.0 : $i == 12 ? 1.0 : 0.5 * (1 + tanh($x / $tau))}]
            lappend pts [format %.7e [expr {($t50 + $x) * 1e-9}]] [format %.6g [expr {($L + ($L1 - $L) * $f) * $V}]]
        }
        set L $L1
    }
    set s "PWL("
    set c 0
    foreach {t v} $pts { append s "$t $v "; if {[incr c] % 8 == 0} { append s "\n+ " } }
    return "[string trimright $s "\n+ "])"
}
proc energy_long {cell netlist corner slew load dir} {
    global MC
    set info [cell_info $cell]
    set ins [dict get $info inputs]; set outs [dict get $info output]
    set clk [dict get $info clock]; set fn [dict get $info function]
    lassign $MC(corner,$corner) model V T
    set n [llength $ins]; set N [expr {1 << $n}]
    set h $MC(report_history); set P $MC(report_period_ns)
    set e [expr {$MC(report_edge_slews) * $slew}]
    set seq {}
    for {set k 0} {$k < $N} {incr k} { lappend seq [expr {($MC(report_vector_mul) * $k) % $N}] }
    # simulated cycle j (0 .. N+h-1) applies s_((j-h) mod N)
    set J [expr {$N + $h}]
    set cyc {}
    for {set j 0} {$j < $J} {incr j} { lappend cyc [lindex $seq [expr {($j - $h + $N) % $N}]] }
    set ports [subckt_pins $netlist $cell]
    set d "* scripts/report.tcl: energy per cycle of $cell at $corner, one transient over every vector\n"
    append d ".lib cornerMOSlv.lib $model\n.include $netlist\n.temp $T\n.options reltol=1e-4\n"
    append d "Vsup vsup 0 DC $V\n"
    set conn {}
    foreach p $ports {
        if {$p eq [dict get $info power]} { lappend conn vsup
        } elseif {$p eq [dict get $info ground]} { lappend conn 0
        } else { lappend conn n_[string tolower $p] }
    }
    append d "X1 [join $conn] $cell\n"
    foreach o $outs { append d "Cl_$o n_[string tolower $o] 0 [format %.6g [expr {$load * 1e-12}]]\n" }
    # CLK low from the start (cycle 0 starts in precharge): rises at jP + P/2 + e, falls at (j+1)P + e
    set ce {}
    for {set j 0} {$j < $J} {incr j} {
        lappend ce [expr {$j * $P + $P / 2.0 + $e}] 1
        if {$j < $J - 1} { lappend ce [expr {($j + 1) * $P + $e}] 0 }
    }
    append d "V$clk n_[string tolower $clk] 0 [energy_pwl 0 $ce $V $slew]\n"
    foreach p $ins {
        set b [lsearch $ins $p]
        set ed {}
        for {set j 1} {$j < $J} {incr j} { lappend ed [expr {$j * $P + $P / 4.0 + $e}] [expr {([lindex $cyc $j] >> $b) & 1}] }
        append d "V$p n_[string tolower $p] 0 [energy_pwl [expr {([lindex $cyc 0] >> $b) & 1}] $ed $V $slew]\n"
    }
    set stop [expr {$J * $P}]
    append d ".tran [expr {$MC(report_tmax_ns) / 10.0}]n ${stop}n 0 $MC(report_tmax_ns)n\n"
    set onodes [lmap o $outs {string cat "v(n_" [string tolower $o] ")"}]
    append d ".control\nset num_threads=1\nrun\nset wr_singlescale\nwrdata energy_$corner.dat i(vsup) [join $onodes]\n.endc\n.end\n"
    file mkdir $dir
    write_file $dir/energy_$corner.cir $d
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    set rc 0
    if {!$::reuse} {
        file delete $dir/energy_$corner.dat
        set here [pwd]; cd $dir
        set rc [catch {exec ngspice -b energy_$corner.cir > energy_$corner.log 2>@1}]
        cd $here
    }
    if {$rc || ![file exists $dir/energy_$corner.dat]} { fail "ngspice (report energy, $corner) failed: see $dir/energy_$corner.log" }
    # integrate the supply current per half-cycle; outputs at every half-cycle end
    set nh [expr {2 * $J}]
    set half [expr {$P / 2.0 * 1e-9}]
    set q [lrepeat $nh 0.0]
    set vend [lrepeat $nh {}]
    set f [open $dir/energy_$corner.dat]
    set tp ""; set ip 0; set vp {}
    set hc 0; set tb $half
    while {[gets $f l] >= 0} {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 2 || ![string is double -strict [lindex $w 0]]} continue
        set t [lindex $w 0]; set i [lindex $w 1]; set v [lrange $w 2 end]
        if {$tp ne ""} {
            # cross the half-cycle bounds inside (tp, t]
            while {$hc < $nh && $t >= $tb} {
                set a [expr {$t > $tp ? ($tb - $tp) / ($t - $tp) : 1.0}]
                set ib [expr {$ip + $a * ($i - $ip)}]
                lset q $hc [expr {[lindex $q $hc] + 0.5 * ($ip + $ib) * ($tb - $tp)}]
                lset vend $hc [lmap x $vp y $v {expr {$x + $a * ($y - $x)}}]
                set tp $tb; set ip $ib
                set vp [lmap x $vp y $v {expr {$x + $a * ($y - $x)}}]
                incr hc; set tb [expr {($hc + 1) * $half}]
            }
            if {$hc < $nh} { lset q $hc [expr {[lindex $q $hc] + 0.5 * ($ip + $i) * ($t - $tp)}] }
        }
        set tp $t; set ip $i; set vp $v
    }
    close $f
    # the last bound is the stop time itself
    if {$hc == $nh - 1 && abs($tp - $nh * $half) < 1e-15} { lset vend $hc $vp; incr hc }
    if {$hc < $nh} { fail "report energy ($corner): the transient ends at $tp s, before half-cycle $hc ends" }
    set pre {}; set ev {}
    for {set k 0} {$k < $N} {incr k} {
        set j [expr {$k + $h}]
        set vec [lindex $cyc $j]
        foreach {hh want} [list [expr {2 * $j}] {} [expr {2 * $j + 1}] eval] {
            foreach o $outs x [lindex $vend $hh] {
                set w 0
                if {$want eq "eval"} {
                    set ex [dict get $fn $o]
                    foreach p $ins { regsub -all "\\m$p\\M" $ex [expr {($vec >> [lsearch $ins $p]) & 1}] ex }
                    set w [expr {[expr $ex] ? 1 : 0}]
                }
                if {abs($x - $w * $V) > $MC(report_settle) * $V} {
                    fail "report energy ($corner): vector $vec, $o at the end of [expr {$want eq "eval" ? "evaluate" : "precharge"}] is $x V, not settled at [expr {$w * $V}] V"
                }
            }
        }
        # the supply delivers current out of its + node: i(vsup) < 0
        lappend pre [expr {-$V * [lindex $q [expr {2 * $j}]] * 1e15}]
        lappend ev  [expr {-$V * [lindex $q [expr {2 * $j + 1}]] * 1e15}]
    }
    return [dict create seq $seq pre $pre eval $ev]
}
# mean and worst (largest cycle energy, with its vector) of an energy_long result
proc energy_summary {res} {
    set pre [dict get $res pre]; set ev [dict get $res eval]
    set N [llength $pre]
    set sp 0.0; set se 0.0; set worst -1e99; set wv ""
    foreach p $pre e $ev v [dict get $res seq] {
        set sp [expr {$sp + $p}]; set se [expr {$se + $e}]
        if {$p + $e > $worst} { set worst [expr {$p + $e}]; set wv $v }
    }
    return [dict create pre [expr {$sp / $N}] eval [expr {$se / $N}] cycle [expr {($sp + $se) / $N}] worst $worst worst_vector $wv]
}
# a vector (an integer, input i = bit i) as the data pins that are 1
proc vector_name {cell v} {
    set ones {}
    foreach p [dict get [cell_info $cell] inputs] { if {($v >> [lsearch [dict get [cell_info $cell] inputs] $p]) & 1} { lappend ones $p } }
    expr {[llength $ones] ? [join $ones +] : "none"}
}

# the kit's delay-table slew at the report point: index_1[MC(spec_point) 0] of its typ Liberty
proc kit_report_slew {} { lindex [kit_delay_grid] 0 [lindex $::MC(spec_point) 0] }
proc energy_netlist {} {
    global netlist r cell MC top
    if {$netlist ne ""} { return $netlist }
    set f $r/$cell.$MC(char_view).spice
    if {![file exists $f]} { fail "no [string range $f [string length $top/] end]: run make cell first (or give -netlist)" }
    return $f
}
proc energy_all {dir} {
    global MC cell
    kit_or_die
    set slew [kit_report_slew]
    set load [lindex $MC(report_loads) end]
    set nl [energy_netlist]
    set out [dict create slew $slew load $load netlist $nl]
    foreach c $MC(corners) {
        set t0 [clock milliseconds]
        set res [energy_long $cell $nl $c $slew $load $dir]
        dict set out $c $res
        dict set out $c,summary [energy_summary $res]
        write_file $dir/energy_$c.tcl $res
        progress "report: energy $cell $c" $t0
    }
    return $out
}

# ---- CLK->output delays at a load off the Liberty's grid: this script's own simulation ----
# A report load that is an index_2 point comes from the committed Liberty; any other
# (MC(report_loads) 0.005 pF) is simulated here, to the contract (char/README.md, "What is
# measured", the multi-output contract), at the report slew s (index_1[MC(spec_point) 0]):
#   evaluate  CLK->O cell_rise: the largest over every vector v with F_O(v) = 1, held from
#             the start; CLK low (precharged), then CLK rises (s);
#   precharge CLK->O cell_fall: the largest over every vector v: all data inputs high, CLK
#             rises (a = index_1[1], 0.0966 ns) and every output fires, the inputs 0 in v
#             fall (a) while CLK stays high, then CLK falls (s);
# every output loaded by the load; delays 50 %-50 % (MC(delay_th)); the event timeline of
# the contract (MC(ev_t0_ns), MC(ev_edge_slews), MC(ev_settle_ns), MC(ev_settle_ns_per_pf)).
# One ngspice session a corner (batch, one thread, the kit's .spiceinit beside the deck),
# the circuit loaded once: one instance of the cell, a capacitor on every output, every
# pin a B-source v = base + sum over its slots of amp/2 (1 + tanh((t - t50)/tau)), tau =
# slew / (2 atanh 0.6), with base, amp, t50 and tau on DC sources, so that `alter` sets
# each event up; one transient an event, measured by ngspice's `meas`.  An event stops the
# run (error) when an output that switches is not within MC(report_settle) x VDD of its
# rail before the edge or at the end of the window, or an output the vector does not fire
# reaches 50 %.  Time steps: ngspice's own control, MC(report_delay_options), TMAX
# MC(report_delay_tmax_ns).
# the kit's delay-table grid: {index_1 index_2} of TIMING_DELAY_7x7ds1 in its typ Liberty
proc kit_delay_grid {} {
    set f $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    if {![file exists $f]} { puts "nokit: no $f"; exit 1 }
    set i1 ""; set i2 ""
    foreach e [lib_flat [lib_parse [read_file $f]]] {
        if {[string match "lu_table_template(TIMING_DELAY_7x7ds1)*" [lindex $e 0 end-1]]} {
            if {[lindex $e 0 end] eq "index_1"} { set i1 [lib_numbers [lindex $e 1]] }
            if {[lindex $e 0 end] eq "index_2"} { set i2 [lib_numbers [lindex $e 1]] }
        }
    }
    if {$i1 eq "" || $i2 eq ""} { fail "the kit Liberty has no TIMING_DELAY_7x7ds1 template" }
    return [list $i1 $i2]
}
# a load that is (within 1e-9 pF) a point of the grid's index_2
proc on_grid {load i2} {
    foreach x $i2 { if {abs($x - $load) < 1e-9} { return 1 } }
    return 0
}
# the value (0/1) of output O's evaluate function at vector v (input i = bit i)
proc out_value {cell o v} {
    set info [cell_info $cell]
    set ins [dict get $info inputs]
    set ex [dict get [dict get $info function] $o]
    foreach p $ins { regsub -all "\\m$p\\M" $ex [expr {($v >> [lsearch $ins $p]) & 1}] ex }
    expr {[expr $ex] ? 1 : 0}
}
# the events of one load: list of {kind v outs levels edges tbefore tend}.  kind E (evaluate:
# outs = the outputs v fires) or P (precharge: outs = every output); levels: pin -> base
# (0/1); edges: pin -> {{t50 slew step} ...} (ns, step +-1); tbefore: where the measured
# edge's span starts (outputs checked settled there); tend: the window's end
proc delay_events {cell s a load} {
    global MC
    set info [cell_info $cell]
    set ins [dict get $info inputs]; set outs [dict get $info output]; set clk [dict get $info clock]
    set N [expr {1 << [llength $ins]}]
    set E $MC(ev_edge_slews)
    set win [list apply {{E slew L} { expr {$E * $slew + $::MC(ev_settle_ns) + $::MC(ev_settle_ns_per_pf) * $L} }} $E]
    set ev {}
    # evaluate: CLK's 50 % point at t0 + its span; the window after it
    set t1 [expr {$MC(ev_t0_ns) + $E * $s}]
    set te [expr {$t1 + [{*}$win $s $load]}]
    for {set v 0} {$v < $N} {incr v} {
        set fo [lmap o $outs { if {[out_value $cell $o $v]} { set o } else continue }]
        if {![llength $fo]} continue
        set lv [dict create $clk 0]
        foreach p $ins { dict set lv $p [expr {($v >> [lsearch $ins $p]) & 1}] }
        lappend ev [list E $v $fo $lv [dict create $clk [list [list $t1 $s 1]]] [expr {$t1 - $E * $s}] $te]
    }
    # precharge: CLK rises (a), the window at the load; the inputs 0 in v fall (a), a window
    # without the load term (the outputs hold); CLK falls (s), the window at the load
    set ones [expr {$N - 1}]
    foreach o $outs { if {![out_value $cell $o $ones]} { fail "$cell: the all-ones vector does not fire $o (the contract's precharge events need every output fired)" } }
    set tr [expr {$MC(ev_t0_ns) + $E * $a}]
    set ta [expr {$tr + [{*}$win $a $load] + $E * $a}]
    set tf [expr {$ta + [{*}$win $a 0] + $E * $s}]
    set te [expr {$tf + [{*}$win $s $load]}]
    for {set v 0} {$v < $N} {incr v} {
        set lv [dict create $clk 0]
        set ed [dict create $clk [list [list $tr $a 1] [list $tf $s -1]]]
        foreach p $ins {
            dict set lv $p 1
            if {!(($v >> [lsearch $ins $p]) & 1)} { dict set ed $p [list [list $ta $a -1]] }
        }
        lappend ev [list P $v $outs $lv $ed [expr {$tf - $E * $s}] $te]
    }
    return $ev
}
# the deck of one corner: the circuit, then a .control block that runs every event of every
# load; returns the list of {load event} in the order of the measurement names m<k>_...
proc delay_deck {cell netlist corner s a loads file} {
    global MC
    set info [cell_info $cell]
    set ins [dict get $info inputs]; set outs [dict get $info output]; set clk [dict get $info clock]
    lassign $MC(corner,$corner) model V T
    set pins [concat $clk $ins]
    # slots: the most edges a pin has in any event (CLK 2, a data pin 1)
    set slots [dict create $clk 2]
    foreach p $ins { dict set slots $p 1 }
    set d "* scripts/report.tcl: CLK->output delays of $cell at $corner, loads [join $loads {, }] pF\n"
    append d ".lib cornerMOSlv.lib $model\n.include $netlist\n.temp $T\n.options $MC(report_delay_options) noinit\n"
    append d "Vsup vsup 0 DC $V\n"
    set conn {}
    foreach p [subckt_pins $netlist $cell] {
        if {$p eq [dict get $info power]} { lappend conn vsup
        } elseif {$p eq [dict get $info ground]} { lappend conn 0
        } else { lappend conn n_[string tolower $p] }
    }
    append d "X1 [join $conn] $cell\n"
    foreach o $outs { append d "Cl_[string tolower $o] n_[string tolower $o] 0 [format %.6g [expr {[lindex $loads 0] * 1e-12}]]\n" }
    foreach p $pins {
        set q [string tolower $p]
        set terms [list "v(l_$q)"]
        append d "Vl_$q l_$q 0 DC 0\n"
        for {set j 0} {$j < [dict get $slots $p]} {incr j} {
            append d "Va_${q}_$j a_${q}_$j 0 DC 0\nVt_${q}_$j t_${q}_$j 0 DC 0\nVu_${q}_$j u_${q}_$j 0 DC 1\n"
            lappend terms "v(a_${q}_$j)*0.5*(1+tanh((time*1e9-v(t_${q}_$j))/v(u_${q}_$j)))"
        }
        append d "B$q n_$q 0 V = [join $terms { + }]\n"
    }
    set vh [expr {$MC(delay_th) * $V}]
    append d ".control\nset num_threads=1\nsave [join [lmap p [concat $clk $outs] {string cat v(n_ [string tolower $p] )}]]\n"
    set order {}
    set k 0
    foreach load $loads {
        foreach o $outs { append d "alter @cl_[string tolower $o]\[capacitance\] = [format %.6g [expr {$load * 1e-12}]]\n" }
        set tmax $MC(report_delay_tmax_ns)
        foreach e [delay_events $cell $s $a $load] {
            lassign $e kind v eo lv ed tb te
            foreach p $pins {
                set q [string tolower $p]
                append d "alter vl_$q dc = [expr {[dict get $lv $p] * $V}]\n"
                set pe [expr {[dict exists $ed $p] ? [dict get $ed $p] : {}}]
                for {set j 0} {$j < [dict get $slots $p]} {incr j} {
                    if {$j < [llength $pe]} {
                        lassign [lindex $pe $j] t50 sl step
                        set tau [expr {$sl / log((1 + 0.6) / (1 - 0.6))}]
                        append d "alter va_${q}_$j dc = [expr {$step * $V}]\nalter vt_${q}_$j dc = [format %.6g $t50]\nalter vu_${q}_$j dc = [format %.6g $tau]\n"
                    } else {
                        append d "alter va_${q}_$j dc = 0\n"
                    }
                }
            }
            # one TMAX past the window's end, so that ngspice's last time point is not short of it
            append d "tran [format %.4g $tmax]n [format %.6g [expr {$te + $tmax}]]n 0 [format %.4g $tmax]n\n"
            set c [string tolower $clk]
            set dir [expr {$kind eq "E" ? "RISE" : "FALL"}]
            foreach o $outs {
                set q [string tolower $o]
                if {$o in $eo} {
                    append d "meas tran m${k}_${q}_d TRIG v(n_$c) VAL=$vh TD=[format %.6g $tb]n $dir=1 TARG v(n_$q) VAL=$vh TD=[format %.6g $tb]n $dir=1\n"
                    append d "meas tran m${k}_${q}_b FIND v(n_$q) AT=[format %.6g $tb]n\n"
                    append d "meas tran m${k}_${q}_e FIND v(n_$q) AT=[format %.6g $te]n\n"
                } else {
                    append d "meas tran m${k}_${q}_x MAX v(n_$q) FROM=0 TO=[format %.6g $te]n\n"
                }
            }
            append d "destroy all\n"
            lappend order [list $load $e]
            incr k
        }
    }
    append d "quit\n.endc\n.end\n"
    write_file $file $d
    return $order
}
# read one corner's log: dict load,O -> {rise rise_vector fall fall_vector} (ns), the worst
# (largest) over the vector sets; stops on a missing measurement or an unsettled output
proc delay_read {cell corner order log} {
    global MC
    set V [lindex $MC(corner,$corner) 1]
    set outs [dict get [cell_info $cell] output]
    set m {}
    foreach {- n x} [regexp -all -line -inline {^(m\d+_\w+)\s*=\s*(\S+)} [read_file $log]] { dict set m $n $x }
    set res {}
    set k 0
    foreach le $order {
        lassign $le load e
        lassign $e kind v eo lv ed tb te
        set what "$corner [expr {$kind eq "E" ? "evaluate" : "precharge"}] of vector [vector_name $cell $v] at $load pF"
        foreach o $outs {
            set q [string tolower $o]
            foreach x {d b e x} {
                if {$x eq "x" ? $o ni $eo : $o in $eo} {
                    if {![dict exists $m m${k}_${q}_$x]} { fail "report delays: $what: no measurement m${k}_${q}_$x of $o (see [file tail $log])" }
                }
            }
            if {$o ni $eo} {
                if {[dict get $m m${k}_${q}_x] >= $MC(delay_th) * $V} { fail "report delays: $what: $o, which the vector does not fire, reaches [dict get $m m${k}_${q}_x] V" }
                continue
            }
            # settled at its rail before the edge and at the end of the window
            set up [expr {$kind eq "E"}]
            foreach {x want} [list b [expr {$up ? 0 : $V}] e [expr {$up ? $V : 0}]] {
                set got [dict get $m m${k}_${q}_$x]
                if {abs($got - $want) > $MC(report_settle) * $V} {
                    fail "report delays: $what: $o is $got V [expr {$x eq "b" ? "before the CLK edge" : "at the end of the window"}], not within $MC(report_settle) x VDD of $want V"
                }
            }
            set dl [expr {[dict get $m m${k}_${q}_d] * 1e9}]
            set i [expr {$up ? 0 : 2}]
            if {![dict exists $res $load,$o]} { dict set res $load,$o [list -1 "" -1 ""] }
            set cur [dict get $res $load,$o]
            if {$dl > [lindex $cur $i]} { dict set res $load,$o [lreplace $cur $i [expr {$i + 1}] $dl $v] }
        }
        incr k
    }
    foreach load [lsort -unique [lmap le $order {lindex $le 0}]] {
        foreach o $outs {
            if {![dict exists $res $load,$o] || [lindex [dict get $res $load,$o] 0] < 0 || [lindex [dict get $res $load,$o] 2] < 0} {
                fail "report delays: $corner $load pF: no evaluate or no precharge event of $o"
            }
        }
    }
    return $res
}
# the simulated delays at every load of LOADS, every corner of MC(corners): the corners'
# sessions side by side, at most MC_JOBS at once.  Returns dict CORNER -> (delay_read's
# dict), plus events,CORNER and cpu,CORNER (ngspice's CPU-s, from its shell's /proc stat)
proc delay_sim {cell netlist s a loads dir} {
    global MC
    kit_or_die
    file mkdir $dir
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    set orders {}
    foreach c $MC(corners) { dict set orders $c [delay_deck $cell $netlist $c $s $a $loads $dir/delay_$c.cir] }
    set jobs [mc_jobs]
    set ::dsim_running 0
    set ::dsim_t0 [clock milliseconds]
    foreach c $MC(corners) {
        while {$::dsim_running >= $jobs} { vwait ::dsim_running }
        if {!$::reuse} {
            file delete $dir/delay_$c.log $dir/delay_$c.cpu
            set sh "cd [list $dir] && ngspice -b delay_$c.cir > delay_$c.log 2>&1; rc=\$?; cat /proc/\$\$/stat > delay_$c.cpu; exit \$rc"
            set ch [open "|[list sh -c $sh]" r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list delay_sim_done $ch $cell $c [llength [dict get $orders $c]] $dir]
            incr ::dsim_running
        }
    }
    while {$::dsim_running > 0} { vwait ::dsim_running }
    set out {}
    foreach c $MC(corners) {
        if {![file exists $dir/delay_$c.log]} { fail "report delays: no $dir/delay_$c.log" }
        foreach l [split [read_file $dir/delay_$c.log] \n] {
            if {[regexp {^(Error|ERROR)} $l] || [string match "*fatal*" $l]} { fail "report delays ($c): ngspice: $l (see $dir/delay_$c.log)" }
        }
        dict set out $c [delay_read $cell $c [dict get $orders $c] $dir/delay_$c.log]
        dict set out events,$c [llength [dict get $orders $c]]
        set cpu ""
        if {[file exists $dir/delay_$c.cpu]} {
            # fields 16 and 17 (cutime, cstime) of /proc/PID/stat: the waited-for children's user and system time
            set st [read_file $dir/delay_$c.cpu]
            set w [regexp -all -inline {\S+} [string range $st [string last ")" $st] end]]
            set cpu [expr {([lindex $w 13] + [lindex $w 14]) / double([exec getconf CLK_TCK])}]
        }
        dict set out cpu,$c $cpu
    }
    return $out
}
proc delay_sim_done {ch cell c n dir} {
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    # a failing ngspice shows in its log, read after every session has ended
    catch {close $ch}
    progress "report: delays $cell $c ($n events)" $::dsim_t0
    incr ::dsim_running -1
}

# the report's words for the simulated delays
proc delay_text {cell simloads a nl} {
    global MC
    if {![llength $simloads]} { return "none (every load of `MC(report_loads)` is a table load)." }
    set info [cell_info $cell]
    set outs [dict get $info output]
    set N [expr {1 << [llength [dict get $info inputs]]}]
    set nE 0; set per {}
    for {set v 0} {$v < $N} {incr v} {
        set f 0
        foreach o $outs { if {[out_value $cell $o $v]} { incr f; dict incr per $o } }
        if {$f} { incr nE }
    }
    set cnt [join [lmap o $outs {string cat $o " " [dict get $per $o]}] ", "]
    return "at any other load ([join [lmap l $simloads {format %g [expr {$l * 1000}]}] { and }] fF), this script's own simulation of the
Liberty contract (char/README.md, \"What is measured\", several outputs): the worst (largest)
over the full vector sets.  Evaluate of O: every vector that fires O ($cnt of $N), held from
the start, CLK low then rising; precharge of O: every vector ($N): all data inputs high, CLK
rises ($a ns) and every output fires, the inputs 0 in the vector fall ($a ns), then CLK falls.
The CLK edge measured at the slew above, every output loaded by the load, every edge a
tanh, the contract's event timeline (`MC(ev_*)`).  ngspice, one session a corner on
`$nl`, the circuit loaded once and `alter`ed between its [expr {[llength $simloads] * ($nE + $N)}] events
($MC(report_delay_options), TMAX $MC(report_delay_tmax_ns) ns: `MC(report_delay_*)`); every
output checked settled before the edge and after it."
}
# the report loads off the grid, simulated here: {slew aux_slew loads}
proc delay_setup {} {
    global MC
    lassign [kit_delay_grid] i1 i2
    set s [lindex $i1 [lindex $MC(spec_point) 0]]
    set loads [lmap l $MC(report_loads) { if {[on_grid $l $i2]} continue; set l }]
    return [list $s [lindex $i1 1] $loads]
}
if {$only eq "delays"} {
    kit_or_die
    lassign [delay_setup] s a loads
    if {![llength $loads]} { puts "report: every load of MC(report_loads) is a table load: nothing to simulate"; exit 0 }
    set Ds [delay_sim $cell [energy_netlist] $s $a $loads $top/run/report/$cell]
    foreach c $MC(corners) {
        foreach load $loads {
            foreach o $outs {
                lassign [dict get $Ds $c $load,$o] dr vr df vf
                puts [format "DELAY %s %s %s pF CLK->%s evaluate %.2f ps (%s) precharge %.2f ps (%s)" $cell $c $load $o \
                    [expr {$dr * 1000}] [vector_name $cell $vr] [expr {$df * 1000}] [vector_name $cell $vf]]
            }
        }
        puts [format "DELAYCPU %s %s %d events %.1f CPU-s" $cell $c [dict get $Ds events,$c] [dict get $Ds cpu,$c]]
    }
    exit 0
}
if {$only eq "energy"} {
    set E [energy_all $top/run/report/$cell]
    foreach c $MC(corners) {
        set s [dict get $E $c,summary]
        puts [format "ENERGY %s %s mean precharge %.3f evaluate %.3f cycle %.3f fJ, worst %.3f fJ (vector %s)" $cell $c \
            [dict get $s pre] [dict get $s eval] [dict get $s cycle] [dict get $s worst] [dict get $s worst_vector]]
    }
    exit 0
}

# ---- the common part: size, devices, stacks, DRC and LVS, delays at the specify point ----
foreach f [list $r/$cell.lef $r/$cell.lvs.spice $r/$cell.rcx.spice $r/$cell.png $r/check/drc_cell/drc.report \
        $r/check/drc_abut/drc.report $r/check/lvs/lvs.report] {
    if {![file exists $f]} { fail "no [string range $f [string length $top/] end]: run make cell and make check first" }
}
foreach c $MC(corners) {
    if {![file exists $libdir/${cell}_$c.lib]} { fail "no [file tail $libdir]/${cell}_$c.lib: run make release C=$cell first" }
}
regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} [read_file $r/$cell.lef] - w h
set ndev 0; set nn 0; set np 0
foreach l [split [read_file $r/$cell.lvs.spice] \n] {
    if {[regexp {sg13_lv_(n|p)mos} $l - t]} { incr ndev; incr n$t }
}
proc drc_total {f} { regexp {total (\d+)} [read_file $f] - n; return $n }
set lvsok [regexp {Circuits match uniquely} [read_file $r/check/lvs/lvs.report]]
set klvsok [expr {[file exists $r/check/klvs/klvs.verdict] && [string match "KLVS PASS*" [read_file $r/check/klvs/klvs.verdict]]}]
# scripts/stack.tcl: its STACK line (it may print DYN and DYNAMIC lines too)
set sn [lindex [lsearch -inline -regexp [split [exec tclsh $top/scripts/stack.tcl $r/$cell.rcx.spice nmos] \n] {^STACK}] 2]
set sp [lindex [lsearch -inline -regexp [split [exec tclsh $top/scripts/stack.tcl $r/$cell.rcx.spice pmos] \n] {^STACK}] 2]
# the point of the specify delays, MC(spec_point) (index_1, index_2)
set rows {}
set L {}
foreach c $MC(corners) {
    set lib [lib_parse [read_file $libdir/${cell}_$c.lib]]
    dict set L $c $lib
    set row "| $c ($MC(corner,$c)) |"
    foreach o $outs {
        set tr [lib_table $lib $cell $o $clk rising_edge cell_rise]
        set slew [lindex $tr 0 [lindex $MC(spec_point) 0]]; set load [lindex $tr 1 [lindex $MC(spec_point) 1]]
        set dr [lib_at $tr $slew $load]
        set df [lib_at [lib_table $lib $cell $o $clk falling_edge cell_fall] $slew $load]
        append row " [format %.1f [expr {$dr*1000}]] | [format %.1f [expr {$df*1000}]] |"
    }
    set leak ""
    foreach e [lib_flat $lib] { if {[lindex $e 0 end] eq "cell_leakage_power"} { set leak [lindex $e 1] } }
    lappend rows "$row [format %.1f $leak] |"
}
set oname [expr {[llength $outs] == 1 ? "CLK->$outs" : "CLK->[join $outs /]"}]
set head "| corner |"; set rule "|---|"
foreach o $outs { append head " evaluate ($o rise) ps | precharge ($o fall) ps |"; append rule "---|---|" }
append head " leakage pW (mean of states) |"; append rule "---|"

set devrows "| transistors | $ndev ($nn nmos, $np pmos) |
| longest series stack (extracted) | nmos $sn, pmos $sp |"
# dynamic nodes: scripts/stack.tcl's DYN and DYNAMIC lines, when it gives them
if {$full} {
    set st [split [exec tclsh $top/scripts/stack.tcl $r/$cell.rcx.spice nmos] \n]
    set dyn [lsearch -all -inline -regexp $st {^DYN }]
    set ndyn [lindex [lsearch -inline -regexp $st {^DYNAMIC }] 1]
    if {$ndyn eq "" || [llength $dyn] == 0} { fail "scripts/stack.tcl gives no DYN/DYNAMIC lines for $cell" }
    set smax 0
    set dl [lmap l $dyn {
        if {![regexp {^DYN\s+(\S+)\s+stack\s+(\d+)\s+(footed|unfooted)} $l - node ns ft]} { fail "scripts/stack.tcl: cannot read '$l'" }
        set smax [expr {max($smax, $ns)}]
        string cat "$node (stack $ns, $ft)"
    }]
    # the NMOS figure: the longest series path from a dynamic node to ground (foot counted)
    set devrows "| transistors | $ndev ($nn nmos, $np pmos) |
| longest series stack (extracted) | nmos $smax (dynamic node to ground, foot counted), pmos $sp |
| dynamic nodes (extracted, scripts/stack.tcl) | $ndyn: [join $dl {, }] |"
}

set md "# $cell

!\[layout\]($cell.png)

| figure | value |
|---|---|
| size | $w x $h um ([format %.2f [expr {$w*$h}]] um2), [expr {round($w/$MC(site_w))}] sites of $MC(site) |
$devrows
| kit DRC, cell | [drc_total $r/check/drc_cell/drc.report] errors |
| kit DRC, abutment array | [drc_total $r/check/drc_abut/drc.report] errors |
| netgen LVS | [expr {$lvsok ? "match (no property error)" : "NO MATCH"}] |
| kit KLayout LVS (strict ports) | [expr {$klvsok ? "match" : "NO MATCH"}] |

$oname at input slew $slew ns, load $load pF (committed Liberty, lib/${cell}_<corner>.lib):

$head
$rule
[join $rows \n]
"

# ---- issue 7 item 6: the loads of MC(report_loads), leakage, energy, static reference ----
if {$full} {
    set slew [lindex [lib_table [dict get $L [lindex $MC(corners) 0]] $cell [lindex $outs 0] $clk rising_edge cell_rise] 0 [lindex $MC(spec_point) 0]]
    # delays at the report loads: a table load (index_2) from the committed Liberty at
    # (slew, load); any other simulated here (delay_sim)
    lassign [delay_setup] dslew daux simloads
    if {abs($dslew - $slew) > 1e-9} { fail "the committed Liberty's index_1 ($slew ns) is not the kit's ($dslew ns)" }
    set Ds {}
    if {[llength $simloads]} { set Ds [delay_sim $cell [energy_netlist] $dslew $daux $simloads $top/run/report/$cell] }
    set dhead "| corner | load pF |"; set drule "|---|---|"
    set vhead "| corner | load pF |"; set vrule "|---|---|"
    foreach o $outs {
        append dhead " CLK->$o evaluate ps | CLK->$o precharge ps |"; append drule "---|---|"
        append vhead " worst vector, CLK->$o evaluate | worst vector, CLK->$o precharge |"; append vrule "---|---|"
    }
    append dhead " from |"; append drule "---|"
    set drows {}; set vrows {}
    set D {}
    foreach c $MC(corners) {
        set lib [dict get $L $c]
        foreach load $MC(report_loads) {
            set row "| $c | $load |"
            set sim [expr {$load in $simloads}]
            if {$sim} { set vrow "| $c | $load |" }
            foreach o $outs {
                if {$sim} {
                    lassign [dict get $Ds $c $load,$o] dr vr df vf
                    append vrow " [vector_name $cell $vr] | [vector_name $cell $vf] |"
                } else {
                    set dr [lib_at [lib_table $lib $cell $o $clk rising_edge cell_rise] $slew $load]
                    set df [lib_at [lib_table $lib $cell $o $clk falling_edge cell_fall] $slew $load]
                }
                dict set D $c,$load,$o [list $dr $df]
                append row " [format %.1f [expr {$dr*1000}]] | [format %.1f [expr {$df*1000}]] |"
            }
            append row [expr {$sim ? " simulated |" : " Liberty |"}]
            lappend drows $row
            if {$sim} { lappend vrows $vrow }
        }
    }
    # leakage: cell_leakage_power and the range of the states
    set lrows {}
    foreach c $MC(corners) {
        set cl ""; set states {}
        set cur ""
        foreach e [lib_flat [dict get $L $c]] {
            set k [lindex $e 0 end]
            if {$k eq "cell_leakage_power"} { set cl [lindex $e 1] }
            if {[string match leakage_power* [lindex $e 0 end-1]]} {
                set g [lindex $e 0 end-1]
                if {$k eq "value"} { dict set states $g value [lindex $e 1] }
                if {$k eq "when"} { dict set states $g when [lindex $e 1] }
            }
        }
        if {$cl eq "" || [dict size $states] == 0} { fail "[file tail $libdir]/${cell}_$c.lib has no cell_leakage_power or no leakage_power states" }
        set lo ""; set hi ""
        dict for {g s} $states {
            if {$lo eq "" || [dict get $s value] < [dict get $lo value]} { set lo $s }
            if {$hi eq "" || [dict get $s value] > [dict get $hi value]} { set hi $s }
        }
        lappend lrows "| $c | [format %.1f $cl] | [dict size $states] | [format %.1f [dict get $lo value]] (`[dict get $lo when]`) | [format %.1f [dict get $hi value]] (`[dict get $hi when]`) |"
    }
    # energy per cycle
    set E [energy_all $top/run/report/$cell]
    set erows {}
    foreach c $MC(corners) {
        set s [dict get $E $c,summary]
        lappend erows [format "| %s | %.2f | %.2f | %.2f | %.2f (%s) |" $c [dict get $s pre] [dict get $s eval] [dict get $s cycle] \
            [dict get $s worst] [vector_name $cell [dict get $s worst_vector]]]
    }
    # the static reference
    run_or_die [list tclsh $top/ref/run.tcl $cell] $top/run/report/$cell/ref.log "ref/run.tcl"
    set R [read_file $top/run/ref/$cell/ref.tcl]
    if {abs([dict get $R slew] - $slew) > 1e-9} { fail "the static reference's slew [dict get $R slew] ns is not the report's $slew ns" }
    set area [expr {$w * $h}]
    set cl [join [lmap {t n} [dict get $R cells] {string cat "$n x $t"}] ", "]
    set shead "| corner | load pF |"; set srule "|---|---|"
    foreach o $outs { append shead " static ->$o ps (from) | CDL CLK->$o ps | CDL / static |"; append srule "---|---|---|" }
    set srows {}
    foreach c $MC(corners) {
        foreach load $MC(report_loads) {
            set row "| $c | $load |"
            foreach o $outs {
                lassign [dict get $R delay,$c,$load,$o] ds from
                set dc [lindex [dict get $D $c,$load,$o] 0]
                append row " [format %.1f [expr {$ds*1000}]] ($from) | [format %.1f [expr {$dc*1000}]] | [format %.2f [expr {$dc/$ds}]] |"
            }
            lappend srows $row
        }
    }
    set nl [dict get $E netlist]
    if {[string match $top/* $nl]} { set nl [string range $nl [string length $top/] end] }
    append md "
## Delays at [join [lmap x $MC(report_loads) {format %g [expr {$x*1000}]}] { and }] fF

CLK->output at input slew $slew ns (index_1\[[lindex $MC(spec_point) 0]\] of the committed Liberty), evaluate
(output rise at CLK rise) and precharge (output fall at CLK fall), 50 %-50 %.  `from`:
*Liberty*: a table load (index_2), the committed Liberty's value at that point; *simulated*:
[delay_text $cell $simloads $daux $nl]

$dhead
$drule
[join $drows \n]
[expr {[llength $vrows] ? "\nThe worst vectors of the simulated figures (the data pins at 1):\n\n$vhead\n$vrule\n[join $vrows \n]\n" : ""}]
## Leakage (committed Liberty)

| corner | cell_leakage_power pW (mean of states) | states | least pW (state) | largest pW (state) |
|---|---|---|---|---|
[join $lrows \n]

## Energy per cycle

One transient over every vector of the data inputs ([expr {1 << [llength [dict get $info inputs]]}] cycles in the order
s_k = $MC(report_vector_mul) k mod [expr {1 << [llength [dict get $info inputs]]}], after $MC(report_history) cycles of the sequence's last vectors), netlist
`$nl`.  A cycle of $MC(report_period_ns) ns: precharge (CLK low), the data changing in its middle as
falling-edge flops drive them, then evaluate (CLK high); CLK and data edges tanh, 20-80 %
[dict get $E slew] ns; every output ([join $outs {, }]) loaded by [format %g [expr {[dict get $E load]*1000}]] fF.  Energy = VDD x the charge the
cell's supply delivers (the loads' C V^2 included; what the CLK and data drivers deliver
into the pins is theirs), per half-cycle; fJ.

| corner | precharge, mean | evaluate, mean | cycle, mean | cycle, worst (data pins at 1) |
|---|---|---|---|---|
[join $erows \n]

## Beside it: the same function as static CMOS

`ref/$cell.v` (equations (1)-(2) as the prefix tree) mapped by Yosys onto the kit's
sg13g2_stdcell (typ Liberty; delay-oriented ABC, `ref/synth.tcl`), checked on every vector:
[dict get $R ncells] cells ($cl), [format %.2f [dict get $R area]] um2 from the kit Liberty.
The CDL cell: [format %.2f $area] um2, [format %.2f [expr {$area / [dict get $R area]}]] x the static area.

Worst input->output delay by OpenSTA (`ref/sta.tcl`) on the kit's Liberty of each corner
($MC(ref_kit_lib,tt), $MC(ref_kit_lib,ss)), every input an ideal port of transition
[dict get $R slew] ns, every output loaded as given; beside it the CDL cell's CLK->output
evaluate delay (above).  The static delay runs from a data input, the CDL delay from
CLK (the data are set up during precharge):

$shead
$srule
[join $srows \n]
"
}

if {!$full} {
    append md "
Generated by `make report C=$cell` (scripts/report.tcl).  The delays and the leakage are the committed
Liberty's; the independent bench (`bench/run.tcl`, test t10) re-simulates them at this table
point (`MC(spec_point)`) on every CI run.
"
} else {
    append md "
Generated by `make report C=$cell` (scripts/report.tcl).  The delays at the specify point and at the
table loads, and the leakage, are the committed Liberty's; the independent bench
(`bench/run.tcl`, test t10) re-simulates the Liberty at the specify point (`MC(spec_point)`)
on every CI run.  `tests/t12_report.tcl` checks every figure of this report, and fails on
any table cell or number that no check of it reads: the size (LEF), transistors and
stacks against its own reading of the views (the LEF, tech/me_site.lef and the C-only
extraction); the DRC and LVS verdicts against the ones test t1 gates; the delays at the
specify point and the table loads, and the leakage with its states, against the
committed Liberty; the simulated delays, their worst vectors and the energy per cycle
against its own simulation (its own decks: every vector its own instance of the cell;
delays within max($MC(bench_tol_time_pct) %, [format %g [expr {$MC(bench_tol_time_ns) * 1000}]] ps), the bench's time tolerance, energy within
$MC(report_energy_tol_pct) %, `MC(report_energy_tol_pct)`); the static reference (ref/run.tcl
again), its OpenSTA delay against the kit Liberty's tables, the CDL area and ratios; and
the numbers of the words above against tech/params.tcl and the Liberty.
"
}
file mkdir $outdir
file copy -force $r/$cell.png $outdir/$cell.png
write_file $outdir/$cell.md $md
puts "report: [expr {[string match $top/* $outdir] ? [string range $outdir [string length $top/] end] : $outdir}]/$cell.md"
