# bench/sim.tcl: the bench's own simulations of char/README.md's contract (decks,
# ngspice sessions, measurements).  Sourced by bench/run.tcl; run as a child process
# (one a corner) it simulates one corner into its cache folder:
#   tclsh bench/sim.tcl CELL CORNER NETLIST DIR STEP ?MAXCAP_LOAD ...?
# Nothing here is shared with char/: decks are written here (fast tanh edges sampled as
# PWL, slow ones exact B-source terms), measured here (wrdata waveforms: crossings and
# integrals in Tcl; setup/hold by a bracketing search on a continuous pass metric), with
# time steps chosen here.
namespace eval bn {
    variable top [file dirname [file dirname [file normalize [info script]]]]
}
source $bn::top/tech/params.tcl
source $bn::top/scripts/common.tcl

# ---- the cell, the corner, the kit ----------------------------------------------------
# reads the registry, the corner, the kit's index grids and the netlist's port order
proc bn::setup {cell corner netlist} {
    variable S
    global MC
    array unset S
    set info [cell_info $cell]
    foreach k {clock output power ground inputs function} { set S($k) [dict get $info $k] }
    if {![info exists MC(corner,$corner)]} { error "unknown corner '$corner' (known: $MC(corners_known))" }
    lassign $MC(corner,$corner) S(model) S(V) S(T)
    set S(cell) $cell
    set S(corner) $corner
    set S(netlist) [file normalize $netlist]
    if {![file exists $S(netlist)]} { error "no netlist $netlist" }
    lassign [bn::kit_index] S(idx1) S(idx2) S(cidx1) S(cidx2)
    set S(ports) [bn::subckt_ports $S(netlist) $cell]
    foreach p [concat $S(inputs) $S(clock) $S(output) $S(power) $S(ground)] {
        if {[lsearch -exact -nocase $S(ports) $p] < 0} { error "netlist $netlist: subckt $cell has no port $p (ports: $S(ports))" }
    }
    set S(slew0) [lindex $S(idx1) 1]
    set S(load0) [lindex $S(idx2) 1]
    set S(step) 1.0
}
# the kit typical Liberty's TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4 grids
proc bn::kit_index {} {
    set f $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    if {![file exists $f]} { error "nokit: no kit typical Liberty $f" }
    set txt [read_file $f]
    set out {}
    foreach t {TIMING_DELAY_7x7ds1 CONSTRAINT_4x4} {
        if {![regexp "lu_table_template\\s*\\(\\s*$t\\s*\\)\\s*\\{(\[^\}\]*)\\}" $txt - body]} { error "kit Liberty has no template $t" }
        foreach i {index_1 index_2} {
            if {![regexp "$i\\s*\\(\\s*\"(\[^\"\]*)\"" $body - nums]} { error "kit template $t has no $i" }
            lappend out [regexp -all -inline {[-+]?[\d.]+(?:[eE][-+]?\d+)?} $nums]
        }
    }
    return $out
}
proc bn::subckt_ports {netlist cell} {
    set txt [regsub -all {\n\+} [read_file $netlist] { }]
    foreach l [split $txt \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $cell]} {
            return [lsearch -all -inline -not -glob [lrange $w 2 end] *=*]
        }
    }
    error "netlist $netlist has no .subckt $cell"
}
# vectors: every value of the data inputs, as dicts pin -> 0/1, in counting order
proc bn::vectors {pins} {
    set out [list {}]
    foreach p $pins {
        set n {}
        foreach v $out { lappend n [dict set v $p 0] [dict replace $v $p 1] }
        set out $n
    }
    return $out
}
proc bn::vlabel {v} { set s ""; dict for {p b} $v { append s $b }; return $s }
proc bn::vnames {v} { join [lmap {p b} $v {string cat $p = $b}] , }
# the evaluate function at a vector (dict pin -> 0/1)
proc bn::F {v} {
    variable S
    set e $S(function)
    dict for {p b} $v { regsub -all "\\m$p\\M" $e $b e }
    expr {[expr $e] ? 1 : 0}
}
# the sensitising vectors of pin P: dicts of the other inputs with F(P=0)=0, F(P=1)=1
proc bn::sensitising {pin} {
    variable S
    set out {}
    foreach s [bn::vectors [lsearch -all -inline -not -exact $S(inputs) $pin]] {
        if {[bn::F [dict replace $s $pin 0]] == 0 && [bn::F [dict replace $s $pin 1]] == 1} { lappend out $s }
    }
    return $out
}

