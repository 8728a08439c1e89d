#!/usr/bin/env tclsh
# func/run.tcl: the function of an extracted module on every input vector, against the
# paper's equations (func/equations.tcl), one ngspice run per corner.
#   tclsh func/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR?
# Default netlist run/CELL/CELL.cap.spice (built first with scripts/cell.tcl -ifstale),
# default out run/CELL/func.  One verdict line per corner, EQ PASS or EQ FAIL; exit 1 on
# any failure.  What is checked and why: func/README.md.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
source $top/char/lib.tcl
source $top/func/equations.tcl

proc usage {} { fail "usage: tclsh func/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR?" }
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} usage
set cell [lindex $argv 0]
array set opt {corners "" netlist "" out "" reuse 0}
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -corners - -netlist - -out - -reuse { if {$v eq ""} usage; set opt([string range $k 1 end]) $v }
        default usage
    }
}
# ---------------------------------------------------------------- bad input first
check_cell_name $cell
if {![dict exists $eq::CELLS $cell]} {
    fail "no equation proc for $cell in func/equations.tcl (its table eq::CELLS has: [dict keys $eq::CELLS])"
}
set EQ [dict get $eq::CELLS $cell]
set info [cell_info $cell]
foreach k {clock output power ground inputs} {
    if {![dict exists $info $k]} { fail "cells/LIST: $cell has no $k" }
}
set CK [dict get $info clock]
set OUTS [dict get $info output]
set INS [dict get $info inputs]
set corners [expr {$opt(corners) eq "" ? $MC(corners) : [split $opt(corners) ,]}]
foreach c $corners {
    if {$c ni $MC(corners_known)} { fail "unknown corner '$c' (known: $MC(corners_known))" }
    foreach ph {pre eval} {
        if {![info exists MC(func_i${ph}_ua,$c)]} {
            fail "no supply-current limit MC(func_i${ph}_ua,$c) in tech/params.tcl for corner $c (limits exist for: [lsort [lmap k [array names MC func_ipre_ua,*] {lindex [split $k ,] 1}]])"
        }
    }
}
set jobs [mc_jobs]
# the equation proc answers for the registry's outputs, for every vector
set NV [expr {1 << [llength $INS]}]
proc vec {v} {
    global INS
    set n [llength $INS]; set d {}; set i 0
    foreach p $INS { dict set d $p [expr {($v >> $i) & 1}]; incr i }
    return $d
}
for {set v 0} {$v < $NV} {incr v} {
    if {[catch {$EQ [vec $v]} r]} { fail "equation proc $EQ on [vec $v]: $r" }
    if {[lsort [dict keys $r]] ne [lsort $OUTS]} {
        fail "equation proc $EQ gives outputs {[dict keys $r]}, cells/LIST has {$OUTS} for $cell"
    }
    set WANT($v) $r
}
kit_or_die
# ---------------------------------------------------------------- netlist and out
if {$opt(netlist) eq ""} {
    if {[catch {exec tclsh $top/scripts/cell.tcl $cell -ifstale 2>@1} o]} {
        set e [lsearch -inline -regexp [split [string trim $o] \n] {^(error|nokit)}]
        puts [expr {$e eq "" ? "error: scripts/cell.tcl $cell: [lindex [split [string trim $o] \n] end]" : $e}]
        exit 1
    }
    set netlist $top/run/$cell/$cell.$MC(char_view).spice
} else {
    set netlist [file normalize $opt(netlist)]
}
if {![file readable $netlist]} { fail "missing netlist $netlist (make cell C=$cell, or pass -netlist FILE)" }
set out [file normalize [expr {$opt(out) eq "" ? "$top/run/$cell/func" : $opt(out)}]]
foreach d {cells char func tech tests lib lef verilog scripts blocks schematics bench} {
    if {$out eq "$top/$d" || [string match $top/$d/* $out]} { fail "-out $out is inside the committed folder $d/" }
}
foreach exe {ngspice} { if {[auto_execok $exe] eq ""} { fail "$exe not on PATH" } }

# registry cross-check (a warning only: the verdict comes from the equations)
set nd 0
for {set v 0} {$v < $NV} {incr v} {
    foreach o $OUTS {
        if {![dict exists $info function $o]} continue
        if {[ch::feval [dict get $info function $o] [vec $v]] != [dict get $WANT($v) $o]} { incr nd }
    }
}
if {$nd} { puts "warning: cells/LIST's function of $cell differs from the equations ($EQ) on $nd output values" }

# ---------------------------------------------------------------- the vector sequence
# every vector in counting order, then each vector right after the all-ones vector;
# a cycle is {vector label}
set ONES [expr {$NV - 1}]
set SEQ {}
for {set v 0} {$v < $NV} {incr v} { lappend SEQ [list $v "in counting order"] }
for {set v 0} {$v < $NV} {incr v} { lappend SEQ [list $ONES "all-ones before vector $v"] [list $v "after all-ones"] }
set NC [llength $SEQ]

# ---------------------------------------------------------------- timeline (ns)
# linear ramps, 0-100 % in R = slew/0.6 (so 20-80 % is the slew).  Cycle k, t0 = k T:
#   CLK falls (50 %) at t0 (k > 0; cycle 0 starts in precharge); the inputs' ramps start
#   when CLK's ramp has ended (50 % at t0 + R): the earliest flops launched on the falling
#   edge can move them with CLK low, so the precharge has the least time to recharge the
#   stack nodes through the previous vector's devices;
#   CLK rises (50 %) at t0 + Tpre, and falls again at t0 + T.
# Each phase ends at the start of the next clock ramp; its supply current is the mean over
# the last MC(func_iwin_ns) before that, its outputs are sampled MC(func_sample_ns) before
# it; the clock's PWL holds a corner (a breakpoint, same value) at each window's start, so
# ngspice steps finely through the windows whatever the step before them.
set R [expr {$MC(func_slew_ns) / 0.6}]
set TP $MC(func_pre_ns)
set TE $MC(func_eval_ns)
set T [expr {$TP + $TE}]
set TIN $R
set IW $MC(func_iwin_ns)
if {$TIN + $R + $IW + $MC(func_sample_ns) > $TP || $R + $IW + $MC(func_sample_ns) > $TE || $MC(func_sample_ns) >= $IW} {
    fail "MC(func_pre_ns) or MC(func_eval_ns) too short for the ramps, MC(func_iwin_ns) and MC(func_sample_ns)"
}
set TSTOP [expr {$NC * $T}]
# the end of the precharge and evaluate phases of cycle k (start of the clock ramp)
proc pre_end {k} { expr {$k * $::T + $::TP - $::R / 2} }
proc eval_end {k} { expr {($k + 1) * $::T - $::R / 2} }
proc f {x} { format %.6g $x }
# a PWL source: points {t v} (ns, 0/1 of VDD) in time order
proc pwl {pts vdd} {
    set p {}
    foreach {t v} $pts { lappend p [f [expr {$t * 1e-9}]] [f [expr {$v * $vdd}]] }
    return "PWL([join $p { }])"
}

proc deck {corner ports} {
    global MC cell CK OUTS INS SEQ T TP TIN TSTOP R NC IW info
    lassign $MC(corner,$corner) lib vdd temp
    set t "* func/run.tcl: $cell at $corner, $NC cycles against the equations ([dict get $::eq::CELLS $cell])\n"
    append t ".lib cornerMOSlv.lib $lib\n.include cell.spice\n.temp $temp\n.option nomod\n"
    append t "Vdd vdd_s 0 [f $vdd]\n"
    # clock, with a corner at the start of each current window
    set p {0 0}
    for {set k 0} {$k < $NC} {incr k} {
        set t0 [expr {$k * $T}]
        if {$k > 0} { lappend p [expr {$t0 - $R / 2}] 1 [expr {$t0 + $R / 2}] 0 }
        lappend p [expr {[pre_end $k] - $IW}] 0 [pre_end $k] 0 [expr {[pre_end $k] + $R}] 1 [expr {[eval_end $k] - $IW}] 1
    }
    append t "Vclk n_clk 0 [pwl $p $vdd]\n"
    set map [dict create $CK n_clk [dict get $info power] vdd_s [dict get $info ground] 0]
    set i 0
    foreach pin $INS {
        set p {0 0}
        set prev 0
        set k 0
        foreach c $SEQ {
            set b [expr {([lindex $c 0] >> $i) & 1}]
            if {$b != $prev} { lappend p [expr {$k * $T + $TIN - $R / 2}] $prev [expr {$k * $T + $TIN + $R / 2}] $b }
            set prev $b
            incr k
        }
        set n n_[string tolower $pin]
        append t "V[string tolower $pin] $n 0 [pwl $p $vdd]\n"
        dict set map $pin $n
        incr i
    }
    foreach o $OUTS {
        set n n_[string tolower $o]
        dict set map $o $n
        append t "Cl_[string tolower $o] $n 0 [f $MC(func_load_pf)]p\n"
    }
    append t [ch::inst dut $cell $ports $map] \n
    set vs [lmap o $OUTS {string cat v(n_[string tolower $o])}]
    append t ".control\nset num_threads=1\nsave [join $vs] vdd#branch\n"
    append t "tran [f [expr {$MC(func_tmax_ns) / 10}]]n [f $TSTOP]n 0 [f $MC(func_tmax_ns)]n\n"
    append t "wrdata wave.txt [join $vs] vdd#branch\nquit\n.endc\n.end\n"
    return $t
}

# ---------------------------------------------------------------- run the corners
file mkdir $out
foreach corner $corners {
    if {$opt(reuse)} break
    set d $out/$corner
    file delete -force $d
    file mkdir $d
    file copy -force [ch::kit_spiceinit] $d/.spiceinit
    set ports [ch::prep_netlist $netlist $d/cell.spice $cell]
    foreach p [concat $INS [list $CK] $OUTS [dict get $info power] [dict get $info ground]] {
        if {[string toupper $p] ni [string toupper $ports]} { fail "$netlist: .subckt $cell has no port $p (ports: $ports)" }
    }
    write_file $d/func.cir [deck $corner $ports]
}
set env(OMP_NUM_THREADS) 1
set running 0
proc on_read {corner fh} {
    read $fh
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        catch {close $fh}
        incr ::running -1
    }
}
set queue [expr {$opt(reuse) ? {} : $corners}]
while {[llength $queue] || $running > 0} {
    while {[llength $queue] && $running < $jobs} {
        set corner [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set fh [open "|sh -c {cd '$out/$corner' || exit 1; ngspice -b func.cir > ngspice.log 2>&1; times > cpu.txt}" r]
        fconfigure $fh -blocking 0
        fileevent $fh readable [list on_read $corner $fh]
        incr running
    }
    if {$running > 0} { vwait running }
}

# ---------------------------------------------------------------- read and judge
# the children's user and system CPU of `times` (second line), in seconds
proc cpu_of {file} {
    if {[catch {lindex [split [string trim [read_file $file]] \n] end} l]} { return -1 }
    set s 0
    foreach w $l {
        if {[regexp {^(?:(\d+)m)?([\d.]+)s$} $w - m x]} { set s [expr {$s + ($m eq "" ? 0 : $m) * 60 + $x}] }
    }
    return $s
}
# the waveform: lists ::W(t), ::W(<out>), ::W(i) (current delivered by the supply, A)
proc read_wave {file} {
    global W OUTS
    set cols [concat $OUTS i]
    foreach c [concat t $cols] { set W($c) {} }
    set f [open $file]
    while {[gets $f l] >= 0} {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 2 * [llength $cols] || ![string is double [lindex $w 0]]} continue
        lappend W(t) [expr {[lindex $w 0] * 1e9}]
        set j 1
        foreach c $cols {
            set x [lindex $w $j]
            lappend W($c) [expr {$c eq "i" ? -$x : $x}]
            incr j 2
        }
    }
    close $f
    return [llength $W(t)]
}
# the value of column c at time t (linear between time points)
proc at {c t} {
    global W
    set i [lsearch -sorted -real -bisect $W(t) $t]
    if {$i < 0} { return [lindex $W($c) 0] }
    if {$i >= [llength $W(t)] - 1} { return [lindex $W($c) end] }
    set t0 [lindex $W(t) $i]; set t1 [lindex $W(t) $i+1]
    set v0 [lindex $W($c) $i]; set v1 [lindex $W($c) $i+1]
    if {$t1 <= $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}
# the mean of column c over [ta', tb]: ta' the last time point at or before ta, tb a time
# point (a breakpoint: the start of a clock ramp); trapezoids between the simulator's own
# time points, which is the charge its integration delivered, so the step-to-step ringing
# of a branch current under the trapezoidal rule cancels
proc wmean {c ta tb} {
    global W
    set i [lsearch -sorted -real -bisect $W(t) $ta]
    if {$i < 0} { set i 0 }
    set ta [lindex $W(t) $i]
    set n [llength $W(t)]
    set q 0.0
    while {$i + 1 < $n && [lindex $W(t) $i+1] <= $tb + 1e-9} {
        set q [expr {$q + ([lindex $W(t) $i+1] - [lindex $W(t) $i]) * ([lindex $W($c) $i+1] + [lindex $W($c) $i]) / 2}]
        incr i
    }
    set tb [lindex $W(t) $i]
    return [expr {$tb > $ta ? $q / ($tb - $ta) : [lindex $W($c) $i]}]
}
# the largest value of column c over [ta, tb]
proc wmax {c ta tb} {
    global W
    set m [expr {max([at $c $ta], [at $c $tb])}]
    set i [expr {[lsearch -sorted -real -bisect $W(t) $ta] + 1}]
    set n [llength $W(t)]
    while {$i < $n && [lindex $W(t) $i] < $tb} {
        set m [expr {max($m, [lindex $W($c) $i])}]
        incr i
    }
    return $m
}
proc vname {v} {
    set s {}
    dict for {p b} [vec $v] { lappend s $p=$b }
    return [join $s { }]
}

set fail 0
foreach corner $corners {
    set d $out/$corner
    lassign $MC(corner,$corner) - vdd
    set cpu [cpu_of $d/cpu.txt]
    if {![file exists $d/wave.txt] || [catch {read_wave $d/wave.txt} np] || $np == 0 || [lindex $W(t) end] < $TSTOP - $T} {
        set e ""
        catch { set e [lsearch -inline -regexp [split [read_file $d/ngspice.log] \n] {(?i)error}] }
        puts "EQ FAIL $cell $corner: ngspice did not finish ([expr {$e eq {} ? "no waveform" : [string trim $e]}]; see [file join $d ngspice.log])"
        set fail 1
        continue
    }
    set lo [expr {$MC(func_lo) * $vdd}]
    set hi [expr {$MC(func_hi) * $vdd}]
    set gl [expr {$MC(func_glitch) * $vdd}]
    set ilim(pre) [expr {$MC(func_ipre_ua,$corner) * 1e-6}]
    set ilim(eval) [expr {$MC(func_ieval_ua,$corner) * 1e-6}]
    set worst(high) 1e9; set worst(low) -1e9; set worst(glitch) -1e9
    set worst(pre) -1e9; set worst(eval) -1e9
    set first ""
    array unset nk
    set tab [open $d/cycles.txt w]
    puts $tab "# cycle vector label | per output: late in precharge, late in evaluate, peak in evaluate (V) | supply current, mean of the settled window of precharge and of evaluate (uA)"
    set k 0
    foreach c $SEQ {
        lassign $c v label
        set want $WANT($v)
        set bad {}
        # precharge (in time order): supply current settled, then every output 0 late in it
        set cur(pre) [wmean i [expr {[pre_end $k] - $IW}] [pre_end $k]]
        set worst(pre) [expr {max($worst(pre), $cur(pre))}]
        if {$cur(pre) > $ilim(pre)} {
            lappend bad "precharge current" "supply current settled in precharge [format %.4g [expr {$cur(pre) * 1e6}]] uA, limit $MC(func_ipre_ua,$corner) uA"
        }
        foreach o $OUTS {
            set x [at $o [expr {[pre_end $k] - $MC(func_sample_ns)}]]
            set S(pre,$o) $x
            set worst(low) [expr {max($worst(low), $x)}]
            if {$x >= $lo} { lappend bad "precharge level" "$o late in precharge: want 0, got [format %.3f [expr {$x / $vdd}]] VDD" }
        }
        # evaluate: a 0 never above the glitch limit from the rising clock ramp's start to the
        # falling ramp's end; each output its equation's value late in the phase; the
        # supply current settled
        set ta [pre_end $k]
        set tb [expr {[eval_end $k] + $R}]
        foreach o $OUTS {
            set S(peak,$o) [wmax $o $ta $tb]
            set S(eval,$o) [at $o [expr {[eval_end $k] - $MC(func_sample_ns)}]]
        }
        foreach o $OUTS {
            if {![dict get $want $o]} {
                set g $S(peak,$o)
                set worst(glitch) [expr {max($worst(glitch), $g)}]
                if {$g > $gl} { lappend bad "glitch" "$o in evaluate: want 0, glitched to [format %.3f [expr {$g / $vdd}]] VDD (limit $MC(func_glitch) VDD)" }
            }
        }
        foreach o $OUTS {
            set x $S(eval,$o)
            if {[dict get $want $o]} {
                set worst(high) [expr {min($worst(high), $x)}]
                if {$x <= $hi} { lappend bad "evaluate level" "$o late in evaluate: want 1, got [format %.3f [expr {$x / $vdd}]] VDD" }
            } else {
                set worst(low) [expr {max($worst(low), $x)}]
                if {$x >= $lo} { lappend bad "evaluate level" "$o late in evaluate: want 0, got [format %.3f [expr {$x / $vdd}]] VDD" }
            }
        }
        set cur(eval) [wmean i [expr {[eval_end $k] - $IW}] [eval_end $k]]
        set worst(eval) [expr {max($worst(eval), $cur(eval))}]
        if {$cur(eval) > $ilim(eval)} {
            lappend bad "evaluate current" "supply current settled in evaluate [format %.4g [expr {$cur(eval) * 1e6}]] uA, limit $MC(func_ieval_ua,$corner) uA"
        }
        set row [list [expr {$k + 1}] [vname $v] $label]
        foreach o $OUTS { lappend row $o [format "%.4f %.4f %.4f" $S(pre,$o) $S(eval,$o) $S(peak,$o)] }
        lappend row I [format "%.4g %.4g" [expr {$cur(pre) * 1e6}] [expr {$cur(eval) * 1e6}]]
        puts $tab $row
        foreach {kind msg} $bad {
            if {$first eq ""} { set first "cycle [expr {$k + 1}] of $NC, vector [vname $v] ($label): $msg" }
            incr nk($kind)
        }
        incr k
    }
    close $tab
    set stats "worst high [format %.3f [expr {$worst(high) / $vdd}]] VDD, worst low [format %.3f [expr {$worst(low) / $vdd}]] VDD, worst glitch [format %.3f [expr {$worst(glitch) / $vdd}]] VDD, worst currents precharge [format %.3g [expr {$worst(pre) * 1e6}]] uA (limit $MC(func_ipre_ua,$corner)), evaluate [format %.3g [expr {$worst(eval) * 1e6}]] uA (limit $MC(func_ieval_ua,$corner)); ngspice [format %.1f $cpu] CPU-s"
    if {$first eq ""} {
        puts "EQ PASS $cell $corner ($NV vectors in $NC cycles, $stats)"
    } else {
        set kinds [join [lmap kind [lsort [array names nk]] {string cat "$nk($kind) $kind"}] ", "]
        puts "EQ FAIL $cell $corner: $first (failures: $kinds; $stats)"
        set fail 1
    }
}
exit $fail
