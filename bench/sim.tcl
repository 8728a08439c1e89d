# bench/sim.tcl: the bench's own simulations of char/README.md's contract (decks,
# ngspice sessions, measurements), for cells with one or several outputs.  Sourced by
# bench/run.tcl; run as a child process (one a corner) it simulates one corner into its
# cache folder:
#   tclsh bench/sim.tcl CELL CORNER NETLIST DIR STEP ?MAXCAP_LOAD ...?
# Nothing here is shared with char/: decks are written here (every input edge an exact
# tanh B-source term whose step, 50 % time and tau sit on DC nodes), measured here
# (wrdata waveforms: crossings and integrals in Tcl; setup/hold by a bracketing search on
# a continuous pass metric, the worst member of a vector set found by elimination), with
# time steps chosen here.
namespace eval bn {
    variable top [file dirname [file dirname [file normalize [info script]]]]
}
source $bn::top/tech/params.tcl
source $bn::top/scripts/common.tcl

# ---- the cell, the corner, the kit ----------------------------------------------------
# reads the registry (outputs: a list; function: a dict output -> evaluate function), the
# corner, the kit's index grids, the netlist's port order and its dynamic nodes
proc bn::setup {cell corner netlist} {
    variable S
    global MC
    array unset S
    set info [cell_info $cell]
    foreach k {clock output power ground inputs function} { set S($k) [dict get $info $k] }
    set S(outputs) $S(output)
    if {[lsort [dict keys $S(function)]] ne [lsort $S(outputs)]} {
        error "registry: $cell's function names [dict keys $S(function)], its outputs are $S(outputs)"
    }
    if {![info exists MC(corner,$corner)]} { error "unknown corner '$corner' (known: $MC(corners_known))" }
    lassign $MC(corner,$corner) S(model) S(V) S(T)
    set S(cell) $cell
    set S(corner) $corner
    set S(netlist) [file normalize $netlist]
    if {![file exists $S(netlist)]} { error "no netlist $netlist" }
    lassign [bn::kit_index] S(idx1) S(idx2) S(cidx1) S(cidx2)
    set S(ports) [bn::subckt_ports $S(netlist) $cell]
    foreach p [concat $S(inputs) $S(clock) $S(outputs) $S(power) $S(ground)] {
        if {[lsearch -exact -nocase $S(ports) $p] < 0} { error "netlist $netlist: subckt $cell has no port $p (ports: $S(ports))" }
    }
    set S(slew0) [lindex $S(idx1) 1]
    set S(load0) [lindex $S(idx2) 1]
    set S(step) 1.0
    set S(dyn) [bn::dynamic_nodes]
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
# the lines of the cell's .subckt (continuations joined), as word lists
proc bn::subckt_lines {netlist cell} {
    set txt [regsub -all {\n\+} [read_file $netlist] { }]
    set in 0; set out {}
    foreach l [split $txt \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $cell]} { set in 1 }
        if {$in} { lappend out $w }
        if {$in && [string equal -nocase [lindex $w 0] .ends]} { return $out }
    }
    if {!$in} { error "netlist $netlist has no .subckt $cell" }
    return $out
}
proc bn::subckt_ports {netlist cell} {
    set w [lindex [bn::subckt_lines $netlist $cell] 0]
    return [lsearch -all -inline -not -glob [lrange $w 2 end] *=*]
}
# The dynamic nodes (the contract): the drain of a PMOS whose gate is the clock and whose
# source is the supply, pulled down by NMOS.  Each: {node keeper pulldown}, keeper 1 when
# another PMOS from the supply drives the node (it holds it when the pull-down is off),
# pulldown the NMOS {a b gate} of the netlist (to find what conducts, bn::floating).
proc bn::dynamic_nodes {} {
    variable S
    global MC
    set nmos {}; set pmos {}
    foreach w [lrange [bn::subckt_lines $S(netlist) $S(cell)] 1 end] {
        set k [string toupper [string index [lindex $w 0] 0]]
        if {$k ni {X M}} continue
        set nets [lsearch -all -inline -not -glob [lrange $w 1 end] *=*]
        if {[llength $nets] < 5} continue
        lassign [lmap n [lrange $nets 0 3] {string tolower $n}] d g s b
        set model [string tolower [lindex $nets 4]]
        if {$model eq [string tolower $MC(nmos)]} { lappend nmos [list $d $g $s] }
        if {$model eq [string tolower $MC(pmos)]} { lappend pmos [list $d $g $s] }
    }
    set vdd [string tolower $S(power)]; set clk [string tolower $S(clock)]
    set out {}
    foreach m $pmos {
        lassign $m d g s
        if {$g ne $clk} continue
        if {$s eq $vdd} { set n $d } elseif {$d eq $vdd} { set n $s } else continue
        if {$n eq $vdd || [lsearch -exact [concat {*}[lmap x $nmos {list [lindex $x 0] [lindex $x 2]}]] $n] < 0} continue
        set keeper 0
        foreach k $pmos {
            lassign $k kd kg ks
            if {$kg ne $clk && (($kd eq $n && $ks eq $vdd) || ($ks eq $n && $kd eq $vdd))} { set keeper 1 }
        }
        lappend out [list $n $keeper]
    }
    set S(nmos) $nmos
    return $out
}
# the dynamic nodes that float in evaluate (CLK=1) with vector v held: no keeper, and no
# path of conducting NMOS (gate a pin at 1) to ground
proc bn::floating {v} {
    variable S
    set on [dict create [string tolower $S(clock)] 1]
    dict for {p b} $v { if {$b} { dict set on [string tolower $p] 1 } }
    set gnd [string tolower $S(ground)]
    set out {}
    foreach dn $S(dyn) {
        lassign $dn n keeper
        if {$keeper} continue
        set seen [dict create $n 1]; set todo [list $n]; set down 0
        while {[llength $todo] && !$down} {
            set x [lindex $todo 0]; set todo [lrange $todo 1 end]
            foreach m $S(nmos) {
                lassign $m d g s
                if {![dict exists $on $g]} continue
                foreach {a b} [list $d $s $s $d] {
                    if {$a ne $x || [dict exists $seen $b]} continue
                    if {$b eq $gnd} { set down 1 }
                    dict set seen $b 1; lappend todo $b
                }
            }
        }
        if {!$down} { lappend out $n }
    }
    return $out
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
# the evaluate function of output O at a vector (dict pin -> 0/1)
proc bn::F {o v} {
    variable S
    set e [dict get $S(function) $o]
    dict for {p b} $v { regsub -all "\\m$p\\M" $e $b e }
    expr {[expr $e] ? 1 : 0}
}
# the outputs a vector fires
proc bn::fires {v} { lmap o $bn::S(outputs) { if {[bn::F $o $v]} { set o } else continue } }
# the sensitising vectors of pin P for output O: dicts of the other inputs with
# F_O(P=0)=0, F_O(P=1)=1
proc bn::sensitising {pin o} {
    variable S
    set out {}
    foreach s [bn::vectors [lsearch -all -inline -not -exact $S(inputs) $pin]] {
        if {[bn::F $o [dict replace $s $pin 0]] == 0 && [bn::F $o [dict replace $s $pin 1]] == 1} { lappend out $s }
    }
    return $out
}
# the side vectors of P that sensitise it for some output: {s {outputs it sensitises}}
proc bn::sens_any {pin} {
    variable S
    set out {}
    foreach s [bn::vectors [lsearch -all -inline -not -exact $S(inputs) $pin]] {
        set os {}
        foreach o $S(outputs) { if {[bn::F $o [dict replace $s $pin 0]] == 0 && [bn::F $o [dict replace $s $pin 1]] == 1} { lappend os $o } }
        if {[llength $os]} { lappend out [list $s $os] }
    }
    return $out
}

# ---- decks --------------------------------------------------------------------------
# A waveform is {L0 {t50 slew L1} {t50 slew L2} ...}: levels as fractions of VDD, each
# change an ideal tanh edge v = V/2 (1 + tanh((t - t50)/tau)), tau = slew/(2 atanh 0.6).
# The source of one pin: V<name> from NODE to NODE_b at DC L0 (its current is the pin's);
# in series a B-source whose slots each add an exact tanh edge, step * V/2 (1 +
# tanh((t - t50)/tau)), with step, t50 (ns) and tau (ns) on DC nodes (so a trial can alter
# them).  A slot with step 0 is idle.  slots: how many (at least the wave's edges).
proc bn::edges {wave} {
    set out {}
    set L [lindex $wave 0]
    foreach e [lrange $wave 1 end] {
        lassign $e t50 slew L1
        lappend out [list $t50 $slew [expr {$L1 - $L}]]
        set L $L1
    }
    return $out
}
proc bn::source {name node wave slots} {
    set edges [bn::edges $wave]
    set slots [expr {max($slots, [llength $edges])}]
    set L0 [expr {[lindex $wave 0] * $bn::S(V)}]
    if {$slots == 0} { return "V$name $node 0 DC $L0\n" }
    set d "V$name $node ${node}_b DC $L0\n"
    set terms {}
    for {set j 0} {$j < $slots} {incr j} {
        lappend terms "v(s${name}_$j)*0.5*(1+tanh((time*1e9-v(t${name}_$j))/v(u${name}_$j)))"
    }
    append d "B$name ${node}_b 0 V = [join $terms +]\n"
    foreach {j sv tv uv} [bn::slot_values $edges $slots] {
        append d "Vs${name}_$j s${name}_$j 0 DC $sv\nVt${name}_$j t${name}_$j 0 DC $tv\nVu${name}_$j u${name}_$j 0 DC $uv\n"
    }
    return $d
}
proc bn::slot_values {edges slots} {
    set out {}
    for {set j 0} {$j < $slots} {incr j} {
        if {$j < [llength $edges]} {
            lassign [lindex $edges $j] t50 slew step
            lappend out $j [expr {$step * $bn::S(V)}] $t50 [expr {$slew / log(4.0)}]
        } else { lappend out $j 0 1e4 1 }
    }
    return $out
}
# the alter commands that give source NAME the waveform WAVE
proc bn::source_alter {name wave slots} {
    set edges [bn::edges $wave]
    if {[llength $edges] > $slots} { error "waveform $wave needs more than $slots slots" }
    set n [string tolower $name]
    set d "alter @v$n\[dc\] = [expr {[lindex $wave 0] * $bn::S(V)}]\n"
    foreach {j sv tv uv} [bn::slot_values $edges $slots] {
        append d "alter @vs${n}_$j\[dc\] = $sv\nalter @vt${n}_$j\[dc\] = $tv\nalter @vu${n}_$j\[dc\] = $uv\n"
    }
    return $d
}
# One instance: dict  pins {PIN WAVE ...}  c LOAD_pF (on every output)  x0 {OUT 0|1 ...}
# ?slots {PIN N ...}?.  The cell's power pin gets its own DC source per instance (so its
# energy is its own); ground is node 0.  Sources are named V<pin>_<k> (currents
# i(v<pin>_<k>)), outputs are nodes <out>_<k>.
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
        foreach o $S(outputs) { append d "Cl[string tolower $o]_$k [string tolower $o]_$k 0 [dict get $in c]p\n" }
        if {[dict exists $in x0]} {
            dict for {o x} [dict get $in x0] { append d ".nodeset v([string tolower $o]_$k)=[expr {$x * $S(V)}]\n" }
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
    # stderr apart: its notes would land inside the printed lines
    set rc [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.cir > $name.log 2> $name.err}]
    cd $here
    set log [read_file $dir/$name.log]
    foreach l [concat [split $log \n] [split [read_file $dir/$name.err] \n]] {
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
# one pass over a waveform after tw: the first crossings of 20/50/80 % of V (or of the
# levels given) in direction dir (rise|fall), interpolated, and how many times it crosses
# the 50 % level: {t20 t50 t80 n50}
proc bn::edge_meas {ts vs V dir tw} {
    set levels [list [expr {$::MC(slew_lo) * $V}] [expr {$::MC(delay_th) * $V}] [expr {$::MC(slew_hi) * $V}]]
    set half [expr {0.5 * $V}]
    set t20 ""; set t50 ""; set t80 ""; set n 0
    set tp ""; set vp ""; set sp ""
    set r [expr {$dir eq "rise"}]
    foreach t $ts v $vs {
        if {$tp ne "" && $t > $tw} {
            foreach L $levels var {t20 t50 t80} {
                if {[set $var] eq "" && (($r && $vp < $L && $v >= $L) || (!$r && $vp > $L && $v <= $L))} {
                    set tc [expr {$tp + ($L - $vp) / ($v - $vp) * ($t - $tp)}]
                    if {$tc >= $tw} { set $var $tc }
                }
            }
        }
        if {$t >= $tw} {
            set s [expr {$v >= $half}]
            if {$sp ne "" && $s != $sp} { incr n }
            set sp $s
        }
        set tp $t; set vp $v
    }
    return [list $t20 $t50 $t80 $n]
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
# the time each event takes to settle: its edge (ev_edge_slews), then the outputs
# (rule and margin in tech/params.tcl; every window is checked for settling)
proc bn::settle {slew c} {
    global MC
    expr {$MC(ev_edge_slews) * $slew + $MC(ev_settle_ns) + $MC(ev_settle_ns_per_pf) * $c}
}
# TMAX of a deck: a fraction of the expected output edge at load c (ngspice's own step
# control follows the input edges, exact tanh terms)
proc bn::tmax {c} {
    global MC
    set edge [expr {$MC(bench_xedge_ns) + $MC(bench_xedge_ns_per_pf) * $c}]
    expr {min($MC(bench_tmax_hi), max($MC(bench_tmax_lo), $edge / $MC(bench_tmax_div))) * $bn::S(step)}
}
proc bn::near_rail {x V} { expr {abs($x) <= 0.01 * $V || abs($x - $V) <= 0.01 * $V} }
# settled at t: within 1 % of VDD of a rail, or (an output of a keeperless cell may rest
# off the rail: a floating dynamic node that shared its charge) moved less than 0.1 % of
# VDD in the ev_settle_ns/2 before t
proc bn::settled {ts vs t V} {
    set x [bn::at $ts $vs $t]
    if {[bn::near_rail $x $V]} { return 1 }
    expr {abs($x - [bn::at $ts $vs [expr {$t - 0.5 * $::MC(ev_settle_ns)}]]) <= 0.001 * $V}
}

# ---- timing: the arcs of every output ---------------------------------------------------
# Events at (slew, c), every output loaded by c.  One transient an event; the events of
# one kind share their timeline and one circuit (bn::loop_deck).
#   RE  v held (some output fires), CLK low, CLK rises (slew)       outputs F(v) rise
#   FE  all inputs 1, CLK rises (slew0), every output fires; the inputs 0 in v fall
#       (slew0); CLK falls (slew)                                    every output falls
#   CO  side vector s of P held, CLK rises (slew0) with P low, P rises (slew)
#                                                                    the outputs s sensitises rise
proc bn::timing_events {slew c} {
    variable S
    set s0 $S(slew0)
    set E $::MC(ev_edge_slews)
    set t0 $::MC(ev_t0_ns)
    set out {}
    # RE
    set t1 [expr {$t0 + $E * $slew}]
    set ev {}
    foreach v [bn::vectors $S(inputs)] {
        set os [bn::fires $v]
        if {![llength $os]} continue
        set pins [dict create $S(clock) [list 0 [list $t1 $slew 1]]]
        dict for {p b} $v { dict set pins $p $b }
        lappend ev [list [list RE $S(clock) [bn::vlabel $v]] $pins $os]
    }
    lappend out [dict create kind RE events $ev t1 $t1 tb "" tend [expr {$t1 + [bn::settle $slew $c]}]]
    # FE
    set ones [dict create]
    foreach p $S(inputs) { dict set ones $p 1 }
    if {[llength [bn::fires $ones]] != [llength $S(outputs)]} {
        error "registry: the all-ones vector fires [bn::fires $ones], not every output ($S(outputs)): the contract's precharge arcs need it"
    }
    set ta [expr {$t0 + $E * $s0}]
    set tb [expr {$ta + [bn::settle $s0 $c] + $E * $s0}]
    set t1 [expr {$tb + [bn::settle $s0 0] + $E * $slew}]
    set ev {}
    foreach v [bn::vectors $S(inputs)] {
        set pins [dict create $S(clock) [list 0 [list $ta $s0 1] [list $t1 $slew 0]]]
        dict for {p b} $v { dict set pins $p [expr {$b ? 1 : [list 1 [list $tb $s0 0]]}] }
        lappend ev [list [list FE $S(clock) [bn::vlabel $v]] $pins $S(outputs)]
    }
    lappend out [dict create kind FE events $ev t1 $t1 tb $tb tend [expr {$t1 + [bn::settle $slew $c]}]]
    # CO
    set t1 [expr {$ta + [bn::settle $s0 $c] + $E * $slew}]
    set ev {}
    foreach p $S(inputs) {
        foreach so [bn::sens_any $p] {
            lassign $so s os
            set pins [dict create $S(clock) [list 0 [list $ta $s0 1]] $p [list 0 [list $t1 $slew 1]]]
            dict for {q b} $s { dict set pins $q $b }
            lappend ev [list [list CO $p [bn::vlabel $s]] $pins $os]
        }
    }
    if {[llength $ev]} { lappend out [dict create kind CO events $ev t1 $t1 tb "" tend [expr {$t1 + [bn::settle $slew $c]}]] }
    return $out
}
# One circuit, many events: a deck of one instance whose every pin has a source of 2
# slots; each event alters the sources, runs its transient and writes its waveforms
# (SAVES, with _1 for the instance) to its own file NAME_<k>.txt.  events: {pins tend}.
proc bn::loop_deck {dir name events c saves options} {
    variable S
    set all [concat $S(inputs) $S(clock)]
    set pins {}; set slots {}
    foreach p $all { dict set pins $p 0; dict set slots $p 2 }
    set x0 {}
    foreach o $S(outputs) { dict set x0 $o 0 }
    set tm [bn::tmax $c]
    set body ""
    set files {}
    set k 0
    foreach ev $events {
        incr k
        lassign $ev w tend
        foreach p $all {
            set wave [expr {[dict exists $w $p] ? [dict get $w $p] : 0}]
            append body [bn::source_alter [string tolower $p]_1 $wave 2]
        }
        append body "tran [format %.4g $tm]n [format %.6g $tend]n 0 [format %.4g $tm]n
wrdata ${name}_$k.txt $saves
destroy all
"
        lappend files $dir/${name}_$k.txt
    }
    return [list [bn::deck $dir/$name.cir [list [dict create pins $pins c $c x0 $x0 slots $slots]] $body $options] $files]
}
# the decks of one timing point: {deck info}, one a kind of event
proc bn::timing_decks {dir name slew c} {
    variable S
    set out {}
    set saves [concat [lmap o $S(outputs) {string cat v( [string tolower $o] _1)}] i(vvdd_1)]
    foreach grp [bn::timing_events $slew $c] {
        set nm ${name}_[dict get $grp kind]
        set evs [lmap e [dict get $grp events] {list [lindex $e 1] [dict get $grp tend]}]
        lassign [bn::loop_deck $dir $nm $evs $c $saves $::MC(bench_options)] dk files
        set meta [lmap e [dict get $grp events] f $files {list [lindex $e 0] [lindex $e 2] $f}]
        lappend out [list $dk [dict merge $grp [dict create meta $meta slew $slew c $c events {}]]]
    }
    return $out
}
# measure a timing deck: dict {kind cause vec} -> {share E outs {O {delay transition xdir}}
# cdir D}; share is the event's supply energy (pJ, from t1 - 2.5 slew until tend) less
# C V^2 for each output that rises, divided by the number of outputs that switch
proc bn::timing_meas {info} {
    variable S
    set V $S(V)
    set E $::MC(ev_edge_slews)
    dict with info {}
    set tw [expr {$t1 - $E * $slew}]
    set out {}
    set k 1
    foreach m $meta {
        lassign $m key os file
        set w [bn::read_wr $file]
        set ts [dict get $w time]
        lassign $key kind cause vec
        set what "$kind $cause $vec slew $slew load $c"
        set outs {}; set nrise 0; set sw {}
        foreach o $S(outputs) {
            set vx [dict get $w v([string tolower $o]_$k)]
            set pre [bn::at $ts $vx $tw]
            set post [lindex $vx end]
            if {$kind eq "FE"} {
                set xb [bn::at $ts $vx [expr {$tb - $E * $S(slew0)}]]
                if {abs($xb - $V) > 0.01 * $V} { error "$what: $o not settled high before the inputs fall ($xb V)" }
            }
            if {![bn::settled $ts $vx $tw $V]} { error "$what: $o not settled before the edge ($pre V)" }
            if {abs($post - $pre) < 0.5 * $V} {
                # an output that does not switch stays within 10 % of VDD of its rail (a
                # keeperless cell's output may drift there while a floating node leaks)
                set r [expr {$pre > 0.5 * $V ? $V : 0.0}]
                foreach t $ts x $vx { if {$t >= $tw && abs($x - $r) > 0.1 * $V} { error "$what: $o moves to $x V at $t ns without switching" } }
                continue
            }
            if {![bn::settled $ts $vx [lindex $ts end] $V]} { error "$what: $o not settled at the end ($post V): window too short" }
            lappend sw $o
            set xdir [expr {$post > $pre ? "rise" : "fall"}]
            lassign [bn::edge_meas $ts $vx $V $xdir $tw] t20 t50 t80 n50
            if {$n50 != 1} { error "$what: $o crosses 50 % $n50 times" }
            if {$xdir eq "rise"} { incr nrise }
            dict set outs $o [dict create delay [expr {$t50 - $t1}] transition [expr {abs($t80 - $t20)}] xdir $xdir]
        }
        if {[lsort $sw] ne [lsort $os]} { error "$what: the outputs that switch ([join $sw ,]) are not the ones the function says ([join $os ,])" }
        set iv [dict get $w i(vvdd_$k)]
        # energy (pJ) from the supply: V x charge (A ns = 1e-9 C); less C V^2 per rising output
        set e [expr {-$V * [bn::integ $ts $iv [expr {$t1 - 2.5 * $slew}] $tend] * 1e3 - $nrise * $c * $V * $V}]
        dict set out $key [dict create share [expr {$e / [llength $sw]}] E $e outs $outs cdir [expr {$kind eq "FE" ? "fall" : "rise"}]]
    }
    return $out
}

# ---- setup and hold ----------------------------------------------------------------------
# A trial: constraint point (sd = P's slew, sc = CLK's slew), kind setup|hold, pin P, side
# vector s, offset x.  CLK rises at tr, falls at tf (50 % points); every output loaded by
# load0.  For each output O of the trial:
#   setup, x = o: P rises at tf - o; metric V(O, tf)/V - 0.9                (pass >= 0)
#   hold,  x = h: P rises at tf + h; metric 0.1 - max V(O)/V from CLK's rise until both
#              edges are over and O has had ev_settle_ns to settle       (pass >= 0)
# (a setup trial stops bench_cons_after_ns after tf: only V(O, tf) counts)
proc bn::cons_times {sd sc kind x} {
    variable S
    global MC
    set E $MC(ev_edge_slews)
    set tr [expr {$MC(ev_t0_ns) + $E * $sc}]
    set tq [expr {$tr + $E * $sc + $MC(ev_settle_ns)}]
    set d [expr {$kind eq "setup" ? $x : -$x}]
    set tf [expr {$tq + $E * $sd + max(0.0, $d)}]
    set t50 [expr {$kind eq "setup" ? $tf - $x : $tf + $x}]
    if {$kind eq "setup"} {
        set tend [expr {$tf + $MC(bench_cons_after_ns)}]
    } else {
        set tend [expr {$tf + max(0.0, -$d) + $E * max($sd, $sc) + $MC(ev_settle_ns)}]
    }
    return [list $tr $tf $t50 $tend]
}
# One round: one ngspice session; a deck of one instance per constraint point, each trial
# a transient of it with its sources altered.  trials: {id i j kind pin s x outs}.
# Returns dict id -> dict output -> metric.
proc bn::cons_round {dir name trials} {
    variable S
    set V $S(V)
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
        set tm [expr {$::MC(bench_cons_tmax_x) * [bn::tmax $S(load0)]}]
        foreach t $ts {
            lassign $t id - - kind pin s off outs
            lassign [bn::cons_times $sd $sc $kind $off] tr tf t50 tend
            set w [dict create $S(clock) [list 0 [list $tr $sc 1] [list $tf $sc 0]] $pin [list 0 [list $t50 $sd 1]]]
            dict for {q b} $s { dict set w $q $b }
            dict for {q wave} $w { append body [bn::source_alter [string tolower $q]_1 $wave [dict get $slots $q]] }
            append body "tran [format %.4g $tm]n [format %.6g $tend]n 0 [format %.4g $tm]n\n"
            foreach o $outs {
                set x [string tolower $o]
                if {$kind eq "setup"} {
                    append body "meas tran q${id}_$x find v(${x}_1) at=[format %.6g $tf]n\n"
                } else {
                    append body "meas tran q${id}_$x max v(${x}_1) from=[format %.6g [expr {$tr - $::MC(ev_edge_slews) * $sc}]]n to=[format %.6g $tend]n\n"
                }
            }
            append body "destroy all\n"
        }
        set x0 {}
        foreach o $S(outputs) { dict set x0 $o 0 }
        lappend decks [bn::deck $dir/${name}_$i$j.cir [list [dict create pins $pins c $S(load0) x0 $x0 slots $slots]] $body $::MC(bench_cons_options)]
    }
    set m [bn::meas_values [bn::session $dir $name $decks]]
    set out {}
    foreach t $trials {
        lassign $t id i j kind pin s off outs
        foreach o $outs {
            set n q${id}_[string tolower $o]
            if {![dict exists $m $n]} { error "setup/hold trial $t: no measure of $o (log $dir/$name.log)" }
            set q [dict get $m $n]
            dict set out $id $o [expr {$kind eq "setup" ? $q / $V - 0.9 : 0.1 - $q / $V}]
        }
    }
    return $out
}
# The next trials of one search from its samples {x metric}, or {done ROOT "" XA XB}: the
# least passing offset, interpolated within a final bracket [XA, XB] narrower than
# bench_cons_eps_ns.  The estimate works on g = ln(0.1/(0.1 - m)), near linear in the
# offset where an output approaches a rail exponentially (setup: 0.1 - m = 1 - V(O,tf)/V;
# hold: O's peak/V): r is the root of the parabola x(g) through the bracket ends and the
# next sample nearest the root (linear with two); the two trials sit at r +- the gap
# between the parabola's and the line's root.  While a bracket end is saturated (far from
# the threshold), or the last round shrank the bracket less than 2x, the trials go to its
# thirds instead.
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
    if {$w <= $eps} { return [list done [expr {$xa + $w * (-$ma) / ($mb - $ma)}] "" $xa $xb] }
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
# Every setup and hold table value of a corner: the worst (largest) over the members
# (O, s) of pin P: every output O that P can raise and every side vector s sensitising P
# for O.  Per (kind, P, point) one search, by elimination:
#   1. a pilot member alone is searched to a bracket [xa, xb] under bench_cons_eps_ns
#      (the first pilot: the member whose data arc is slowest, for setup, or fastest,
#      for hold, at the timing spec point, from HINT {pin {member delay ...}}; only an
#      order, the sweeps decide)
#      (its least passing offset r lies in it); the best pilot so far is the one with
#      the largest r;
#   2. sweep: every member still a candidate is simulated at xs = the best r +
#      bench_cons_sweep_ns; one that passes there has its least passing offset at or
#      below xs and drops out for good;
#   3. no candidate left: the answer is the best r (the largest of the set, or under it
#      by at most bench_cons_sweep_ns).  Otherwise the candidate failing worst at xs
#      becomes the next pilot (1).
# So every member is simulated at least once at every point.  A trial simulates one side vector and
# measures every output of it that is a candidate.  dict {kind pin i j} -> value (ns);
# {trials kind pin i j} -> trials; {which kind pin i j} -> the worst member O:s.
# Each search's trials depend on its own samples only, so the points may be searched in
# separate parts (bench/run.tcl) with the same results.
proc bn::constraints {dir points {hint {}}} {
    variable S
    global MC
    set searches {}
    foreach p $S(inputs) {
        set members {}
        foreach so [bn::sens_any $p] {
            lassign $so s os
            foreach o $os { dict set members $o:[bn::vlabel $s] [list $o $s] }
        }
        if {![dict size $members]} continue
        foreach kind {setup hold} {
            foreach pt $points {
                lassign $pt i j
                set sd [lindex $S(cidx1) $i]; set sc [lindex $S(cidx2) $j]
                # the first pilot's first round: G + both slews on the side the answer lies
                set g [expr {$MC(bench_cons_guess_ns) + $sd + $sc}]
                if {$kind eq "setup"} { set lo 0.0; set hi $g } else { set lo [expr {-$g}]; set hi $MC(bench_cons_guess_ns) }
                set xs {}
                for {set k 0} {$k < $MC(bench_cons_k1)} {incr k} { lappend xs [expr {$lo + ($hi - $lo) * $k / ($MC(bench_cons_k1) - 1.0)}] }
                set pilot [lindex [dict keys $members] 0]
                if {[dict exists $hint $p]} {
                    set order [lsort -real -stride 2 -index 1 [expr {$kind eq "setup" ? "-decreasing" : "-increasing"}] [dict get $hint $p]]
                    if {[dict exists $members [lindex $order 0]]} { set pilot [lindex $order 0] }
                }
                dict set searches [list $kind $p $i $j] [dict create members $members cand [lsearch -all -inline -not -exact [dict keys $members] $pilot] \
                    phase pilot pilot $pilot who [list $pilot] next $xs span [expr {$hi - $lo}] state "" samples {} ntrials 0 best ""]
            }
        }
    }
    set out {}
    for {set round 1} {[dict size $searches] > 0} {incr round} {
        if {$round > $MC(bench_cons_rounds)} { error "setup/hold: no answer after $MC(bench_cons_rounds) rounds for [dict keys $searches]" }
        set trials {}; set id 0; set owner {}
        dict for {key sr} $searches {
            lassign $key kind p i j
            set members [dict get $sr members]
            # the members to simulate, by side vector (one trial measures every output)
            set bys {}
            foreach mid [dict get $sr who] { dict lappend bys [bn::vlabel [lindex [dict get $members $mid] 1]] $mid }
            foreach x [dict get $sr next] {
                dict for {sl mids} $bys {
                    set s [lindex [dict get $members [lindex $mids 0]] 1]
                    set outs [lmap mid $mids {lindex [dict get $members $mid] 0}]
                    lappend trials [list [incr id] $i $j $kind $p $s $x $outs]
                    dict set owner $id [list $key $x $sl]
                }
            }
        }
        # (a round may have no trials: every search of it only decides, after a sweep)
        set res [expr {[llength $trials] ? [bn::cons_round $dir cons$round $trials] : {}}]
        dict for {id r} $res {
            lassign [dict get $owner $id] key x sl
            dict with searches $key {
                incr ntrials
                dict for {o m} $r { dict lappend samples $o:$sl [list $x $m] }
            }
        }
        dict for {key sr} $searches {
            set samples [dict get $sr samples]
            set cand [dict get $sr cand]
            set best [dict get $sr best]
            if {[dict get $sr phase] eq "pilot"} {
                set pilot [dict get $sr pilot]
                lassign [bn::cons_next [lindex $key 0] [dict get $samples $pilot] [dict get $sr span] [dict get $sr state]] what v st xa xb
                if {$what ne "done"} {
                    dict set searches $key next $v
                    dict set searches $key state $st
                    dict set searches $key span [expr {2 * [dict get $sr span]}]
                    continue
                }
                if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $xa $xb $pilot] }
                dict set searches $key best $best
            } else {
                # after a sweep: the candidates failing at xs stay
                set xa [expr {[lindex $best 0] + $MC(bench_cons_sweep_ns)}]
                set keep {}
                foreach mid $cand {
                    foreach sm [dict get $samples $mid] {
                        if {abs([lindex $sm 0] - $xa) < 1e-12 && [lindex $sm 1] < 0} { lappend keep [list $mid [lindex $sm 1]]; break }
                    }
                }
                if {![llength $keep]} {
                    dict set out $key [lindex $best 0]
                    dict set out [list which {*}$key] [lindex $best 3]
                    dict set out [list trials {*}$key] [dict get $sr ntrials]
                    dict unset searches $key
                    continue
                }
                # the next pilot: the candidate failing worst at xs
                set pilot [lindex [lsort -real -index 1 $keep] 0 0]
                set cand [lsearch -all -inline -not -exact [lmap k $keep {lindex $k 0}] $pilot]
                dict set searches $key cand $cand
                dict set searches $key pilot $pilot
                dict set searches $key phase pilot
                dict set searches $key who [list $pilot]
                dict set searches $key state ""
                set sp [expr {10 * $MC(bench_cons_eps_ns)}]
                dict set searches $key span [expr {2 * $sp}]
                dict set searches $key next [list [expr {$xa + $sp}] [expr {$xa + 2 * $sp}]]
                continue
            }
            # a pilot done: sweep the candidates at xs
            set xa [expr {[lindex $best 0] + $MC(bench_cons_sweep_ns)}]
            set who {}
            foreach mid $cand {
                set have 0
                foreach sm [expr {[dict exists $samples $mid] ? [dict get $samples $mid] : {}}] { if {abs([lindex $sm 0] - $xa) < 1e-12} { set have 1 } }
                if {!$have} { lappend who $mid }
            }
            dict set searches $key phase sweep
            dict set searches $key who $who
            dict set searches $key next [expr {[llength $who] ? [list $xa] : {}}]
        }
    }
    return $out
}
# the pilot order of bn::constraints: each data arc's delay at the spec point, per pin:
# dict pin -> {O:s delay ...}
proc bn::cons_hint {meas} {
    set hint {}
    lassign $::MC(spec_point) i j
    dict for {k v} $meas {
        if {[lindex $k 0] ne "tim" || [lindex $k 1] ne $i || [lindex $k 2] ne $j || [lindex $k 3] ne "CO"} continue
        dict for {o m} [dict get $v outs] { dict lappend hint [lindex $k 4] $o:[lindex $k 5] [dict get $m delay] }
    }
    return $hint
}
# measures printed by ngspice ("name = value" lines, names starting q) -> dict name -> value
proc bn::meas_values {log} {
    set out {}
    foreach {- n v} [regexp -all -inline -line {^(q\w+)\s+=\s+([-+0-9.eE]+)} $log] { dict set out $n $v }
    return $out
}