# ---- decks --------------------------------------------------------------------------
# A waveform is {L0 {t50 slew L1} {t50 slew L2} ...}: levels as fractions of VDD, each
# change an ideal tanh edge v = V/2 (1 + tanh((t - t50)/tau)), tau = slew/(2 atanh 0.6),
# sampled every ln2/6 tau over +-3 slew (the 20 %, 50 % and 80 % points are samples).
proc bn::pwl_points {wave} {
    variable S
    global MC
    set V $S(V)
    set L [lindex $wave 0]
    set pts [list 0 [expr {$L * $V}]]
    set n $MC(bench_pwl_n)
    foreach e [lrange $wave 1 end] {
        lassign $e t50 slew L1
        set tau [expr {$slew / log(4.0)}]  ;# 2 atanh(0.6) = ln 4
        set k [expr {6 * $n}]              ;# 3 slews = 6 ln2 tau
        for {set i -$k} {$i <= $k} {incr i} {
            set x [expr {$i * log(2.0) / $n}]
            set f [expr {$i == -$k ? 0.0 : $i == $k ? 1.0 : 0.5 * (1 + tanh($x))}]
            lappend pts [format %.6e [expr {($t50 + $x * $tau) * 1e-9}]] [format %.6g [expr {($L + ($L1 - $L) * $f) * $V}]]
        }
        set L $L1
    }
    return $pts
}
proc bn::pwl {wave} {
    if {[llength $wave] == 1} { return "DC [expr {[lindex $wave 0] * $bn::S(V)}]" }
    set out "PWL("
    set i 0
    foreach {t v} [bn::pwl_points $wave] {
        append out "$t $v "
        if {[incr i] % 6 == 0} { append out "\n+ " }
    }
    return "[string trimright $out "\n+ "])"
}
# the same waveform for ngspice's alter command: [ t v t v ... ]
proc bn::pwl_alter {wave} {
    set p [bn::pwl_points $wave]
    if {[llength $p] == 2} { lappend p 1e-6 [lindex $p 1] }
    return "\[ $p \]"
}
# A waveform's edges split: fast ones (slew below bench_bsrc_slew) stay a PWL waveform
# (levels summed over the fast edges only); slow ones become {t50 slew step} terms.
proc bn::split_wave {wave} {
    set fast [list [lindex $wave 0]]
    set slow {}
    set L [lindex $wave 0]; set Lf $L
    foreach e [lrange $wave 1 end] {
        lassign $e t50 slew L1
        if {$slew < $::MC(bench_bsrc_slew)} {
            set Lf [expr {$Lf + $L1 - $L}]
            lappend fast [list $t50 $slew $Lf]
        } else { lappend slow [list $t50 $slew [expr {$L1 - $L}]] }
        set L $L1
    }
    return [list $fast $slow]
}
# The source of one pin: V<name> from NODE, the fast edges as PWL samples; in series a
# B-source whose slots each add an exact tanh edge, step * V/2 (1 + tanh((t - t50)/tau)),
# with step, t50 (ns) and tau (ns) on DC nodes (so a trial can alter them).  A slot with
# step 0 is idle.  slots: how many (at least the wave's slow edges).
proc bn::source {name node wave slots} {
    lassign [bn::split_wave $wave] fast slow
    set slots [expr {max($slots, [llength $slow])}]
    if {$slots == 0} { return "V$name $node 0 [bn::pwl $fast]\n" }
    set d "V$name $node ${node}_b [bn::pwl $fast]\n"
    set terms {}
    for {set j 0} {$j < $slots} {incr j} {
        lappend terms "v(s${name}_$j)*0.5*(1+tanh((time*1e9-v(t${name}_$j))/v(u${name}_$j)))"
    }
    append d "B$name ${node}_b 0 V = [join $terms +]\n"
    foreach {j sv tv uv} [bn::slot_values $slow $slots] {
        append d "Vs${name}_$j s${name}_$j 0 DC $sv\nVt${name}_$j t${name}_$j 0 DC $tv\nVu${name}_$j u${name}_$j 0 DC $uv\n"
    }
    return $d
}
proc bn::slot_values {slow slots} {
    set out {}
    for {set j 0} {$j < $slots} {incr j} {
        if {$j < [llength $slow]} {
            lassign [lindex $slow $j] t50 slew step
            lappend out $j [expr {$step * $bn::S(V)}] $t50 [expr {$slew / log(4.0)}]
        } else { lappend out $j 0 1e4 1 }
    }
    return $out
}
# the alter commands that give source NAME the waveform WAVE
proc bn::source_alter {name wave slots} {
    lassign [bn::split_wave $wave] fast slow
    if {[llength $slow] > $slots} { error "waveform $wave needs more than $slots slots" }
    set n [string tolower $name]
    set d "alter @v$n\[pwl\] = [bn::pwl_alter $fast]\n"
    if {$slots > 0} {
        foreach {j sv tv uv} [bn::slot_values $slow $slots] {
            append d "alter @vs${n}_$j\[dc\] = $sv\nalter @vt${n}_$j\[dc\] = $tv\nalter @vu${n}_$j\[dc\] = $uv\n"
        }
    }
    return $d
}
# One instance: dict  pins {PIN WAVE ...}  c LOAD_pF  x0 {0|1|""}  ?slots {PIN N ...}?.
# The cell's power pin gets its own DC source per instance (so its energy is its own);
# ground is node 0.  Sources are named V<pin>_<k> (their currents i(v<pin>_<k>)).
proc bn::deck {file insts body {options ""}} {
    variable S
    if {$options eq ""} { set options $::MC(bench_options) }
    set d "* bench $S(cell) $S(corner)\n.lib cornerMOSlv.lib $S(model)\n.include $S(netlist)\n"
    append d ".temp $S(T)\n.options $options\n"
    set k 0
    foreach in $insts {
        incr k
        set conn {}
        foreach p $S(ports) {
            set lp [string tolower $p]
            if {[string equal -nocase $p $S(power)]} { lappend conn vdd_$k
            } elseif {[string equal -nocase $p $S(ground)]} { lappend conn 0
            } else { lappend conn ${lp}_$k }
        }
        append d "X$k $conn $S(cell)\n"
        append d "Vvdd_$k vdd_$k 0 DC $S(V)\n"
        dict for {p w} [dict get $in pins] {
            set lp [string tolower $p]
            set slots [expr {[dict exists $in slots $p] ? [dict get $in slots $p] : 0}]
            append d [bn::source ${lp}_$k ${lp}_$k $w $slots]
        }
        append d "Cl_$k [string tolower $S(output)]_$k 0 [dict get $in c]p\n"
        if {[dict exists $in x0] && [dict get $in x0] ne ""} {
            append d ".nodeset v([string tolower $S(output)]_$k)=[expr {[dict get $in x0] * $S(V)}]\n"
        }
    }
    append d ".end\n"
    write_file $file $d
    return [list $file $body]
}
# One ngspice session (one thread) runs the decks in turn in DIR; returns the log text.
proc bn::session {dir name decks} {
    set m "* bench session $name\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    foreach dk $decks {
        lassign $dk file body
        append m "source [file tail $file]\n$body\nremcirc\n"
    }
    append m "quit\n.endc\n.end\n"
    write_file $dir/$name.cir $m
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    set here [pwd]
    cd $dir
    set rc [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.cir > $name.log 2>@1}]
    cd $here
    set log [read_file $dir/$name.log]
    foreach l [split $log \n] {
        # a failed measure is an answer (the trial did not cross); any other error is not
        if {[regexp {[Ee]rror|ERROR} $l] && ![regexp {^Error: measure|out of interval} $l]} {
            error "ngspice $name: $l (log $dir/$name.log)"
        }
    }
    return $log
}
# wrdata (single scale, with names) -> dict name -> list of values (time under "time", in ns)
proc bn::read_wr {file} {
    set f [open $file]
    set names [gets $f]
    set cols [llength $names]
    set data [read $f]
    close $f
    set out {}
    set i 0
    foreach n $names { set col($i) {}; incr i }
    set i 0
    foreach x $data {
        lappend col([expr {$i % $cols}]) $x
        incr i
    }
    set ns {}
    foreach t $col(0) { lappend ns [expr {$t * 1e9}] }
    set col(0) $ns
    set i 0
    foreach n $names { dict set out $n $col($i); incr i }
    return $out
}

