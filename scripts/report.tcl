#!/usr/bin/env tclsh
# make report C=CELL: a short report of one cell, reports/CELL.md and reports/CELL.png,
# from the run folder (make cell, make check) and the committed Liberty.
#   tclsh scripts/report.tcl CELL ?-lib DIR? ?-netlist FILE? ?-out DIR? ?-only energy?
# Every cell: size, devices, stacks, DRC and LVS verdicts, CLK->output delays and leakage
# at the specify point (MC(spec_point)).  A cell with a static reference (ref/CELL.v) gets
# the comparison of issue 7 item 6 besides: its dynamic nodes (scripts/stack.tcl), the
# CLK->output delays at the loads MC(report_loads) at every corner, leakage per state,
# energy per cycle (one long transient over every vector, below), and the same function
# as static CMOS on the kit's sg13g2_stdcell (ref/run.tcl: Yosys, OpenSTA) with the ratios.
#   -lib DIR      the Liberty CELL_<corner>.lib from DIR instead of lib/ (development)
#   -netlist FILE the netlist of the energy simulation instead of run/CELL/CELL.<MC(char_view)>.spice
#   -out DIR      write CELL.md (and .png) into DIR instead of reports/
#   -only energy  the energy simulation alone: prints its figures, writes nothing in reports/
#   -reuse 1      (development) no simulation: post-process run/report/CELL/energy_<corner>.dat again
# The simulations run in run/report/CELL/ (decks, logs, energy_<corner>.tcl per vector).
# The energy figures are checked by tests/t12_report.tcl with its own simulation.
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
        -only { if {$v ne "energy"} { fail "-only takes energy" }; set only $v }
        -reuse { set reuse [string is true -strict $v] }
        default { fail "usage: tclsh scripts/report.tcl CELL ?-lib DIR? ?-netlist FILE? ?-out DIR? ?-only energy? ?-reuse 1?" }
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
proc kit_report_slew {} {
    global MC
    set f $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    if {![file exists $f]} { puts "nokit: no $f"; exit 1 }
    foreach e [lib_flat [lib_parse [read_file $f]]] {
        if {[string match "lu_table_template(TIMING_DELAY_7x7ds1)*" [lindex $e 0 end-1]] && [lindex $e 0 end] eq "index_1"} {
            return [lindex [lib_numbers [lindex $e 1]] [lindex $MC(spec_point) 0]]
        }
    }
    fail "the kit Liberty has no TIMING_DELAY_7x7ds1 template"
}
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
# a table value at slew (an index_1 point) and any load within index_2: linear in load
# between the two index_2 points around it (lib_at at each)
proc at_load {tbl slew load} {
    set i2 [lindex $tbl 1]
    for {set k 0} {$k < [llength $i2]} {incr k} {
        if {abs([lindex $i2 $k] - $load) < 1e-9} { return [lib_at $tbl $slew [lindex $i2 $k]] }
    }
    for {set k 0} {$k < [llength $i2] - 1} {incr k} {
        set a [lindex $i2 $k]; set b [lindex $i2 [expr {$k + 1}]]
        if {$load > $a && $load < $b} {
            set ya [lib_at $tbl $slew $a]; set yb [lib_at $tbl $slew $b]
            return [expr {$ya + ($yb - $ya) * ($load - $a) / ($b - $a)}]
        }
    }
    error "load $load pF is outside the table's index_2 ($i2)"
}
if {$full} {
    set slew [lindex [lib_table [dict get $L [lindex $MC(corners) 0]] $cell [lindex $outs 0] $clk rising_edge cell_rise] 0 [lindex $MC(spec_point) 0]]
    # delays at the report loads
    set dhead "| corner | load pF |"; set drule "|---|---|"
    foreach o $outs { append dhead " CLK->$o evaluate ps | CLK->$o precharge ps |"; append drule "---|---|" }
    set drows {}
    set D {}
    foreach c $MC(corners) {
        set lib [dict get $L $c]
        foreach load $MC(report_loads) {
            set row "| $c | $load |"
            foreach o $outs {
                set dr [at_load [lib_table $lib $cell $o $clk rising_edge cell_rise] $slew $load]
                set df [at_load [lib_table $lib $cell $o $clk falling_edge cell_fall] $slew $load]
                dict set D $c,$load,$o [list $dr $df]
                append row " [format %.1f [expr {$dr*1000}]] | [format %.1f [expr {$df*1000}]] |"
            }
            lappend drows $row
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
(output rise at CLK rise) and precharge (output fall at CLK fall); between the table's loads
linear in load:

$dhead
$drule
[join $drows \n]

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

append md "
Generated by `make report C=$cell` (scripts/report.tcl).  The delays and the leakage are the committed
Liberty's; the independent bench (`bench/run.tcl`, test t10) re-simulates them at this table
point (`MC(spec_point)`) on every CI run.
"
if {$full} {
    append md "It re-simulates them at the loads of `MC(report_loads)` too.  The energy per cycle
is checked by `tests/t12_report.tcl` with its own per-vector simulation (within
$MC(report_energy_tol_pct) %, `MC(report_energy_tol_pct)`), which also recomputes the static
reference and its OpenSTA delay from the kit Liberty's tables.
"
}
file mkdir $outdir
file copy -force $r/$cell.png $outdir/$cell.png
write_file $outdir/$cell.md $md
puts "report: [expr {[string match $top/* $outdir] ? [string range $outdir [string length $top/] end] : $outdir}]/$cell.md"