# ---- pin capacitance ----------------------------------------------------------------------
# Slew slew0, every output loaded by load0.  Each condition a rise then a fall of the pin:
#   data pin P, every vector s of the others, CLK low, or CLK high (rose with P low)
#   CLK, every vector v held
# The charge from the pin's own source over each edge (t50 - 2.5 slew until the next
# edge starts / the end), divided by V.  One circuit, each condition its own transient.
# PINS: the pins whose conditions the deck holds (default every input and the clock).
proc bn::cap_decks {dir name {pins ""}} {
    variable S
    if {$pins eq ""} { set pins [concat $S(inputs) $S(clock)] }
    set s0 $S(slew0); set c $S(load0)
    set E $::MC(ev_edge_slews)
    set ta [expr {$::MC(ev_t0_ns) + $E * $s0}]
    set t1 [expr {$ta + [bn::settle $s0 $c] + $E * $s0}]
    set t2 [expr {$t1 + [bn::settle $s0 $c] + $E * $s0}]
    set tend [expr {$t2 + [bn::settle $s0 $c]}]
    set conds {}
    foreach p $S(inputs) {
        if {$p ni $pins} continue
        foreach s [bn::vectors [lsearch -all -inline -not -exact $S(inputs) $p]] {
            foreach clk {0 1} {
                set w [dict create $p [list 0 [list $t1 $s0 1] [list $t2 $s0 0]] \
                    $S(clock) [expr {$clk ? [list 0 [list $ta $s0 1]] : 0}]]
                dict for {q b} $s { dict set w $q $b }
                lappend conds [list $w [list $p [join [concat [bn::vnames $s] $S(clock)=$clk] ,]]]
            }
        }
    }
    foreach v [expr {$S(clock) in $pins ? [bn::vectors $S(inputs)] : {}}] {
        set w [dict create $S(clock) [list 0 [list $t1 $s0 1] [list $t2 $s0 0]]]
        dict for {q b} $v { dict set w $q $b }
        lappend conds [list $w [list $S(clock) [bn::vnames $v]]]
    }
    set saves [lmap o $S(outputs) {string cat v( [string tolower $o] _1)}]
    foreach p [concat $S(inputs) $S(clock)] { lappend saves i(v[string tolower $p]_1) }
    lassign [bn::loop_deck $dir $name [lmap cd $conds {list [lindex $cd 0] $tend}] $c $saves $::MC(bench_options)] dk files
    set meta [lmap cd $conds f $files {list {*}[lindex $cd 1] $f}]
    return [list [list $dk [dict create meta $meta t1 $t1 t2 $t2 tend $tend]]]
}
# dict {pin cond} -> {rise C fall C} (pF)
proc bn::cap_meas {info} {
    variable S
    set V $S(V)
    set s0 $S(slew0)
    set E $::MC(ev_edge_slews)
    dict with info {}
    set out {}
    set k 1
    foreach m $meta {
        lassign $m p cond file
        set w [bn::read_wr $file]
        set ts [dict get $w time]
        set i [dict get $w i(v[string tolower $p]_$k)]
        # the pin's charge must be complete at the end of each window: the charge of its
        # last ev_settle_ns/2 under 5 % of the window's (the current itself rings
        # step to step, trapezoidal integration of a source driving gates: about 1 % of
        # the charge at the window's ends).  The outputs are not checked here: with the pin's edges an output of a
        # keeperless cell may rise part way and drift while a floating dynamic node shares
        # its charge and leaks (GG of me_g1new_x1 reaches 0.245 V at ss when A1 pulses
        # with A0, B2, B3 high, CLK high)
        foreach {wa wb} [list [expr {$t1 - 2.5 * $s0}] [expr {$t2 - $E * $s0}] [expr {$t2 - 2.5 * $s0}] $tend] {
            set qw [bn::integ $ts $i $wa $wb]
            set qt [bn::integ $ts $i [expr {$wb - 0.5 * $::MC(ev_settle_ns)}] $wb]
            if {abs($qt) > 0.05 * abs($qw)} { error "pin capacitance $p $cond: the pin's charge not complete at $wb ns ($qt of $qw nC in the last [expr {0.5 * $::MC(ev_settle_ns)}] ns)" }
        }
        # charge in A ns = nC; pF = 1e3 * nC / V
        set qr [expr {-[bn::integ $ts $i [expr {$t1 - 2.5 * $s0}] [expr {$t2 - $E * $s0}]]}]
        set qf [expr {-[bn::integ $ts $i [expr {$t2 - 2.5 * $s0}] $tend]}]
        dict set out [list $p $cond] [dict create rise [expr {1e3 * $qr / $V}] fall [expr {-1e3 * $qf / $V}]]
    }
    return $out
}