# ---- measurements on waveforms --------------------------------------------------------
# first time after t0 that vals crosses level in direction dir (rise|fall), interpolated
proc bn::cross {ts vs level dir t0} {
    set tp ""; set vp ""
    foreach t $ts v $vs {
        if {$tp ne "" && $t > $t0} {
            if {($dir eq "rise" && $vp < $level && $v >= $level) || ($dir eq "fall" && $vp > $level && $v <= $level)} {
                return [expr {$tp + ($level - $vp) / ($v - $vp) * ($t - $tp)}]
            }
        }
        set tp $t; set vp $v
    }
    return ""
}
# how many times vals crosses level after t0
proc bn::ncross {ts vs level t0} {
    set n 0; set sp ""
    foreach t $ts v $vs {
        if {$t < $t0} continue
        set s [expr {$v >= $level}]
        if {$sp ne "" && $s != $sp} { incr n }
        set sp $s
    }
    return $n
}
# the value at time t (interpolated)
proc bn::at {ts vs t} {
    set tp ""; set vp ""
    foreach ti $ts v $vs {
        if {$ti >= $t} {
            if {$tp eq ""} { return $v }
            return [expr {$vp + ($v - $vp) * ($t - $tp) / ($ti - $tp)}]
        }
        set tp $ti; set vp $v
    }
    return $vp
}
# trapezoid integral of vals over [t0, t1] (the simulator's own time points)
proc bn::integ {ts vs t0 t1} {
    set sum 0.0; set tp ""; set vp ""
    foreach t $ts v $vs {
        if {$tp ne "" && $t > $t0 && $tp < $t1} {
            set a [expr {max($tp, $t0)}]; set b [expr {min($t, $t1)}]
            set va [expr {$vp + ($v - $vp) * ($a - $tp) / ($t - $tp)}]
            set vb [expr {$vp + ($v - $vp) * ($b - $tp) / ($t - $tp)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set tp $t; set vp $v
    }
    return $sum
}
# the time each event takes to settle: its edge (bench_edge_slews), then the output
# (rule and margin in tech/params.tcl; every window is checked for settling)
proc bn::settle {slew c} {
    global MC
    expr {$MC(bench_edge_slews) * $slew + $MC(bench_settle_ns) + $MC(bench_settle_ns_per_pf) * $c}
}
# TMAX of a deck: a fraction of the expected X edge, and of the fastest tanh (B-source) edge
# among SLEWS (PWL edges are breakpoints, so ngspice steps through them on its own)
proc bn::tmax {slews c} {
    global MC
    set edge [expr {$MC(bench_xedge_ns) + $MC(bench_xedge_ns_per_pf) * $c}]
    foreach s $slews { if {$s >= $MC(bench_bsrc_slew)} { set edge [expr {min($edge, $s)}] } }
    expr {min($MC(bench_tmax_hi), max($MC(bench_tmax_lo), $edge / $MC(bench_tmax_div))) * $bn::S(step)}
}

# ---- the decks of one corner ----------------------------------------------------------
# Timing point (slew, c): one instance per arc and vector, the measured edge of every
# instance at the same time t1.
#   RE   CLK rises (slew) with v held, F(v)=1          -> X rises  (evaluate)
#   FE   all inputs 1, CLK rises (slew0), X fires; inputs 0 in v fall (slew0); CLK falls (slew)
#   CO   P rises (slew) after CLK rose (slew0), the others at a sensitising s
proc bn::timing_deck {dir name slew c} {
    variable S
    set s0 $S(slew0)
    set E $::MC(bench_edge_slews)
    set ta [expr {$::MC(bench_t0_ns) + $E * $s0}]
    set tb [expr {$ta + [bn::settle $s0 $c] + $E * $s0}]
    set t1 [expr {$tb + [bn::settle $s0 $c] + $E * $slew}]
    set tend [expr {$t1 + [bn::settle $slew $c]}]
    set insts {}; set meta {}
    foreach v [bn::vectors $S(inputs)] {
        if {![bn::F $v]} continue
        set pins [dict create $S(clock) [list 0 [list $t1 $slew 1]]]
        dict for {p b} $v { dict set pins $p $b }
        lappend insts [dict create pins $pins c $c x0 0]
        lappend meta [list RE $S(clock) [bn::vlabel $v] 0]
    }
    foreach v [bn::vectors $S(inputs)] {
        set pins [dict create $S(clock) [list 0 [list $ta $s0 1] [list $t1 $slew 0]]]
        dict for {p b} $v { dict set pins $p [expr {$b ? 1 : [list 1 [list $tb $s0 0]]}] }
        lappend insts [dict create pins $pins c $c x0 0]
        lappend meta [list FE $S(clock) [bn::vlabel $v] 1]
    }
    foreach p $S(inputs) {
        foreach s [bn::sensitising $p] {
            set pins [dict create $S(clock) [list 0 [list $ta $s0 1]] $p [list 0 [list $t1 $slew 1]]]
            dict for {q b} $s { dict set pins $q $b }
            lappend insts [dict create pins $pins c $c x0 0]
            lappend meta [list CO $p [bn::vlabel $s] 0]
        }
    }
    set saves {}
    set x [string tolower $S(output)]
    for {set k 1} {$k <= [llength $insts]} {incr k} { lappend saves v(${x}_$k) i(vvdd_$k) }
    set tm [bn::tmax $slew $c]
    set body "tran [format %.4g $tm]n [format %.6g $tend]n 0 [format %.4g $tm]n\nwrdata $name.txt $saves"
    set dk [bn::deck $dir/$name.cir $insts $body]
    return [list $dk [dict create file $dir/$name.txt meta $meta t1 $t1 tb $tb tend $tend slew $slew c $c]]
}
# measure a timing deck: dict {kind cause vec} -> {delay transition energy xdir cdir}
proc bn::timing_meas {info} {
    variable S
    set w [bn::read_wr [dict get $info file]]
    set ts [dict get $w time]
    set V $S(V)
    set x [string tolower $S(output)]
    dict with info {}
    set out {}
    set k 0
    foreach m $meta {
        incr k
        lassign $m kind cause vec xpre
        set vx [dict get $w v(${x}_$k)]
        set iv [dict get $w i(vvdd_$k)]
        set pre [bn::at $ts $vx [expr {$t1 - $::MC(bench_edge_slews) * $slew}]]
        set post [lindex $vx end]
        set what "$kind $cause $vec slew $slew load $c"
        if {$kind eq "FE" && abs([bn::at $ts $vx $tb] - $V) > 0.01 * $V} { error "$what: X not settled high before the inputs fall ([bn::at $ts $vx $tb] V)" }
        set lo [expr {abs($pre) <= 0.01 * $V}]; set hi [expr {abs($pre - $V) <= 0.01 * $V}]
        if {!$lo && !$hi} { error "$what: X not settled before the edge ($pre V)" }
        if {abs($post) > 0.01 * $V && abs($post - $V) > 0.01 * $V} { error "$what: X not settled at the end ($post V): window too short" }
        if {abs($post - $pre) < 0.5 * $V} { error "$what: X does not switch ($pre V -> $post V)" }
        set xdir [expr {$post > $pre ? "rise" : "fall"}]
        set cdir [expr {$kind eq "FE" ? "fall" : "rise"}]
        set tw [expr {$t1 - $::MC(bench_edge_slews) * $slew}]
        if {[bn::ncross $ts $vx [expr {0.5 * $V}] $tw] != 1} { error "$what: X crosses 50 % more than once" }
        set t50 [bn::cross $ts $vx [expr {$::MC(delay_th) * $V}] $xdir $tw]
        set tlo [bn::cross $ts $vx [expr {$::MC(slew_lo) * $V}] $xdir $tw]
        set thi [bn::cross $ts $vx [expr {$::MC(slew_hi) * $V}] $xdir $tw]
        # energy (pJ) from the supply: V x charge (A ns = 1e-9 C); less C V^2 when X rises
        set e [expr {-$V * [bn::integ $ts $iv [expr {$t1 - 2.5 * $slew}] $tend] * 1e3}]
        if {$xdir eq "rise"} { set e [expr {$e - $c * $V * $V}] }
        dict set out [list $kind $cause $vec] [dict create delay [expr {$t50 - $t1}] \
            transition [expr {abs($thi - $tlo)}] energy $e xdir $xdir cdir $cdir]
    }
    return $out
}

# ---- setup and hold ----------------------------------------------------------------------
# A trial: constraint point (sd = P's slew, sc = CLK's slew), kind setup|hold, pin P, side
# vector s, offset x.  CLK rises at tr, falls at tf (50 % points); X loaded by load0.
#   setup, x = o: P rises at tf - o; metric V(X, tf)/V - 0.9                (pass >= 0)
#   hold,  x = h: P rises at tf + h; metric 0.1 - max V(X)/V from CLK's rise until both
#              edges are over and X has had bench_settle_ns to settle       (pass >= 0)
# (a setup trial stops bench_cons_after_ns after tf: only V(X, tf) counts)
proc bn::cons_times {sd sc kind x} {
    variable S
    global MC
    set E $MC(bench_edge_slews)
    set tr [expr {$MC(bench_t0_ns) + $E * $sc}]
    set tq [expr {$tr + $E * $sc + $MC(bench_settle_ns)}]
    set d [expr {$kind eq "setup" ? $x : -$x}]
    set tf [expr {$tq + $E * $sd + max(0.0, $d)}]
    set t50 [expr {$kind eq "setup" ? $tf - $x : $tf + $x}]
    if {$kind eq "setup"} {
        set tend [expr {$tf + $MC(bench_cons_after_ns)}]
    } else {
        set tend [expr {$tf + max(0.0, -$d) + $E * max($sd, $sc) + $MC(bench_settle_ns)}]
    }
    return [list $tr $tf $t50 $tend]
}
# One round: one ngspice session; a deck of one instance per constraint point, each trial
# a transient of it with its sources altered.  trials: {id i j kind pin s x}.
# Returns dict id -> metric.
proc bn::cons_round {dir name trials} {
    variable S
    set V $S(V)
    set x [string tolower $S(output)]
    set bypt {}
    foreach t $trials { dict lappend bypt [lrange $t 1 2] $t }
    set decks {}
    dict for {pt ts} $bypt {
        lassign $pt i j
        set sd [lindex $S(cidx1) $i]; set sc [lindex $S(cidx2) $j]
        set pins {}; set slots {}
        foreach p $S(inputs) { dict set pins $p 0; dict set slots $p 1 }
        dict set pins $S(clock) 0; dict set slots $S(clock) 2
        set body ""
        set tm [expr {$::MC(bench_cons_tmax_x) * [bn::tmax [list $sd $sc] $S(load0)]}]
        foreach t $ts {
            lassign $t id - - kind pin s off
            lassign [bn::cons_times $sd $sc $kind $off] tr tf t50 tend
            set w [dict create $S(clock) [list 0 [list $tr $sc 1] [list $tf $sc 0]] $pin [list 0 [list $t50 $sd 1]]]
            dict for {q b} $s { dict set w $q $b }
            dict for {q wave} $w { append body [bn::source_alter [string tolower $q]_1 $wave [dict get $slots $q]] }
            append body "tran [format %.4g $tm]n [format %.6g $tend]n 0 [format %.4g $tm]n\n"
            if {$kind eq "setup"} {
                append body "meas tran q$id find v(${x}_1) at=[format %.6g $tf]n\n"
            } else {
                append body "meas tran q$id max v(${x}_1) from=[format %.6g [expr {$tr - $::MC(bench_edge_slews) * $sc}]]n to=[format %.6g $tend]n\n"
            }
            append body "destroy all\n"
        }
        lappend decks [bn::deck $dir/${name}_$i$j.cir [list [dict create pins $pins c $S(load0) x0 0 slots $slots]] $body $::MC(bench_cons_options)]
    }
    set m [bn::meas_values [bn::session $dir $name $decks]]
    set out {}
    foreach t $trials {
        lassign $t id i j kind pin s off
        if {![dict exists $m q$id]} { error "setup/hold trial $t: no measure (log $dir/$name.log)" }
        set q [dict get $m q$id]
        set metric [expr {$kind eq "setup" ? $q / $V - 0.9 : 0.1 - $q / $V}]
        dict set out $id $metric
    }
    return $out
}
# The next trials of one search from its samples {x metric}, or {done ROOT}: the least
# passing offset, interpolated within a final bracket narrower than bench_cons_eps_ns.
# The estimate works on g = ln(0.1/(0.1 - m)), near linear in the offset where X
# approaches a rail exponentially (setup: 0.1 - m = 1 - V(X,tf)/V; hold: X's peak/V):
# r is the root of the parabola x(g) through the bracket ends and the next sample nearest
# the root (linear with two); the two trials sit at r +- the gap between the parabola's
# and the line's root.  While a bracket end is saturated (X far from the threshold), or
# the last round shrank the bracket less than 2x, the trials go to its thirds instead.
proc bn::cons_g {m} { expr {log(0.1 / max(1e-4, 0.1 - $m))} }
proc bn::cons_next {kind samples span wprev} {
    global MC
    set eps $MC(bench_cons_eps_ns)
    set s [lsort -real -index 0 $samples]
    set ia -1; set ib -1
    for {set k 0} {$k < [llength $s]} {incr k} {
        if {[lindex $s $k 1] < 0} { set ia $k } elseif {$ib < 0} { set ib $k }
    }
    if {$ib < 0} { set x [lindex $s end 0]; return [list more [list [expr {$x + $span}] [expr {$x + 2 * $span}]] ""] }
    if {$ia < 0} { set x [lindex $s 0 0]; return [list more [list [expr {$x - $span}] [expr {$x - 2 * $span}]] ""] }
    if {$ia > $ib} { error "$kind metric not monotonic: fails at [lindex $s $ia 0], passes at [lindex $s $ib 0]" }
    lassign [lindex $s $ia] xa ma; lassign [lindex $s $ib] xb mb
    set w [expr {$xb - $xa}]
    if {$w <= $eps} { return [list done [expr {$xa + $w * (-$ma) / ($mb - $ma)}] ""] }
    set ga [bn::cons_g $ma]; set gb [bn::cons_g $mb]
    set rl [expr {$xa + $w * (-$ga) / ($gb - $ga)}]
    # the third point: the nearer (in g) of the samples just outside the bracket
    set third {}
    foreach k [list [expr {$ia - 1}] [expr {$ib + 1}]] {
        if {$k >= 0 && $k < [llength $s]} {
            set gk [bn::cons_g [lindex $s $k 1]]
            if {$third eq "" || abs($gk) < abs([lindex $third 1])} { set third [list [lindex $s $k 0] $gk] }
        }
    }
    set r $rl
    if {$third ne ""} {
        lassign $third xc gc
        if {abs($gc - $ga) > 1e-9 && abs($gc - $gb) > 1e-9} {
            set r [expr {$xa * $gb * $gc / (($ga - $gb) * ($ga - $gc)) + $xb * $ga * $gc / (($gb - $ga) * ($gb - $gc)) \
                + $xc * $ga * $gb / (($gc - $ga) * ($gc - $gb))}]
        }
    }
    set sat [expr {$ma < -0.85 || $mb > 0.0995}]
    if {$sat || $r <= $xa || $r >= $xb || ($wprev ne "" && $w > $wprev / 2.0)} {
        return [list more [list [expr {$xa + $w / 3.0}] [expr {$xa + 2 * $w / 3.0}]] $w]
    }
    set d [expr {max($eps / 2.0, abs($r - $rl))}]
    set lo [expr {$xa + $eps / 4.0}]; set hi [expr {$xb - $eps / 4.0}]
    set t1 [expr {min($hi, max($lo, $r - $d))}]
    set t2 [expr {min($hi, max($lo, $r + $d))}]
    if {$t2 - $t1 < $eps / 4.0} { return [list more [list [expr {$xa + $w / 3.0}] [expr {$xa + 2 * $w / 3.0}]] $w] }
    return [list more [list $t1 $t2] $w]
}
# every setup and hold value of a corner: dict {kind pin svec i j} -> value (ns)
proc bn::constraints {dir points} {
    variable S
    set searches {}
    foreach p $S(inputs) {
        foreach s [bn::sensitising $p] {
            foreach kind {setup hold} {
                foreach pt $points {
                    lassign $pt i j
                    set sd [lindex $S(cidx1) $i]; set sc [lindex $S(cidx2) $j]
                    # the first round's range: G + both slews on the side the answer lies
                    set g [expr {$::MC(bench_cons_guess_ns) + $sd + $sc}]
                    if {$kind eq "setup"} { set lo 0.0; set hi $g } else { set lo [expr {-$g}]; set hi $::MC(bench_cons_guess_ns) }
                    set xs {}
                    for {set k 0} {$k < $::MC(bench_cons_k1)} {incr k} { lappend xs [expr {$lo + ($hi - $lo) * $k / ($::MC(bench_cons_k1) - 1.0)}] }
                    dict set searches [list $kind $p [bn::vlabel $s] $i $j] [dict create s $s samples {} next $xs span [expr {$hi - $lo}] state ""]
                }
            }
        }
    }
    set out {}
    for {set round 1} {[dict size $searches] > 0} {incr round} {
        if {$round > $::MC(bench_cons_rounds)} { error "setup/hold: no answer after $::MC(bench_cons_rounds) rounds for [dict keys $searches]" }
        set trials {}; set id 0; set owner {}
        dict for {key sr} $searches {
            lassign $key kind p sv i j
            foreach x [dict get $sr next] {
                lappend trials [list [incr id] $i $j $kind $p [dict get $sr s] $x]
                dict set owner $id [list $key $x]
            }
        }
        set res [bn::cons_round $dir cons$round $trials]
        dict for {id r} $res {
            lassign [dict get $owner $id] key x
            dict with searches $key { lappend samples [list $x $r] }
        }
        dict for {key sr} $searches {
            lassign [bn::cons_next [lindex $key 0] [dict get $sr samples] [dict get $sr span] [dict get $sr state]] what v st
            if {$what eq "done"} {
                dict set out $key $v
                dict set out [list trials {*}$key] [llength [dict get $sr samples]]
                dict unset searches $key
            } else {
                dict set searches $key next $v
                dict set searches $key state $st
                dict set searches $key span [expr {2 * [dict get $sr span]}]
            }
        }
    }
    return $out
}
# measures printed by ngspice ("name = value" lines, names starting q) -> dict name -> value
proc bn::meas_values {log} {
    set out {}
    foreach {- n v} [regexp -all -inline -line {^(q\w+)\s+=\s+([-+0-9.eE]+)} $log] { dict set out $n $v }
    return $out
}

# ---- pin capacitance ----------------------------------------------------------------------
# Slew slew0, X loaded by load0.  Each condition a rise then a fall of the pin:
#   data pin P, every vector s of the others, CLK low, or CLK high (rose with P low)
#   CLK, every vector v held
# The charge from the pin's own source over each edge (t50 - 2.5 slew until the next
# edge starts / the end), divided by V.
proc bn::cap_deck {dir name} {
    variable S
    set s0 $S(slew0); set c $S(load0)
    set E $::MC(bench_edge_slews)
    set ta [expr {$::MC(bench_t0_ns) + $E * $s0}]
    set t1 [expr {$ta + [bn::settle $s0 $c] + $E * $s0}]
    set t2 [expr {$t1 + [bn::settle $s0 $c] + $E * $s0}]
    set tend [expr {$t2 + [bn::settle $s0 $c]}]
    set insts {}; set meta {}
    foreach p $S(inputs) {
        foreach s [bn::vectors [lsearch -all -inline -not -exact $S(inputs) $p]] {
            foreach clk {0 1} {
                set pins [dict create $p [list 0 [list $t1 $s0 1] [list $t2 $s0 0]] \
                    $S(clock) [expr {$clk ? [list 0 [list $ta $s0 1]] : 0}]]
                dict for {q b} $s { dict set pins $q $b }
                lappend insts [dict create pins $pins c $c x0 0]
                lappend meta [list $p [join [concat [bn::vnames $s] $S(clock)=$clk] ,]]
            }
        }
    }
    foreach v [bn::vectors $S(inputs)] {
        set pins [dict create $S(clock) [list 0 [list $t1 $s0 1] [list $t2 $s0 0]]]
        dict for {q b} $v { dict set pins $q $b }
        lappend insts [dict create pins $pins c $c x0 0]
        lappend meta [list $S(clock) [bn::vnames $v]]
    }
    set saves {}
    set k 0
    foreach m $meta { incr k; lappend saves i(v[string tolower [lindex $m 0]]_$k) v([string tolower $S(output)]_$k) }
    set tm [bn::tmax $s0 $c]
    set body "tran [format %.4g $tm]n [format %.6g $tend]n 0 [format %.4g $tm]n\nwrdata $name.txt $saves"
    return [list [bn::deck $dir/$name.cir $insts $body] [dict create file $dir/$name.txt meta $meta t1 $t1 t2 $t2 tend $tend]]
}
# dict {pin cond} -> {rise C fall C} (pF)
proc bn::cap_meas {info} {
    variable S
    set w [bn::read_wr [dict get $info file]]
    set ts [dict get $w time]
    set V $S(V)
    set s0 $S(slew0)
    set E $::MC(bench_edge_slews)
    dict with info {}
    set out {}
    set k 0
    foreach m $meta {
        incr k
        lassign $m p cond
        set i [dict get $w i(v[string tolower $p]_$k)]
        set vx [dict get $w v([string tolower $S(output)]_$k)]
        foreach t [list [expr {$t1 - $E * $s0}] [expr {$t2 - $E * $s0}] $tend] {
            set x [bn::at $ts $vx $t]
            if {abs($x) > 0.01 * $V && abs($x - $V) > 0.01 * $V} { error "pin capacitance $p $cond: X not settled at $t ns ($x V)" }
        }
        # charge in A ns = nC; pF = 1e3 * nC / V
        set qr [expr {-[bn::integ $ts $i [expr {$t1 - 2.5 * $s0}] [expr {$t2 - $E * $s0}]]}]
        set qf [expr {-[bn::integ $ts $i [expr {$t2 - 2.5 * $s0}] $tend]}]
        dict set out [list $p $cond] [dict create rise [expr {1e3 * $qr / $V}] fall [expr {-1e3 * $qf / $V}]]
    }
    return $out
}

# ---- leakage --------------------------------------------------------------------------------
# A DC operating point for every state: CLK=0 and every vector (X=0), CLK=1 and every vector
# (X = F(v)), each started from its X.  Power = -sum(V x I) over the instance's sources (pW).
proc bn::leak_deck {dir name} {
    variable S
    set insts {}; set meta {}
    foreach clk {0 1} {
        foreach v [bn::vectors $S(inputs)] {
            set x [expr {$clk ? [bn::F $v] : 0}]
            set pins [dict create $S(clock) $clk]
            dict for {q b} $v { dict set pins $q $b }
            lappend insts [dict create pins $pins c $S(load0) x0 $x]
            lappend meta [list $v $clk $x]
        }
    }
    set body "op\n"
    set k 0
    foreach m $meta {
        incr k
        append body "print i(vvdd_$k)"
        foreach p [concat $S(inputs) $S(clock)] { append body " i(v[string tolower $p]_$k)" }
        append body " v([string tolower $S(output)]_$k)\n"
    }
    return [list [bn::deck $dir/$name.cir $insts $body] [dict create meta $meta]]
}
# dict {when} -> {power pW x X}; when names every input and X, as the Liberty writes it
proc bn::leak_meas {log info} {
    variable S
    set vals {}
    foreach {- n v} [regexp -all -inline -line {^(\S+)\s+=\s+([-+0-9.eE]+)\s*$} $log] { dict set vals $n $v }
    set out {}
    set k 0
    foreach m [dict get $info meta] {
        incr k
        lassign $m v clk x
        set lv [dict merge $v [dict create $S(clock) $clk]]
        set p [expr {-$S(V) * [dict get $vals i(vvdd_$k)]}]
        dict for {q b} $lv { set p [expr {$p - $b * $S(V) * [dict get $vals i(v[string tolower $q]_$k)]}] }
        set vx [dict get $vals v([string tolower $S(output)]_$k)]
        if {abs($vx - $x * $S(V)) > 0.1 * $S(V)} { error "leakage state [bn::vlabel $v] $S(clock)=$clk: X at $vx V, expected $x" }
        set when {}
        foreach q [concat $S(inputs) $S(clock)] { lappend when [expr {[dict get $lv $q] ? $q : "!$q"}] }
        lappend when [expr {$x ? $S(output) : "!$S(output)"}]
        dict set out [join $when &] [dict create power [expr {$p * 1e12}] x $x]
    }
    return $out
}

# ---- one corner -----------------------------------------------------------------------------
# the table points the bench simulates: the four corners and the middle of a grid of n,
# and the point of the specify delays and the report's figures (MC(spec_point))
proc bn::points {n} {
    set l [expr {$n - 1}]; set m [expr {$n / 2}]
    set pts [list [list 0 0] [list 0 $l] [list $l 0] [list $l $l] [list $m $m]]
    if {$::MC(spec_point) ni $pts} { lappend pts $::MC(spec_point) }
    return $pts
}
# What was simulated, as one string: netlist text, corner, kit grids, cell entry, the
# bench's own code and numbers.  The cache of a corner is valid while this is unchanged.
proc bn::cache_key {} {
    variable S
    variable top
    package require md5
    set k [list [read_file $S(netlist)] $S(cell) $S(corner) $S(model) $S(V) $S(T) \
        $S(idx1) $S(idx2) $S(cidx1) $S(cidx2) [cell_info $S(cell)] $S(step) \
        [read_file $top/bench/sim.tcl] [lsort -stride 2 [array get ::MC bench_*]] $::MC(spec_point)]
    return [md5::md5 -hex $k]
}
# everything but max_capacitance: dict of measurements (see bench/README.md)
proc bn::simulate {dir} {
    variable S
    file mkdir $dir
    set decks {}; set infos {}
    foreach pt [bn::points [llength $S(idx1)]] {
        lassign $pt i j
        lassign [bn::timing_deck $dir tim_$i$j [lindex $S(idx1) $i] [lindex $S(idx2) $j]] dk info
        lappend decks $dk; lappend infos [list $i $j $info]
    }
    lassign [bn::cap_deck $dir cap] dk capinfo; lappend decks $dk
    lassign [bn::leak_deck $dir leak] dk leakinfo; lappend decks $dk
    set log [bn::session $dir main $decks]
    set out [dict create]
    foreach t $infos {
        lassign $t i j info
        dict for {k v} [bn::timing_meas $info] { dict set out [list tim $i $j {*}$k] $v }
    }
    dict for {k v} [bn::cap_meas $capinfo] { dict set out [list cap {*}$k] $v }
    dict for {k v} [bn::leak_meas $log $leakinfo] { dict set out [list leak $k] $v }
    dict for {k v} [bn::constraints $dir [bn::points [llength $S(cidx1)]]] { dict set out [list cons {*}$k] $v }
    return $out
}
# the transitions at the largest input slew and load L (max_capacitance check)
proc bn::simulate_maxcap {dir load} {
    variable S
    file mkdir $dir
    set name maxcap_[format %g $load]
    lassign [bn::timing_deck $dir $name [lindex $S(idx1) end] $load] dk info
    bn::session $dir run_$name [list $dk]
    set out {}
    dict for {k v} [bn::timing_meas $info] { dict set out $k $v }
    return $out
}
proc bn::cache_file {dir what} { return $dir/[string map {. p} $what].tcl }
proc bn::cache_read {dir what key} {
    set f [bn::cache_file $dir $what]
    if {![file exists $f]} { return "" }
    set d [read_file $f]
    if {[lindex $d 0] ne $key} { return "" }
    return [lindex $d 1]
}
proc bn::cache_write {dir what key data} { write_file [bn::cache_file $dir $what] [list $key $data] }

# child process: tclsh bench/sim.tcl CELL CORNER NETLIST DIR STEP ?MAXCAP_LOAD ...?
if {[info exists argv0] && [file tail $argv0] eq "sim.tcl"} {
    if {[llength $argv] < 5} { puts "usage: tclsh bench/sim.tcl CELL CORNER NETLIST DIR STEP ?LOAD ...?"; exit 2 }
    lassign $argv cell corner netlist dir step
    if {[catch {
        bn::setup $cell $corner $netlist
        set bn::S(step) $step
        set key [bn::cache_key]
        if {[bn::cache_read $dir meas $key] eq ""} { bn::cache_write $dir meas $key [bn::simulate $dir] }
        foreach load [lrange $argv 5 end] {
            if {[bn::cache_read $dir maxcap_$load $key] eq ""} { bn::cache_write $dir maxcap_$load $key [bn::simulate_maxcap $dir $load] }
        }
    } e]} {
        puts [expr {[string match nokit* $e] || [string match error:* $e] ? $e : "error: bench $corner: $e"}]
        exit 1
    }
    exit 0
}