# ---- leakage --------------------------------------------------------------------------------
# A DC operating point for every DC state: CLK=0 and every vector (outputs 0), CLK=1 and
# every vector that leaves no dynamic node floating (bn::floating; outputs F(v)).  One
# instance; the states with the same output values share a deck (their .nodeset), each
# state an op with the sources altered.  Power = -sum(V x I) over the instance's sources (pW).
proc bn::leak_decks {dir name} {
    variable S
    set groups {}
    foreach clk {0 1} {
        foreach v [bn::vectors $S(inputs)] {
            if {$clk && [llength [bn::floating $v]]} continue
            set x0 {}
            foreach o $S(outputs) { dict set x0 $o [expr {$clk ? [bn::F $o $v] : 0}] }
            dict lappend groups $x0 [list $v $clk]
        }
    }
    set out {}
    set g 0
    dict for {x0 states} $groups {
        incr g
        set pins [dict create $S(clock) 0]
        foreach p $S(inputs) { dict set pins $p 0 }
        set body ""
        set meta {}
        foreach st $states {
            lassign $st v clk
            set lv [dict merge $v [dict create $S(clock) $clk]]
            dict for {q b} $lv { append body "alter @v[string tolower $q]_1\[dc\] = [expr {$b * $S(V)}]\n" }
            append body "op\necho LEAKSTATE [llength $meta]\nprint i(vvdd_1)"
            foreach p [concat $S(inputs) $S(clock)] { append body " i(v[string tolower $p]_1)" }
            foreach o $S(outputs) { append body " v([string tolower $o]_1)" }
            append body "\n"
            lappend meta [list $v $clk $x0]
        }
        lappend out [list [bn::deck $dir/${name}_$g.cir [list [dict create pins $pins c $S(load0) x0 $x0]] $body] [dict create meta $meta]]
    }
    return $out
}
# dict {when} -> {power pW x {OUT 0|1 ...}}; when names every input, the clock and every
# output, as the Liberty writes it
proc bn::leak_meas {log infos} {
    variable S
    # the log's LEAKSTATE blocks, in deck order
    set blocks {}; set cur {}; set inblk 0
    foreach l [split $log \n] {
        if {[regexp {^LEAKSTATE} $l]} { if {$inblk} { lappend blocks $cur }; set cur {}; set inblk 1; continue }
        if {$inblk && [regexp {^(\S+)\s+=\s+([-+0-9.eE]+)\s*$} $l - n v]} { dict set cur $n $v }
    }
    if {$inblk} { lappend blocks $cur }
    set out {}
    set k 0
    foreach info $infos {
        foreach m [dict get $info meta] {
            lassign $m v clk x0
            set vals [lindex $blocks $k]
            incr k
            set lv [dict merge $v [dict create $S(clock) $clk]]
            if {![dict exists $vals i(vvdd_1)]} { error "leakage state [bn::vlabel $v] $S(clock)=$clk: no operating point" }
            set p [expr {-$S(V) * [dict get $vals i(vvdd_1)]}]
            dict for {q b} $lv { set p [expr {$p - $b * $S(V) * [dict get $vals i(v[string tolower $q]_1)]}] }
            set when {}
            foreach q [concat $S(inputs) $S(clock)] { lappend when [expr {[dict get $lv $q] ? $q : "!$q"}] }
            dict for {o x} $x0 {
                set vx [dict get $vals v([string tolower $o]_1)]
                if {abs($vx - $x * $S(V)) > 0.1 * $S(V)} { error "leakage state [bn::vlabel $v] $S(clock)=$clk: $o at $vx V, expected $x" }
                lappend when [expr {$x ? $o : "!$o"}]
            }
            dict set out [join $when &] [dict create power [expr {$p * 1e12}] x $x0]
        }
    }
    if {$k != [llength $blocks]} { error "leakage: [llength $blocks] operating points printed, $k states" }
    return $out
}

# ---- one corner -----------------------------------------------------------------------------
# The table points the bench simulates and compares.  MODE all: the four corners and the
# middle of a grid of n, and the grid's spec point; MODE spec: the spec point alone.  The
# spec point of the timing grid (report 1) is MC(spec_point), the point of the specify
# delays and of the report's figures; that of the constraint grid MC(spec_cons_point).
# The timing grid also gets the report's loads (MC(report_loads)) that are grid loads, at
# the spec point's slew (a load off the grid is no Liberty entry: the report simulates
# it, and tests/t12_report.tcl checks it with its own simulation)
proc bn::points {n {report 0} {mode all}} {
    if {$mode ni {all spec}} { error "points '$mode': spec or all" }
    set sp [expr {$report ? $::MC(spec_point) : $::MC(spec_cons_point)}]
    set pts {}
    if {$mode eq "all"} {
        set l [expr {$n - 1}]; set m [expr {$n / 2}]
        set pts [list [list 0 0] [list 0 $l] [list $l 0] [list $l $l] [list $m $m]]
    }
    if {$sp ni $pts} { lappend pts $sp }
    if {$report} {
        set i [lindex $::MC(spec_point) 0]
        foreach c $::MC(report_loads) {
            set k 0
            foreach g $bn::S(idx2) {
                if {abs($g - $c) < 1e-9 && [list $i $k] ni $pts} { lappend pts [list $i $k] }
                incr k
            }
        }
    }
    return $pts
}
# a timing point's slew and load
proc bn::point_sc {pt} {
    variable S
    lassign $pt i j
    list [lindex $S(idx1) $i] [lindex $S(idx2) $j]
}
# What was simulated, as one string: netlist text, corner, kit grids, cell entry, the
# bench's own code and numbers.  The cache of a corner is valid while this is unchanged;
# each part's cache file has bn::part_key, the merged measurements bn::meas_key.
proc bn::cache_key {} {
    variable S
    variable top
    package require md5
    set k [list [read_file $S(netlist)] $S(cell) $S(corner) $S(model) $S(V) $S(T) \
        $S(idx1) $S(idx2) $S(cidx1) $S(cidx2) [cell_info $S(cell)] [expr {double($S(step))}] \
        [read_file $top/bench/sim.tcl] [lsort -stride 2 [array get ::MC bench_*]] [lsort -stride 2 [array get ::MC ev_*]] $::MC(spec_point)]
    return [md5::md5 -hex $k]
}
proc bn::part_key {key part} { package require md5; md5::md5 -hex [list $key $part] }
# the merged measurements of MODE: the corner's key and the points simulated
proc bn::meas_key {key mode} {
    variable S
    package require md5
    md5::md5 -hex [list $key [bn::points [llength $S(idx1)] 1 $mode] [bn::points [llength $S(cidx1)] 0 $mode]]
}
# The parts of one corner's simulation (MODE all|spec), each run as its own child process
# (tclsh bench/sim.tcl ... PART) with its own ngspice session, in the order bench/run.tcl
# merges their results into meas.tcl:
#   tim I J       timing point (I, J): every event of every kind (RE, FE, CO)
#   cap PIN       the pin-capacitance conditions of PIN
#   leak          every DC state
#   cons I J      setup and hold of every data pin at constraint point (I, J) (its
#                 searches take their pilot order from part tim at MC(spec_point):
#                 bn::part_needs)
# plus, outside meas.tcl, one `maxcap LOAD` a max_capacitance load (maxcap_LOAD.tcl).
proc bn::parts {mode} {
    variable S
    set out {}
    foreach pt [bn::points [llength $S(idx1)] 1 $mode] { lappend out [list tim {*}$pt] }
    foreach p [concat $S(inputs) $S(clock)] { lappend out [list cap $p] }
    lappend out leak
    foreach pt [bn::points [llength $S(cidx1)] 0 $mode] { lappend out [list cons {*}$pt] }
    return $out
}
proc bn::part_needs {part} { expr {[lindex $part 0] eq "cons" ? [list [list tim {*}$::MC(spec_point)]] : {}} }
proc bn::part_name {part} { join $part _ }
# a part's cache file (in the corner's folder) and its working folder
proc bn::part_cache {part} { expr {[lindex $part 0] eq "maxcap" ? "maxcap_[lindex $part 1]" : "part_[bn::part_name $part]"} }
proc bn::part_dir {dir part} { return $dir/[string map {. p} [bn::part_name $part]] }
# the cached result of a part, "" when there is none for KEY (the corner's key)
proc bn::part_read {dir part key} {
    set k [expr {[lindex $part 0] eq "maxcap" ? $key : [bn::part_key $key $part]}]
    bn::cache_read $dir [bn::part_cache $part] $k
}
# simulate one part in its folder; writes its cache file
proc bn::run_part {dir part} {
    variable S
    set key [bn::cache_key]
    set pd [bn::part_dir $dir $part]
    file mkdir $pd
    set args [lassign $part what]
    set out [dict create]
    switch -- $what {
        tim {
            if {[llength $args] != 2} { error "part '$part': tim I J" }
            lassign [bn::point_sc $args] slew c
            if {$slew eq "" || $c eq ""} { error "part '$part': no such timing point" }
            set decks {}; set infos {}
            foreach di [bn::timing_decks $pd tim_[join $args _] $slew $c] { lassign $di dk info; lappend decks $dk; lappend infos $info }
            bn::session $pd main $decks
            foreach info $infos { dict for {k v} [bn::timing_meas $info] { dict set out [list tim {*}$args {*}$k] $v } }
        }
        cap {
            if {[llength $args] != 1 || $args ni [concat $S(inputs) $S(clock)]} { error "part '$part': cap PIN" }
            set decks {}; set infos {}
            foreach di [bn::cap_decks $pd cap $args] { lassign $di dk info; lappend decks $dk; lappend infos $info }
            bn::session $pd main $decks
            foreach info $infos { dict for {k v} [bn::cap_meas $info] { dict set out [list cap {*}$k] $v } }
        }
        leak {
            set decks {}; set infos {}
            foreach di [bn::leak_decks $pd leak] { lassign $di dk info; lappend decks $dk; lappend infos $info }
            dict for {k v} [bn::leak_meas [bn::session $pd main $decks] $infos] { dict set out [list leak $k] $v }
        }
        cons {
            lassign $args i j
            if {[llength $args] != 2} { error "part '$part': cons I J" }
            set need [lindex [bn::part_needs $part] 0]
            set tm [bn::part_read $dir $need $key]
            if {$tm eq ""} { error "part '$part' needs part '$need' first (its data arcs give the pilot order)" }
            dict for {k v} [bn::constraints $pd [list [list $i $j]] [bn::cons_hint $tm]] { dict set out [list cons {*}$k] $v }
        }
        maxcap {
            if {[llength $args] != 1 || ![string is double -strict $args]} { error "part '$part': maxcap LOAD" }
            set out [bn::simulate_maxcap $pd $args]
            bn::cache_write $dir [bn::part_cache $part] $key $out
            return $out
        }
        default { error "unknown part '$part' (tim I J, cap PIN, leak, cons I J, maxcap LOAD)" }
    }
    bn::cache_write $dir [bn::part_cache $part] [bn::part_key $key $part] $out
    return $out
}
# the transitions at the largest input slew and load L (max_capacitance check)
proc bn::simulate_maxcap {dir load} {
    variable S
    file mkdir $dir
    set name maxcap_[format %g $load]
    set decks {}; set infos {}
    foreach di [bn::timing_decks $dir $name [lindex $S(idx1) end] $load] { lassign $di dk info; lappend decks $dk; lappend infos $info }
    bn::session $dir run_$name $decks
    set out {}
    foreach info $infos { dict for {k v} [bn::timing_meas $info] { dict set out $k $v } }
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

# child process: one part of one corner, into the corner's cache folder DIR
#   tclsh bench/sim.tcl CELL CORNER NETLIST DIR STEP PART...   (PART: bn::parts, maxcap LOAD)
if {[info exists argv0] && [file tail $argv0] eq "sim.tcl"} {
    if {[llength $argv] < 6} { puts "usage: tclsh bench/sim.tcl CELL CORNER NETLIST DIR STEP PART..."; exit 2 }
    set part [lassign $argv cell corner netlist dir step]
    if {[catch {
        bn::setup $cell $corner $netlist
        set bn::S(step) $step
        file mkdir $dir
        if {[bn::part_read $dir $part [bn::cache_key]] eq ""} { bn::run_part $dir $part }
    } e]} {
        puts [expr {[string match nokit* $e] || [string match error:* $e] ? $e : "error: bench $corner [bn::part_name $part]: $e"}]
        exit 1
    }
    exit 0
}
