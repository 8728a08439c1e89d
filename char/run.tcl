#!/usr/bin/env tclsh
# char/run.tcl: characterise a domino cell of merit-carry (one or several outputs) with ngspice.
#   tclsh char/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR? ?-only func? ?-points all|spec|replay? ?-record DIR? ?-model FILE.v?
# Writes OUT/CELL_<corner>.lib, OUT/CELL.v and OUT/<corner>/ (run folders);
# OUT defaults to run/CELL/char.  See char/README.md.
# Each corner is one child process (this script with -worker CORNER) that drives one
# ngspice session in pipe mode: one small circuit, loaded once, and one transient (or
# operating point) per event, its sources altered in between.

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------- arguments
proc usage {} { ch::die "usage: tclsh char/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR? ?-only func? ?-points all|spec|replay? ?-record DIR? ?-model FILE.v?" }
if {[llength $argv] < 1} usage
set cell [lindex $argv 0]
set opt(corners) ""
set opt(netlist) ""
set opt(out) ""
set opt(reuse) 0
set opt(only) ""
set opt(points) all
set opt(record) ""
set opt(model) ""
set opt(worker) ""
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -corners { set opt(corners) $v }
        -netlist { set opt(netlist) $v }
        -out     { set opt(out) $v }
        -reuse   { if {$v ni {0 1 setup_hold capacitance}} usage; set opt(reuse) $v }
        -only    { if {$v ne "func"} usage; set opt(only) $v }
        -points  { if {$v ni {all spec replay}} usage; set opt(points) $v }
        -record  { set opt(record) $v }
        -model   { set opt(model) $v }
        -worker  { set opt(worker) $v }
        default  { usage }
    }
    if {$v eq ""} usage
}

ch::load_params
set kit [ch::check_kit]
set cfg [ch::cell_cfg $cell]
set root $ch::root
set model [file normalize [expr {$opt(model) eq "" ? [file join $root cells $cell.v] : $opt(model)}]]
if {![file readable $model]} { ch::die "cannot read the Verilog model $model" }
set corners [expr {$opt(corners) eq "" ? $MC(corners) : [split $opt(corners) ,]}]
foreach c $corners {
    if {![info exists MC(corner,$c)]} { ch::die "unknown corner '$c' (known: $MC(corners_known); default and released: $MC(corners))" }
}
set jobs [mc_jobs]
if {$opt(netlist) eq "" && $opt(worker) eq ""} {
    if {[catch {exec tclsh [file join $root scripts cell.tcl] $cell -ifstale 2>@1} o]} {
        puts stderr [string trim $o]; exit 1
    }
    if {$o ne ""} { puts $o }
}
set netlist [expr {$opt(netlist) eq "" ? [file join $root run $cell $cell.$MC(char_view).spice] : $opt(netlist)}]
set netlist [file normalize $netlist]
if {![file readable $netlist]} { ch::die "missing netlist $netlist (extract it, or pass -netlist FILE)" }
set NETSIG [ch::netsig $netlist]
set out [file normalize [expr {$opt(out) eq "" ? [file join $root run $cell char] : $opt(out)}]]
foreach d {cells char tech tests lib lef verilog scripts blocks} {
    set p [file normalize [file join $root $d]]
    if {$out eq $p || [string match $p/* $out]} { ch::die "-out $out is inside committed folder $d/" }
}
foreach exe {iverilog vvp} { if {[auto_execok $exe] eq ""} { ch::die "$exe not on PATH" } }
if {$opt(record) eq ""} { set opt(record) [file join $root lib] }
set opt(record) [file normalize $opt(record)]
if {$opt(points) eq "replay" && $opt(worker) eq ""} {
    foreach c $corners {
        set f [file join $opt(record) ${cell}_$c.worst]
        if {[catch {ch::read_worst $f} r]} { ch::die "-points replay: $r" }
        if {[dict get $r points] ne "all"} { ch::die "-points replay: $f is the record of a -points [dict get $r points] run, not of a full run" }
    }
}

set grids [ch::kit_grids]
set SLEW [dict get $grids delay1]
set LOAD [dict get $grids delay2]
set CSLEW [dict get $grids cons1]
set CK [dict get $cfg clock]
set OUTS [dict get $cfg output]
set INS [dict get $cfg inputs]
set FN [dict get $cfg function]
set VDDP [dict get $cfg power]
set VSSP [dict get $cfg ground]
if {[llength $OUTS] < 1 || [catch {dict size $FN}] || [lsort [dict keys $FN]] ne [lsort $OUTS]} {
    ch::die "$cell: the registry's function must give one evaluate function for each output ($OUTS)"
}
set PINS [concat $INS [list $CK]]

# characterisation choices (documented in char/README.md)
set P(func_slew)   0.0966   ;# input edges of the functional check (ns)
set P(func_load)   0.0234   ;# load of the functional check (pF)
set P(func_step)   4.0      ;# ns per vector
set P(aux_slew)    0.0966   ;# edges that only set up a state (ns)
set P(cons_load)   0.0234   ;# every output's load while measuring setup/hold (pF)
set P(cap_i)       1        ;# capacitance taken at slew index 1 (0.0966 ns) ...
set P(cap_j)       1        ;# ... and load index 1 (0.0234 pF)
lassign $MC(spec_point) P(spec_i) P(spec_j)  ;# specify delays: slew and load index

proc fmt {x} { return [format %.6g $x] }
proc lc {s} { return [string tolower $s] }

# ---------------------------------------------------------------- vector sets
# vectors: integers over INS, first input the most significant bit
set NV [expr {1 << [llength $INS]}]
set ONES [expr {$NV - 1}]
proc vec {v} {
    global INS
    set n [llength $INS]; set d {}; set i 0
    foreach p $INS { dict set d $p [expr {($v >> ($n - 1 - $i)) & 1}]; incr i }
    return $d
}
proc fo {o vals} { ch::feval [dict get $::FN $o] $vals }
# evaluate (CLK->O rising_edge): every vector that fires O; FIRE(v) the outputs v fires
set EVALSET {}
foreach o $OUTS { set EVAL($o) {} }
for {set v 0} {$v < $NV} {incr v} {
    set FIRE($v) {}
    foreach o $OUTS { if {[fo $o [vec $v]]} { lappend EVAL($o) $v; lappend FIRE($v) $o } }
    if {[llength $FIRE($v)]} { lappend EVALSET $v }
}
foreach o $OUTS { if {$ONES ni $EVAL($o)} { ch::die "$cell: the all-ones vector does not fire $o" } }
# data arcs: SIDES(P) the side vectors (dicts of the other inputs) that sensitise P for
# at least one output, RISES(P,k) the outputs side k makes P raise, ARC(P,O) whether P can
# raise O, PRE1(P,k) the outputs that fire from CLK already with P low
proc side_vectors {p} {
    global INS
    set others [lsearch -all -inline -not -exact $INS $p]
    set out {}
    for {set k 0} {$k < (1 << [llength $others])} {incr k} {
        set d {}; set i 0
        foreach o $others { dict set d $o [expr {($k >> ([llength $others] - 1 - $i)) & 1}]; incr i }
        lappend out $d
    }
    return $out
}
foreach p $INS {
    set SIDES($p) {}
    foreach o $OUTS { set ARC($p,$o) 0 }
    foreach d [side_vectors $p] {
        set r {}; set pre {}
        foreach o $OUTS {
            set f0 [fo $o [dict merge $d [dict create $p 0]]]
            set f1 [fo $o [dict merge $d [dict create $p 1]]]
            if {!$f0 && $f1} { lappend r $o; set ARC($p,$o) 1 }
            if {$f0} { lappend pre $o }
        }
        if {$r ne ""} {
            set k [llength $SIDES($p)]
            lappend SIDES($p) $d
            set RISES($p,$k) $r
            set PRE1($p,$k) $pre
        }
    }
    if {$SIDES($p) eq ""} { ch::die "$cell: input $p does not control any of $OUTS" }
}
proc when_of {vals c outv} {
    global INS CK OUTS
    set w {}
    foreach p $INS { lappend w [expr {[dict get $vals $p] ? $p : "!$p"}] }
    lappend w [expr {$c ? $CK : "!$CK"}]
    foreach o $OUTS { lappend w [expr {[dict get $outv $o] ? $o : "!$o"}] }
    return [join $w &]
}

# ---------------------------------------------------------------- events (worker side)
# Each returns {levels edges load tend tmax meas post}; post turns the measured dict into
# the event's results.  Times in ns.  The contract's timeline (tech/params.tcl, MC(ev_*)):
# the first edge's 50 % point at t0 + its span; settle_w: from an edge's 50 % point to the
# end of its window (its span, then the outputs' settling at load L); the next edge's
# 50 % point one span (of its own slew) after that
proc settle_w {s L} { expr {[ch::edge_span $s] + $::MC(ev_settle_ns) + $::MC(ev_settle_ns_per_pf) * $L} }
proc first_edge {s} { expr {$::MC(ev_t0_ns) + [ch::edge_span $s]} }
proc tmax_of {L s} {
    global MC
    set x [expr {($MC(char_xedge_ns) + $MC(char_xedge_ns_per_pf) * $L) / $MC(char_tmax_div)}]
    return [expr {min($MC(char_tmax_hi), max($MC(char_tmax_lo), $x))}]
}
proc levels_of {vals clk} { dict merge $vals [dict create $::CK $clk] }

# evaluate: vector v held, CLK rises (slew s); the outputs v fires rise
proc ev_eval {v s L} {
    global VDD CK FIRE
    set e [ch::edge_span $s]
    set t1 [first_edge $s]
    set te [expr {$t1 + [settle_w $s $L]}]
    set vh [expr {$VDD / 2.0}]; set v2 [expr {0.2 * $VDD}]; set v8 [expr {0.8 * $VDD}]
    set m {}
    foreach o $FIRE($v) {
        set n [lc $o]
        lappend m [list d_$n "TRIG v(i_[lc $CK]) VAL=$vh RISE=1 TARG v(o_$n) VAL=$vh RISE=1"]
        lappend m [list t_$n "TRIG v(o_$n) VAL=$v2 RISE=1 TARG v(o_$n) VAL=$v8 RISE=1"]
        lappend m [list s_$n "FIND v(o_$n) AT=[fmt $te]n"]
    }
    lappend m [list e "INTEG i(vdd) FROM=[fmt [expr {$t1 - $e}]]n TO=[fmt $te]n"]
    return [list [levels_of [vec $v] 0] [list [list $CK $t1 $s 1]] $L $te [tmax_of $L $s] $m]
}
# precharge: all inputs high, CLK rises (aux) and every output fires; the inputs that are 0
# in v fall (aux); CLK falls (slew s).  With func, CLK rises once more (aux): v evaluated
# after the all-ones vector, for the functional check.
proc ev_pre {v s L {func 0}} {
    global VDD CK OUTS INS P
    set ea [ch::edge_span $P(aux_slew)]
    set e [ch::edge_span $s]
    set t1 [first_edge $P(aux_slew)]
    set ta [expr {$t1 + [settle_w $P(aux_slew) $L] + $ea}]
    # the inputs fall while the outputs hold: no load term before CLK falls
    set t2 [expr {$ta + [settle_w $P(aux_slew) 0] + $e}]
    set te [expr {$t2 + [settle_w $s $L]}]
    set vh [expr {$VDD / 2.0}]; set v2 [expr {0.2 * $VDD}]; set v8 [expr {0.8 * $VDD}]
    set lv {}; set ed [list [list $CK $t1 $P(aux_slew) 1] [list $CK $t2 $s -1]]
    dict for {p b} [vec $v] {
        dict set lv $p 1
        if {!$b} { lappend ed [list $p $ta $P(aux_slew) -1] }
    }
    dict set lv $CK 0
    set m {}
    foreach o $OUTS {
        set n [lc $o]
        lappend m [list d_$n "TRIG v(i_[lc $CK]) VAL=$vh FALL=1 TARG v(o_$n) VAL=$vh FALL=1"]
        lappend m [list t_$n "TRIG v(o_$n) VAL=$v8 FALL=1 TARG v(o_$n) VAL=$v2 FALL=1"]
        lappend m [list h_$n "FIND v(o_$n) AT=[fmt [expr {$t2 - $e}]]n"]
        lappend m [list s_$n "FIND v(o_$n) AT=[fmt $te]n"]
    }
    lappend m [list e "INTEG i(vdd) FROM=[fmt [expr {$t2 - $e}]]n TO=[fmt $te]n"]
    set tend $te
    if {$func} {
        set t3 [expr {$te + $ea}]
        lappend ed [list $CK $t3 $P(aux_slew) 1]
        set tend [expr {$t3 + [settle_w $P(aux_slew) $L]}]
        foreach o $OUTS {
            set n [lc $o]
            lappend m [list f1_$n "FIND v(o_$n) AT=[fmt [expr {$ta - $ea}]]n"]
            lappend m [list f4_$n "FIND v(o_$n) AT=[fmt $tend]n"]
        }
    }
    return [list $lv $ed $L $tend [tmax_of $L $s] $m]
}
# data arc: side vector k of pin p held, CLK rises (aux) with p low, then p rises (slew s)
proc ev_data {p k s L} {
    global VDD CK SIDES RISES PRE1 P
    set ea [ch::edge_span $P(aux_slew)]
    set e [ch::edge_span $s]
    set tc [first_edge $P(aux_slew)]
    # CLK's window (outputs that fire from CLK settle, floating nodes drift for the same
    # time in every tool), then p's edge
    set ta [expr {$tc + [settle_w $P(aux_slew) $L] + $e}]
    set te [expr {$ta + [settle_w $s $L]}]
    set vh [expr {$VDD / 2.0}]; set v2 [expr {0.2 * $VDD}]; set v8 [expr {0.8 * $VDD}]
    set lv [dict merge [lindex $SIDES($p) $k] [dict create $p 0 $CK 0]]
    set m {}
    foreach o $RISES($p,$k) {
        set n [lc $o]
        lappend m [list d_$n "TRIG v(i_[lc $p]) VAL=$vh RISE=1 TARG v(o_$n) VAL=$vh RISE=1"]
        lappend m [list t_$n "TRIG v(o_$n) VAL=$v2 RISE=1 TARG v(o_$n) VAL=$v8 RISE=1"]
        lappend m [list s_$n "FIND v(o_$n) AT=[fmt $te]n"]
        lappend m [list p9_$n "TRIG v(i_[lc $p]) VAL=$vh RISE=1 TARG v(o_$n) VAL=[expr {0.9 * $VDD}] RISE=1"]
        lappend m [list p1_$n "TRIG v(i_[lc $p]) VAL=$vh RISE=1 TARG v(o_$n) VAL=[expr {0.1 * $VDD}] RISE=1"]
    }
    lappend m [list e "INTEG i(vdd) FROM=[fmt [expr {$ta - $e}]]n TO=[fmt $te]n"]
    return [list $lv [list [list $CK $tc $P(aux_slew) 1] [list $p $ta $s 1]] $L $te [tmax_of $L $s] $m]
}
# pin capacitance of data pin p: side vector (dict) held, CLK low or (c=1) risen first
proc ev_capd {p side c} {
    global CK SLEW LOAD P
    set s [lindex $SLEW $P(cap_i)]; set L [lindex $LOAD $P(cap_j)]
    set e [ch::edge_span $s]; set W [settle_w $s $L]
    set tc [expr {$e + 0.2}]
    set ta [expr {$tc + $W}]; set taf [expr {$ta + $W}]; set te [expr {$taf + $W}]
    set ed [list [list $p $ta $s 1] [list $p $taf $s -1]]
    if {$c} { lappend ed [list $CK $tc $s 1] }
    set lp [lc $p]
    set m [list [list qr "INTEG i(bi_$lp) FROM=[fmt [expr {$ta - $e}]]n TO=[fmt [expr {$taf - $e}]]n"] \
               [list qf "INTEG i(bi_$lp) FROM=[fmt [expr {$taf - $e}]]n TO=[fmt $te]n"]]
    return [list [dict merge $side [dict create $p 0 $CK 0]] $ed $L $te [tmax_of $L $s] $m]
}
proc ev_capc {v} {
    global CK SLEW LOAD P
    set s [lindex $SLEW $P(cap_i)]; set L [lindex $LOAD $P(cap_j)]
    set e [ch::edge_span $s]; set W [settle_w $s $L]
    set t1 [expr {$e + 0.2}]; set t2 [expr {$t1 + $W}]; set te [expr {$t2 + $W}]
    set lc [lc $CK]
    set m [list [list qr "INTEG i(bi_$lc) FROM=[fmt [expr {$t1 - $e}]]n TO=[fmt [expr {$t2 - $e}]]n"] \
               [list qf "INTEG i(bi_$lc) FROM=[fmt [expr {$t2 - $e}]]n TO=[fmt $te]n"]]
    return [list [levels_of [vec $v] 0] [list [list $CK $t1 $s 1] [list $CK $t2 $s -1]] $L $te [tmax_of $L $s] $m]
}
# setup (kind su) and hold (kind ho) trials of pin p with side k at offset x (ns), data
# slew sP, clock slew sC: setup passes when every output p raises is above 90 % VDD at the
# CLK falling 50 % point tf, hold when each stays below 10 % VDD
proc cons_frame {sP sC} {
    set eP [ch::edge_span $sP]; set eC [ch::edge_span $sC]
    set t1 [expr {$eC + 0.3}]
    set shi [expr {2.0 + 1.5 * $sP + 1.0 * $sC}]
    set hlo [expr {-(0.5 + 1.5 * $sP + 1.0 * $sC)}]
    set hhi [expr {0.5 + 1.5 * $sC + 0.6 * $sP}]
    return [list $t1 $eP $eC $shi $hlo $hhi]
}
proc ev_cons {kind p k sP sC x} {
    global CK SIDES RISES P VDD
    lassign [cons_frame $sP $sC] t1 eP eC shi hlo hhi
    set lv [dict merge [lindex $SIDES($p) $k] [dict create $p 0 $CK 0]]
    set m {}
    if {$kind eq "su"} {
        set tf [expr {$t1 + $eC + $eP + $shi + 0.3}]
        set te [expr {$tf + 0.05}]
        set ed [list [list $CK $t1 $sC 1] [list $CK $tf $sC -1] [list $p [expr {$tf - $x}] $sP 1]]
        foreach o $RISES($p,$k) { lappend m [list m_[lc $o] "FIND v(o_[lc $o]) AT=[fmt $tf]n"] }
    } else {
        set tf [expr {$t1 + $eC + $eP - $hlo + 0.3}]
        set te [expr {$tf + $hhi + $eP + 0.5}]
        set ed [list [list $CK $t1 $sC 1] [list $CK $tf $sC -1] [list $p [expr {$tf + $x}] $sP 1]]
        foreach o $RISES($p,$k) { lappend m [list m_[lc $o] "MAX v(o_[lc $o]) FROM=[fmt $t1]n TO=[fmt $te]n"] }
    }
    set tm [expr {min([tmax_of $P(cons_load) $sC], $::MC(char_cons_tmax))}]
    return [list $lv $ed $P(cons_load) $te $tm $m]
}

# run one event; missing measurements are an error naming the event
proc run_ev {what spec} {
    lassign $spec lv ed L te tm m
    set r [ch::event $::VDD $::PINS $::OUTS $lv $ed $L $te $tm $m]
    incr ::NEV
    foreach x $m {
        if {![dict exists $r [lindex $x 0]]} { error "$what: measurement [lindex $x 0] missing (an output did not switch as expected? see ngspice.log)" }
    }
    return $r
}

# ---------------------------------------------------------------- the worker: one corner
# Results: dict RES with
#   tab  -> key -> i -> j -> value  (keys O,cr_d O,cr_t O,cr_e O,cf_d O,cf_t O,cf_e
#           P,O,d P,O,t P,O,e P,su P,ho)
#   cap  -> pin -> {capacitance rise fall};  leak -> list {when pW}
#   func -> list of {n output volts};  warn -> list;  stats -> text
#   who  -> the same keys -> i -> j -> the member that gave the value (the record that
#           -points replay re-simulates: char/README.md); setup/hold {side value}
#   capwho -> pin -> {rise-condition fall-condition};  netlist -> the netlist's signature (ch::netsig)
proc worst_into {key i j val who} { ch::worst_into ::TAB ::WHO $key $i $j $val $who }
proc cpu_now {} {
    set cpu 0
    catch {
        set fh [open /proc/[lindex [pid $ch::sp] 0]/stat]; set st [read $fh]; close $fh
        set st [string range $st [expr {[string last ")" $st] + 2}] end]
        set cpu [expr {([lindex $st 11] + [lindex $st 12]) / double([exec getconf CLK_TCK])}]
    }
    return $cpu
}
proc phase {name} {
    global STATS PH0 NEV
    set c [cpu_now]
    if {[info exists PH0]} { lappend STATS [list [lindex $PH0 0] [format %.1f [expr {$c - [lindex $PH0 1]}]] [expr {$NEV - [lindex $PH0 2]}]] }
    set PH0 [list $name $c $NEV]
}

# one member of a vector set at table point (i,j): its results as a dict q -> value
#   kind eval: v;  pre: v;  data: {p k}
proc member_run {kind mem i j {func 0}} {
    # an output not settled (to 1 %) at the end of its window is a warning: the windows
    # are the contract's, fixed (tech/params.tcl MC(ev_*)), so they are never stretched
    set ::UNSETTLED {}
    set r [member_run1 $kind $mem $i $j $func]
    lappend ::WARN {*}$::UNSETTLED
    return $r
}
proc member_run1 {kind mem i j {func 0}} {
    global SLEW LOAD VDD FIRE OUTS RISES
    upvar #0 UNSETTLED WARN
    set s [lindex $SLEW $i]; set L [lindex $LOAD $j]
    set cv2 [expr {$L * 1e-12 * $VDD * $VDD}]
    set r {}
    switch $kind {
        eval {
            set x [run_ev "evaluate [vec_name $mem] ($i,$j)" [ev_eval $mem $s $L]]
            set sw $FIRE($mem)
            foreach o $sw {
                set n [lc $o]
                if {[dict get $x s_$n] < 0.99 * $VDD} { lappend WARN "evaluate $o ($i,$j) [vec_name $mem]: not settled" }
                dict set r $o,d [expr {[dict get $x d_$n] * 1e9}]
                dict set r $o,t [expr {[dict get $x t_$n] * 1e9}]
            }
            set en [expr {(-$VDD * [dict get $x e] - [llength $sw] * $cv2) * 1e12 / [llength $sw]}]
            foreach o $sw { dict set r $o,e $en }
        }
        pre {
            set x [run_ev "precharge [vec_name $mem] ($i,$j)" [ev_pre $mem $s $L $func]]
            foreach o $OUTS {
                set n [lc $o]
                if {[dict get $x h_$n] < 0.99 * $VDD} { lappend WARN "precharge $o ($i,$j) [vec_name $mem]: did not hold high" }
                if {[dict get $x s_$n] > 0.01 * $VDD} { lappend WARN "precharge $o ($i,$j) [vec_name $mem]: not settled low" }
                dict set r $o,d [expr {[dict get $x d_$n] * 1e9}]
                dict set r $o,t [expr {[dict get $x t_$n] * 1e9}]
                if {$func} {
                    foreach f {f1 h s f4} { dict set r $o,$f [dict get $x ${f}_$n] }
                }
            }
            set en [expr {-$VDD * [dict get $x e] * 1e12 / [llength $OUTS]}]
            foreach o $OUTS { dict set r $o,e $en }
        }
        data {
            lassign $mem p k
            set x [run_ev "$p side [vec_name [lindex $::SIDES($p) $k]] ($i,$j)" [ev_data $p $k $s $L]]
            set sw $RISES($p,$k)
            foreach o $sw {
                set n [lc $o]
                if {[dict get $x s_$n] < 0.99 * $VDD} { lappend WARN "$p->$o ($i,$j) side $k: not settled" }
                foreach q {d t p9 p1} { dict set r $o,$q [expr {[dict get $x ${q}_$n] * 1e9}] }
            }
            set en [expr {(-$VDD * [dict get $x e] - [llength $sw] * $cv2) * 1e12 / [llength $sw]}]
            foreach o $sw { dict set r $o,e $en }
        }
    }
    return $r
}
proc vec_name {v} {
    if {[string is integer -strict $v]} { set v [vec $v] }
    set w {}; dict for {p b} $v { lappend w $p=$b }; return [join $w { }]
}

# the members of each set and the table keys they feed
proc set_members {kind {p ""}} {
    global EVALSET NV SIDES
    switch $kind {
        eval { return $EVALSET }
        pre  { set l {}; for {set v 0} {$v < $NV} {incr v} { lappend l $v }; return $l }
        data { set l {}; for {set k 0} {$k < [llength $SIDES($p)]} {incr k} { lappend l [list $p $k] }; return $l }
    }
}
proc table_key {kind mem o q} {
    switch $kind {
        eval { return $o,cr_$q }
        pre  { return $o,cf_$q }
        data { return [lindex $mem 0],$o,$q }
    }
}

# candidates: every quantity (delay, transition, energy of every output) at every
# screening point (keys q@i,j) must have a candidate within MC(char_screen_tie_pct) % of
# its worst there; the
# members that do so for the most quantities are taken first (near-ties are many: a
# vector differing in an input whose transistor is off, or parallel to one that is on)
proc candidates {res mems} {
    global MC
    set q {}
    foreach m $mems {
        dict for {k v} [dict get $res $m] {
            if {[lindex [split [lindex [split $k @] 0] ,] end] in {d t e}} { dict lappend q $k [list $m $v] }
        }
    }
    # near(k): the members within the tie margin of quantity k's worst
    set need {}
    dict for {k l} $q {
        set w [lindex [lsort -real -decreasing -index 1 $l] 0 1]
        set near($k) {}
        foreach x $l { if {[lindex $x 1] >= $w - $MC(char_screen_tie_pct) / 100.0 * abs($w)} { lappend near($k) [lindex $x 0] } }
        lappend need $k
    }
    set c {}
    while {[llength $need]} {
        # the member (in set order) near the worst of the most quantities still uncovered
        set best ""; set bn 0
        foreach m $mems {
            set n 0
            foreach k $need { if {$m in $near($k)} { incr n } }
            if {$n > $bn} { set best $m; set bn $n }
        }
        lappend c $best
        set rest {}
        foreach k $need { if {$best ni $near($k)} { lappend rest $k } }
        set need $rest
    }
    return $c
}

# ---- -points replay: the committed Liberty's record of worst members (OUT of a full run,
# released beside the Liberty as lib/CELL_<corner>.worst) re-simulated at every point.
# Each table value is simulated again on the member the full run found worst there (the
# worst of the members it ran: those alone, so the value is the full run's, on the netlist
# given now); setup/hold searched again on the recorded side, from the recorded value;
# pin capacitance on the recorded conditions; leakage (every state) and the functional
# check as in a full run.  A record without a member for some key and point is an error.
proc replay_record {} {
    global REC opt cell
    if {[info exists REC]} { return $REC }
    set f [file join $opt(record) ${cell}_$::CORNER.worst]
    set REC [ch::read_worst $f]
    if {[dict get $REC points] ne "all"} { error "$f: a record of a -points [dict get $REC points] run, not of a full run" }
    return $REC
}
proc replay_who {key i j} {
    set w [dict get [replay_record] who]
    if {![dict exists $w $key $i $j]} { error "record of worst members: no member for $key at ($i,$j)" }
    return [dict get $w $key $i $j]
}
proc replay_tables {small} {
    global SLEW LOAD INS OUTS P ARC FIRE RISES
    # the table keys of each set (as table_key names them)
    set sets {}
    set k {}; foreach o $OUTS { foreach q {d t e} { lappend k $o,cr_$q } }; lappend sets eval "" $k
    set k {}; foreach o $OUTS { foreach q {d t e} { lappend k $o,cf_$q } }; lappend sets pre "" $k
    foreach p $INS {
        set k {}; foreach o $OUTS { if {$ARC($p,$o)} { foreach q {d t e} { lappend k $p,$o,$q } } }
        lappend sets data $p $k
    }
    phase replay_func
    # the functional check of a large cell: every precharge member at the specify point,
    # extended (as the full run's screening there, which simulated every member)
    set FL {}
    if {!$small} {
        set i $P(spec_i); set j $P(spec_j)
        foreach v [set_members pre] {
            set r [member_run pre $v $i $j 1]
            store pre $v $r $i $j
            foreach o $OUTS { set n 0; foreach f {f1 h s f4} { lappend FL [list [expr {4 * $v + $n}] $o [dict get $r $o,$f]]; incr n } }
        }
        dict set ::RES func $FL
    }
    phase replay_tables
    set nm 0
    for {set i 0} {$i < [llength $SLEW]} {incr i} {
        for {set j 0} {$j < [llength $LOAD]} {incr j} {
            foreach {kind p keys} $sets {
                if {!$small && $kind eq "pre" && $i == $P(spec_i) && $j == $P(spec_j)} continue
                set mems {}
                foreach key $keys { set m [replay_who $key $i $j]; if {$m ni $mems} { lappend mems $m } }
                foreach m $mems { store $kind $m [member_run $kind $m $i $j] $i $j; incr nm }
            }
        }
    }
    lappend ::INFO "replay: $nm members at 49 points"
}
proc replay_caps {} {
    global INS CK VDD
    phase capacitance
    set caps {}; set capwho {}
    set rc [dict get [replay_record] cap]
    foreach p [concat $INS [list $CK]] {
        if {![dict exists $rc $p]} { error "record of worst members: no capacitance conditions of $p" }
        set r 0; set f 0; set rw ""; set fw ""
        foreach cond [lsort -unique [dict get $rc $p]] {
            if {$p eq $CK} { set ev [ev_capc $cond] } else { set ev [ev_capd $p {*}$cond] }
            set x [run_ev "capacitance of $p" $ev]
            ch::larger r rw [expr {-[dict get $x qr] / $VDD * 1e12}] $cond
            ch::larger f fw [expr {[dict get $x qf] / $VDD * 1e12}] $cond
        }
        dict set caps $p [list [expr {max($r, $f)}] $r $f]
        dict set capwho $p [list $rw $fw]
    }
    dict set ::RES cap $caps
    dict set ::RES capwho $capwho
}
proc replay_cons {} {
    global INS CSLEW TAB
    set nc [llength $CSLEW]
    foreach p $INS {
        foreach kind {su ho} {
            for {set ia 0} {$ia < $nc} {incr ia} {
                for {set ic 0} {$ic < $nc} {incr ic} {
                    lassign [replay_who $p,$kind $ia $ic] k g
                    set sP [lindex $CSLEW $ia]; set sC [lindex $CSLEW $ic]
                    lassign [cons_frame $sP $sC] t1 eP eC shi hlo hhi
                    set lo [expr {$kind eq "su" ? -$shi : $hlo}]
                    set hi [expr {$kind eq "su" ? $shi : $hhi}]
                    set g [expr {min($hi, max($lo, $g))}]
                    set TAB($p,$kind,$ia,$ic) [cons_search $kind $p $k $sP $sC $g $lo $hi]
                    set ::WHO($p,$kind,$ia,$ic) [list $k $TAB($p,$kind,$ia,$ic)]
                }
            }
        }
    }
}

proc worker {corner} {
    global MC out cell VDD PINS OUTS INS CK NV SLEW LOAD CSLEW P SIDES RISES FIRE EVALSET
    global TAB WHO WARN NEV STATS opt netlist RES
    set ::CORNER $corner
    lassign $MC(corner,$corner) - VDD
    set ::VDD $VDD
    set d [file join $out $corner]
    cd $d
    set NEV 0; set WARN {}; set STATS {}; set ::INFO {}
    array unset TAB; array unset WHO
    set PORTS [ch::prep_netlist $netlist [file join $d cell.spice] $cell]
    set devs [ch::devices [file join $d cell.spice] $cell]
    ch::circuit cell.cir "$cell $corner: one instance" $corner $cell $PORTS $INS $CK $OUTS $::VDDP $::VSSP
    ch::sp_open ngspice.log
    ch::sp_cmd "set num_threads=1\nset noinit"
    set redo [expr {$opt(reuse) in {setup_hold capacitance} ? $opt(reuse) : ""}]
    if {$redo ne ""} {
        # -reuse setup_hold|capacitance: the last run's results, all but that phase kept;
        # the proxies from its screening files at the specify point
        source results.tcl
        # only results of this very netlist: a phase run again on another extraction
        # beside tables kept from the last would give a Liberty that no full run gives
        if {![dict exists $RES netlist] || [dict get $RES netlist] ne $::NETSIG} {
            error "-reuse $redo: the last run in [file dirname $d] simulated another netlist than [netlist_rel] (signature [expr {[dict exists $RES netlist] ? [dict get $RES netlist] : "not recorded"}], now $::NETSIG): run it in full"
        }
        foreach {a x} {TAB tab WHO who} {
            dict for {k ijv} [dict get $RES $x] {
                if {$redo eq "setup_hold" && [lindex [split $k ,] end] in {su ho}} continue
                dict for {i jv} $ijv { dict for {j v} $jv { set ${a}($k,$i,$j) $v } }
            }
        }
        foreach p $INS {
            source screen_data_${p}_$P(spec_i)_$P(spec_j).tcl
            set proxy($p) $SCREEN
        }
        ch::sp_cmd "source cell.cir\noption $MC(char_options)"
    } else {
        set RES [dict create func {} warn {} stats {}]
        set small [expr {[llength $INS] <= $MC(char_func_full_inputs)}]
        phase func
        # functional check: cells with few inputs in one long transient (every vector, every
        # monotonic rise in evaluate, every fall after firing); larger cells through the
        # precharge events at the specify point below
        if {$small} {
            lassign [deck_func $corner $PORTS] txt tf nm
            write_file func.cir $txt
            set r [ch::sp_cmd "source func.cir\ntran 10p [fmt [expr {$tf + 0.1}]]n 0 20p\n$nm\ndestroy all\nremcirc"]
            set fl {}
            dict for {k v} $r { if {[regexp {^f_(\d+)_(\w+)$} $k -> n o]} { lappend fl [list $n $o $v] } }
            dict set RES func $fl
        }
        ch::sp_cmd "source cell.cir\noption $MC(char_options)"
        if {$opt(only) eq "func" && !$small} {
            set fl {}
            set i $P(spec_i); set j $P(spec_j)
            foreach v [set_members pre] {
                set r [member_run pre $v $i $j 1]
                foreach o $OUTS { set n 0; foreach f {f1 h s f4} { lappend fl [list [expr {4 * $v + $n}] $o [dict get $r $o,$f]]; incr n } }
            }
            dict set RES func $fl
        }
        if {$opt(only) eq "func"} {
            phase end
            dict set RES stats [list cpu [ch::sp_close] phases $STATS events $NEV]
            write_file results.tcl [list set RES $RES]
            return
        }
        # ---- leakage: DC operating points
        phase leakage
        set lk {}
        foreach c {0 1} {
            for {set v 0} {$v < $NV} {incr v} {
                set vals [vec $v]
                set lv [levels_of $vals $c]
                set outv {}
                foreach o $OUTS { dict set outv $o [expr {$c && $o in $FIRE($v)}] }
                if {$c} {
                    # no entry when a dynamic node floats in evaluate (no pull-down, no keeper)
                    set float 0
                    dict for {dn keep} [ch::dynamic_nodes $devs $CK $::VDDP] {
                        if {!$keep && ![ch::pulls_down $devs $dn $lv $::VSSP]} { set float 1 }
                    }
                    if {$float} continue
                }
                set r [ch::dcop $VDD $PINS $OUTS $lv]
                set pw [expr {-$VDD * [dict get $r i(vdd)]}]
                foreach p $PINS { set pw [expr {$pw - [dict get $lv $p] * $VDD * [dict get $r i(bi_[lc $p])]}] }
                foreach o $OUTS {
                    set xv [dict get $r v(o_[lc $o])]
                    set x [dict get $outv $o]
                    if {($x && $xv < 0.9 * $VDD) || (!$x && $xv > 0.1 * $VDD)} {
                        error "leakage state [when_of $vals $c $outv]: $o=[format %.3f $xv] V, expected $x"
                    }
                }
                lappend lk [list [when_of $vals $c $outv] [expr {$pw * 1e12}]]
            }
        }
        dict set RES leak $lk
        # ---- timing and power: screening points over the full sets, then the candidates;
        # -points replay: every point on its recorded worst members only
        if {$opt(points) eq "replay"} {
            replay_tables $small
        } else {
        phase screen
        # -points spec: the specify point alone (every member there), no other table point
        set screen [expr {$opt(points) eq "spec" ? {} : $MC(char_screen)}]
        if {[list $P(spec_i) $P(spec_j)] ni $screen} { lappend screen [list $P(spec_i) $P(spec_j)] }
        set sets [list [list eval ""] [list pre ""]]
        foreach p $INS { lappend sets [list data $p] }
        set FL {}
        foreach st $sets {
            lassign $st kind p
            set mems [set_members $kind $p]
            set cand($kind,$p) {}
            set full [expr {[llength $mems] <= $MC(char_full_max)}]
            set resall {}
            foreach pt $screen {
                lassign $pt i j
                set func [expr {!$small && $kind eq "pre" && $i == $P(spec_i) && $j == $P(spec_j)}]
                set res {}
                foreach m $mems {
                    set r [member_run $kind $m $i $j $func]
                    dict set res $m $r
                    store $kind $m $r $i $j
                    if {$func} {
                        foreach o $OUTS { set n 0; foreach f {f1 h s f4} { lappend FL [list [expr {4 * $m + $n}] $o [dict get $r $o,$f]]; incr n } }
                    }
                }
                if {$kind eq "data" && $i == $P(spec_i) && $j == $P(spec_j)} { set proxy($p) $res }
                # every member's values at the screening point, for the record
                write_file screen_$kind[expr {$p eq "" ? "" : "_$p"}]_${i}_$j.tcl [list set SCREEN $res]
                # every quantity of every screening point, for one choice over all of them
                dict for {m r} $res { dict for {k v} $r { dict set resall $m $k@$i,$j $v } }
            }
            set cand($kind,$p) [expr {$full ? $mems : [candidates $resall $mems]}]
            lappend ::INFO "$kind[expr {$p eq "" ? "" : " $p"}]: [llength $cand($kind,$p)] of [llength $mems]"
        }
        if {!$small} { dict set RES func $FL }
        phase tables
        for {set i 0} {$i < [llength $SLEW]} {incr i} {
            for {set j 0} {$j < [llength $LOAD]} {incr j} {
                if {[list $i $j] in $screen || $opt(points) eq "spec"} continue
                foreach st $sets {
                    lassign $st kind p
                    foreach m $cand($kind,$p) { store $kind $m [member_run $kind $m $i $j] $i $j }
                }
            }
        }
        }
    }
    if {$redo eq "" && $opt(points) eq "replay"} {
        replay_caps
    } elseif {$redo in {"" capacitance}} {
        # ---- pin capacitance (slew index cap_i, load index cap_j), every condition
        phase capacitance
        set caps {}; set capwho {}
        foreach p $INS {
            set r 0; set f 0; set rw ""; set fw ""
            set conds [cap_conditions $devs $p]
            lappend ::INFO "capacitance $p: [llength $conds] of [expr {2 * [llength [side_vectors $p]]}]"
            foreach cond $conds {
                lassign $cond side c
                set x [run_ev "capacitance of $p" [ev_capd $p $side $c]]
                ch::larger r rw [expr {-[dict get $x qr] / $VDD * 1e12}] $cond
                ch::larger f fw [expr {[dict get $x qf] / $VDD * 1e12}] $cond
            }
            dict set caps $p [list [expr {max($r, $f)}] $r $f]
            dict set capwho $p [list $rw $fw]
        }
        set r 0; set f 0; set rw ""; set fw ""
        for {set v 0} {$v < $NV} {incr v} {
            set x [run_ev "capacitance of $CK" [ev_capc $v]]
            ch::larger r rw [expr {-[dict get $x qr] / $VDD * 1e12}] $v
            ch::larger f fw [expr {[dict get $x qf] / $VDD * 1e12}] $v
        }
        dict set caps $CK [list [expr {max($r, $f)}] $r $f]
        dict set capwho $CK [list $rw $fw]
        dict set RES cap $caps
        dict set RES capwho $capwho
    }
    # ---- setup and hold
    if {$redo in {"" setup_hold}} {
        phase setup_hold
        set ::CTRACE [open cons_trials.txt w]
        if {$opt(points) eq "replay"} {
            replay_cons
        } else {
            foreach p $INS { cons_pin $p $proxy($p) }
        }
        close $::CTRACE
    }
    phase end
    foreach {a d} {TAB tab WHO who} {
        set tab {}
        foreach k [array names $a] {
            set ks [split $k ,]
            dict set tab [join [lrange $ks 0 end-2] ,] [lindex $ks end-1] [lindex $ks end] [set ${a}($k)]
        }
        dict set RES $d $tab
    }
    dict set RES netlist $::NETSIG
    dict set RES warn [concat [dict get $RES warn] $WARN]
    set cpu [ch::sp_close]
    dict set RES stats [list cpu $cpu phases $STATS events $NEV info $::INFO]
    write_file results.tcl [list set RES $RES]
}
# Pin-capacitance conditions of data pin p, one per group of identical circuit states:
# the inputs that gate a device in a channel-connected component (CCC) of p's devices
# are p's near inputs; a condition's group is the values of the near inputs, CLK, and
# the state (discharged or not) of every dynamic node outside p's CCCs.  Far inputs with
# the same far dynamic states leave every node p's edge can move at the same voltages
# and only change nodes that stay still (char/README.md).  Returns {side clk} pairs.
proc cap_conditions {devs p} {
    global CK INS VSSP VDDP
    set sup [list [string toupper $VDDP] [string toupper $VSSP] 0]
    # union-find over drain/source
    foreach d $devs {
        lassign $d - dr g s
        foreach n [list $dr $s] { set n [string toupper $n]; if {$n ni $sup && ![info exists par($n)]} { set par($n) $n } }
    }
    proc ::uf_find {arr n} { upvar #0 $arr par; while {$par($n) ne $n} { set n $par($n) }; return $n }
    array unset ::UFP; array set ::UFP [array get par]
    foreach d $devs {
        lassign $d - dr g s
        set a [string toupper $dr]; set b [string toupper $s]
        if {$a in $sup || $b in $sup} continue
        set ra [uf_find ::UFP $a]; set rb [uf_find ::UFP $b]
        if {$ra ne $rb} { set ::UFP($ra) $rb }
    }
    proc ::ccc {n} { set n [string toupper $n]; if {![info exists ::UFP($n)]} { return "" }; uf_find ::UFP $n }
    # p's components, the inputs near p, the dynamic nodes far from p
    set mine {}
    foreach d $devs {
        lassign $d - dr g s
        if {[string equal -nocase $g $p]} { foreach n [list $dr $s] { set c [ccc $n]; if {$c ne "" && $c ni $mine} { lappend mine $c } } }
    }
    set near {}
    foreach d $devs {
        lassign $d - dr g s
        set inmine 0
        foreach n [list $dr $s] { if {[ccc $n] in $mine} { set inmine 1 } }
        if {$inmine} { foreach q $INS { if {[string equal -nocase $g $q] && $q ni $near && $q ne $p} { lappend near $q } } }
    }
    set far {}
    dict for {dn keep} [ch::dynamic_nodes $devs $CK $VDDP] { if {[ccc $dn] ni $mine} { lappend far $dn } }
    set out {}
    foreach side [side_vectors $p] {
        foreach c {0 1} {
            set key [list $c]
            foreach q $near { lappend key [dict get $side $q] }
            set lv [dict merge $side [dict create $p 0 $CK $c]]
            foreach dn $far { lappend key [expr {$c && [ch::pulls_down $devs $dn $lv $VSSP]}] }
            if {[info exists seen($key)]} continue
            set seen($key) 1
            lappend out [list $side $c]
        }
    }
    return $out
}
proc store {kind m r i j} {
    dict for {q v} $r {
        lassign [split $q ,] o qq
        if {$qq ni {d t e}} continue
        worst_into [table_key $kind $m $o $qq] $i $j $v $m
    }
}

# ---- setup and hold of pin p: the worst over its sensitising sides, searched on the
# candidates the data arcs' screening names (the MC(char_cons_top) sides whose output
# reaches 90 % VDD latest, for setup, and 10 % VDD soonest, for hold)
proc cons_metric {kind p k sP sC x} {
    global VDD
    set r [run_ev "$kind $p side $k" [ev_cons $kind $p $k $sP $sC $x]]
    set m ""
    dict for {n v} $r {
        if {![string match m_* $n]} continue
        # logit of the output level against the threshold's (near linear in the offset
        # where the output's edge is a tanh-like S curve; saturated ends stay finite)
        set u [expr {min(1 - 1e-6, max(1e-6, $v / $VDD))}]
        set lu [expr {log($u / (1 - $u))}]
        set y [expr {$kind eq "su" ? $lu - log(0.9 / 0.1) : log(0.1 / 0.9) - $lu}]
        if {$m eq "" || $y < $m} { set m $y }
    }
    puts $::CTRACE "$kind $p $k $sP $sC [format %.6f $x] [format %.5f $m]"
    return $m
}
# least passing offset (within MC(char_cons_eps)): bracket from x0 by doubling steps,
# then regula falsi (Illinois), leaning to the passing side so that a good estimate
# closes the bracket in two trials; fx0 is the metric at x0 when already known
proc cons_search {kind p k sP sC x0 lo hi {m0 ""}} {
    global MC SLOPE
    set eps $MC(char_cons_eps); set d $MC(char_cons_step)
    if {$m0 eq ""} { set m0 [cons_metric $kind $p $k $sP $sC $x0] }
    # the first step: from the metric's slope at the last root of this kind and pin when
    # known (a Newton step, leaning to the passing side), else MC(char_cons_step)
    if {[info exists SLOPE($kind,$p)] && $SLOPE($kind,$p) > 0} {
        set d [expr {max($eps, abs($m0) / $SLOPE($kind,$p) + ($m0 >= 0 ? -0.4 : 0.4) * $eps)}]
    }
    if {$m0 >= 0} {
        set xp $x0; set mp $m0; set x [expr {$x0 - $d}]
        while 1 {
            if {$xp <= $lo} { error "$kind $p side $k ($sP/$sC): passes down to the search limit $lo ns" }
            set x [expr {max($x, $lo)}]
            set m [cons_metric $kind $p $k $sP $sC $x]
            if {$m < 0} { set xf $x; set mf $m; break }
            set xp $x; set mp $m; set d [expr {2 * $d}]; set x [expr {$x - $d}]
        }
    } else {
        set xf $x0; set mf $m0; set x [expr {$x0 + $d}]
        while 1 {
            if {$xf >= $hi} { error "$kind $p side $k ($sP/$sC): fails up to the search limit $hi ns" }
            set x [expr {min($x, $hi)}]
            set m [cons_metric $kind $p $k $sP $sC $x]
            if {$m >= 0} { set xp $x; set mp $m; break }
            set xf $x; set mf $m; set d [expr {2 * $d}]; set x [expr {$x + $d}]
        }
    }
    set side ""; set wf $mf; set wp $mp; set n 0
    while {$xp - $xf > $eps} {
        set w [expr {$xp - $xf}]
        if {$w <= 2 * $eps || $wp - $wf <= 0} {
            set x [expr {($xf + $xp) / 2.0}]
        } else {
            set x [expr {$xf - $wf * $w / ($wp - $wf) + 0.4 * $eps}]
            set x [expr {min($xp - 0.5 * $eps, max($xf + 0.5 * $eps, $x))}]
        }
        set m [cons_metric $kind $p $k $sP $sC $x]
        if {$m >= 0} {
            set xp $x; set mp $m; set wp $m
            if {$side eq "p"} { set wf [expr {$wf / 2.0}] }
            set side p
        } else {
            set xf $x; set mf $m; set wf $m
            if {$side eq "f"} { set wp [expr {$wp / 2.0}] }
            set side f
        }
        if {[incr n] > $MC(char_cons_trials)} { error "$kind $p side $k: no convergence in $n trials" }
    }
    if {$mp - $mf > 0 && $xp > $xf} { set SLOPE($kind,$p) [expr {($mp - $mf) / ($xp - $xf)}] }
    return $xp
}
proc tab {T i j} { return $::TAB([lindex $T 0],[lindex $T 1],$i,$j) }
proc done {T i j} { info exists ::TAB([lindex $T 0],[lindex $T 1],$i,$j) }
# the value at the third of three grid points, linear from the first two
proc extrap {grid y0 y1} {
    lassign $grid x0 x1 x2
    return [expr {$y1 + ($y1 - $y0) * ($x2 - $x1) / ($x1 - $x0)}]
}
proc cons_pin {p proxy} {
    global MC CSLEW SIDES RISES TAB
    set mems {}
    for {set k 0} {$k < [llength $SIDES($p)]} {incr k} { lappend mems $k }
    # proxies: latest 90 % (setup), soonest 10 % (hold) of the outputs the side makes p raise
    foreach k $mems {
        set r [dict get $proxy [list $p $k]]
        set a ""; set b ""
        foreach o $RISES($p,$k) {
            set x9 [dict get $r $o,p9]; set x1 [dict get $r $o,p1]
            if {$a eq "" || $x9 > $a} { set a $x9 }
            if {$b eq "" || $x1 < $b} { set b $x1 }
        }
        set p9($k) $a; set p1($k) $b
    }
    array set ::P9 [array get p9]; array set ::P1 [array get p1]
    set su [lsort -command [list apply {{a b} { expr {$::P9($a) > $::P9($b) ? -1 : ($::P9($a) < $::P9($b))} }}] [array names p9]]
    set ho [lsort -command [list apply {{a b} { expr {$::P1($a) < $::P1($b) ? -1 : ($::P1($a) > $::P1($b))} }}] [array names p1]]
    set full [expr {[llength $mems] <= $MC(char_full_max)}]
    set n [expr {$full ? [llength $mems] : $MC(char_cons_top)}]
    set csu [lrange $su 0 [expr {$n - 1}]]
    set cho [lrange $ho 0 [expr {$n - 1}]]
    lappend ::INFO "setup $p: [llength $mems] at the sweep points, then [llength $csu] + the worst there, of [llength $mems]; hold $p: the same with [llength $cho]"
    set nc [llength $CSLEW]
    # The sweep points (MC(spec_cons_point), then the rest of MC(char_cons_sweep)) over
    # EVERY member (the members found worst at the sweep points before first, then the
    # proxy's order: the first searched, every other tried once at the worst so far and
    # searched only when it fails there); then the table's other points in order (each
    # guessed from those done), over the members found worst at the sweep points and the
    # proxy's first candidates.  With -points spec the spec point alone.
    set sp $MC(spec_cons_point)
    set sweep [list $sp]
    if {$::opt(points) ne "spec"} {
        foreach pt $MC(char_cons_sweep) { if {$pt ni $sweep} { lappend sweep $pt } }
    }
    set pts $sweep
    if {$::opt(points) ne "spec"} {
        for {set ia 0} {$ia < $nc} {incr ia} { for {set ic 0} {$ic < $nc} {incr ic} { if {[list $ia $ic] ni $pts} { lappend pts [list $ia $ic] } } }
    }
    foreach kind {su ho} cands [list $csu $cho] order [list $su $ho] {
        set T [list $p $kind]
        set worst {}
        foreach pt $pts {
                lassign $pt ia ic
                set mlist $worst
                foreach k [expr {$pt in $sweep ? $order : $cands}] { if {$k ni $mlist} { lappend mlist $k } }
                set sP [lindex $CSLEW $ia]; set sC [lindex $CSLEW $ic]
                lassign [cons_frame $sP $sC] t1 eP eC shi hlo hhi
                set lo [expr {$kind eq "su" ? -$shi : $hlo}]
                set hi [expr {$kind eq "su" ? $shi : $hhi}]
                # a first guess from the neighbour already done, else from the proxy
                # (the row before's step between the same columns; in the first row and
                # column, linear in the slew from the two before)
                set ia1 [expr {$ia - 1}]; set ia2 [expr {$ia - 2}]
                set ic1 [expr {$ic - 1}]; set ic2 [expr {$ic - 2}]
                if {[done $T $ia $ic1] && [done $T $ia1 $ic] && [done $T $ia1 $ic1]} {
                    set g [expr {[tab $T $ia $ic1] + [tab $T $ia1 $ic] - [tab $T $ia1 $ic1]}]
                } elseif {[done $T $ia $ic2] && [done $T $ia $ic1]} {
                    set g [extrap [lrange $CSLEW $ic2 $ic] [tab $T $ia $ic2] [tab $T $ia $ic1]]
                } elseif {[done $T $ia $ic1]} {
                    set g [tab $T $ia $ic1]
                } elseif {[done $T $ia2 $ic] && [done $T $ia1 $ic]} {
                    set g [extrap [lrange $CSLEW $ia2 $ia] [tab $T $ia2 $ic] [tab $T $ia1 $ic]]
                } elseif {[done $T $ia1 $ic]} {
                    set g [tab $T $ia1 $ic]
                } elseif {[done $T {*}$sp]} {
                    set g [tab $T {*}$sp]
                } else {
                    set g [expr {$kind eq "su" ? $p9([lindex $cands 0]) : -$p1([lindex $cands 0])}]
                }
                set g [expr {min($hi, max($lo, $g))}]
                set best ""
                foreach k $mlist {
                    if {$best eq ""} {
                        set best [cons_search $kind $p $k $sP $sC $g $lo $hi]
                        set wk $k
                    } else {
                        # a later candidate only matters when it fails at the worst so far
                        set m [cons_metric $kind $p $k $sP $sC $best]
                        if {$m < 0} { set best [cons_search $kind $p $k $sP $sC $best $lo $hi $m]; set wk $k }
                    }
                }
                set TAB($p,$kind,$ia,$ic) $best
                set ::WHO($p,$kind,$ia,$ic) [list $wk $best]
                if {$pt in $sweep && $wk ni $worst} { lappend worst $wk }
        }
    }
}

# ---- functional deck of a cell with few inputs: one instance, every step of seq
proc deck_func {corner ports} {
    global MC P CK OUTS INS cell VDDP VSSP
    lassign $MC(corner,$corner) lib vdd temp
    set t "* functional\n.lib cornerMOSlv.lib $lib\n.include cell.spice\n.temp $temp\n.option nomod\n"
    append t "Vdd_f vdd_f 0 $vdd\n"
    set map [dict create $VSSP 0 $VDDP vdd_f]
    set pins [concat $INS [list $CK]]
    set prev {}
    foreach p $pins { set ed($p) {}; set v0($p) 0 }
    set n 0; set m ""
    foreach step $::SEQ {
        lassign $step vals c
        set cur [dict merge $vals [dict create $CK $c]]
        set T [expr {$n * $P(func_step)}]
        foreach p $pins {
            set v [dict get $cur $p]
            if {$n == 0} { set v0($p) [expr {$v * $vdd}] } elseif {$v != [dict get $prev $p]} {
                lappend ed($p) [list $T $P(func_slew) [expr {$v ? 1 : -1}]]
            }
        }
        foreach o $OUTS { append m "meas tran f_${n}_[lc $o] FIND v(x_[lc $o]) AT=[fmt [expr {$T + $P(func_step) - 0.1}]]n\n" }
        set prev $cur
        incr n
    }
    foreach p $pins {
        dict set map $p [lc $p]_f
        if {$ed($p) eq ""} { append t "V[lc $p]_f [lc $p]_f 0 [fmt $v0($p)]\n" } else {
            append t "B[lc $p]_f [lc $p]_f 0 V=[ch::bexpr $v0($p) $vdd $ed($p)]\n"
        }
    }
    foreach o $OUTS { dict set map $o x_[lc $o]; append t "C[lc $o]_f x_[lc $o] 0 [fmt $P(func_load)]p\n" }
    append t "[ch::inst f $cell $ports $map]\n.end\n"
    return [list $t [expr {$n * $P(func_step)}] [string trimright $m \n]]
}

# ---- functional vectors: list of {vals clk label sample}
proc func_vectors {} {
    global INS NV ONES MC
    set seq {}
    if {[llength $INS] <= $MC(char_func_full_inputs)} {
        # every vector set up in precharge, then evaluated
        for {set v 0} {$v < $NV} {incr v} {
            lappend seq [list [vec $v] 0 "precharge"] [list [vec $v] 1 "evaluate, inputs set up"]
        }
        # inputs rising during evaluate (every monotonic rise v0 -> v1)
        for {set v0 0} {$v0 < $NV} {incr v0} {
            for {set v1 0} {$v1 < $NV} {incr v1} {
                if {$v0 != $v1 && ($v0 & $v1) == $v0} {
                    lappend seq [list [vec $v0] 0 "precharge"] [list [vec $v0] 1 "evaluate"] \
                        [list [vec $v1] 1 "evaluate, inputs rose"]
                }
            }
        }
        # fired, then inputs fall during evaluate (outputs hold), then precharge
        for {set v 0} {$v < $NV} {incr v} {
            if {$v == $ONES} continue
            lappend seq [list [vec $ONES] 0 "precharge"] [list [vec $ONES] 1 "evaluate"] \
                [list [vec $v] 1 "evaluate, inputs fell after firing"] [list [vec $v] 0 "precharge"]
        }
        set k 0
        set out {}
        foreach s $seq { lappend out [concat $s $k]; incr k }
        return $out
    }
    # many inputs: every vector precharged, then evaluated, each after the all-ones
    # vector fired (the precharge events at the specify point): samples 4v .. 4v+3
    for {set v 0} {$v < $NV} {incr v} {
        lappend seq [list [vec $ONES] 0 "precharge" ""] \
            [list [vec $ONES] 1 "all-ones evaluated" [expr {4 * $v}]] \
            [list [vec $v] 1 "inputs fell after firing" [expr {4 * $v + 1}]] \
            [list [vec $v] 0 "precharge" [expr {4 * $v + 2}]] \
            [list [vec $v] 1 "evaluated after the all-ones vector" [expr {4 * $v + 3}]]
    }
    return $seq
}
set SEQ [func_vectors]

if {$opt(worker) ne ""} {
    if {[catch {worker $opt(worker)} msg]} {
        puts stderr "error: $opt(worker): $msg"
        catch {ch::sp_close}
        exit 1
    }
    exit 0
}

# ---------------------------------------------------------------- run the corners
file mkdir $out
foreach corner $corners {
    set d [file join $out $corner]
    if {$opt(reuse) ne "0"} continue
    file delete -force $d
    file mkdir $d
    file copy -force [ch::kit_spiceinit] [file join $d .spiceinit]
}
# at most $jobs corners at once (one worker and its ngspice each); one progress line as
# each starts and as each finishes
set running 0
set queue $corners
proc on_read {corner fh} {
    global running cell tstart
    append ::wout($corner) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        set ::rc($corner) [expr {[catch {close $fh}] ? 1 : 0}]
        progress "char: $cell $corner" $tstart($corner)
        incr running -1
    }
}
proc start_corner {corner} {
    global out opt tstart running cell t0 netlist
    set tstart($corner) [clock milliseconds]
    if {$opt(reuse) eq "1"} { set ::rc($corner) 0; return }
    set cmd [list tclsh [info script] $cell -worker $corner -corners $corner -netlist $netlist -out $out]
    if {$opt(only) ne ""} { lappend cmd -only $opt(only) }
    lappend cmd -points $opt(points)
    if {$opt(points) eq "replay"} { lappend cmd -record $opt(record) }
    if {$opt(reuse) in {setup_hold capacitance}} { lappend cmd -reuse $opt(reuse) }
    set ::wout($corner) ""
    set fh [open "|$cmd 2>@1" r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list on_read $corner $fh]
    incr running
    puts "char: $cell $corner started at [secs_since $t0] s"
    flush stdout
}
puts "char: $cell: simulating corners [join $corners {, }], at most $jobs at a time (MC_JOBS), netlist $netlist"
flush stdout
set t0 [clock milliseconds]
while {[llength $queue] || $running > 0} {
    while {[llength $queue] && $running < $jobs} {
        start_corner [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {$running > 0} { vwait running }
}

# ---------------------------------------------------------------- results
set fail 0
proc lerr {msg} { global fail; puts stderr "error: $msg"; set fail 1 }

proc func_check {corner fl} {
    global MC out cell INS CK OUTS model SEQ P
    lassign $MC(corner,$corner) - vdd
    set d [file join $out $corner]
    foreach e $fl { lassign $e n o v; set sim($n,[lc $o]) $v }
    set tb "`timescale 1ns/1ps\nmodule tb;\n  reg [join [concat $INS [list $CK]] ,];\n"
    set conn {}
    foreach p [concat $INS [list $CK]] { lappend conn ".$p\($p\)" }
    foreach o $OUTS { append tb "  wire Y_$o;\n"; lappend conn ".$o\(Y_$o\)" }
    append tb "  $cell dut ([join $conn {, }]);\n  initial begin\n"
    set fmtc [string repeat " %b" [llength $OUTS]]
    set ys {}; foreach o $OUTS { lappend ys Y_$o }
    foreach step $SEQ {
        lassign $step vals c label n
        foreach p $INS { append tb "    $p = 1'b[dict get $vals $p];" }
        append tb " $CK = 1'b$c;\n"
        if {$n ne ""} {
            append tb "    #[expr {$P(func_step) - 0.1}] \$display(\"S $n$fmtc\", [join $ys {, }]);\n    #0.1;\n"
        } else { append tb "    #$P(func_step);\n" }
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    write_file [file join $d tb_func.v] $tb
    if {[catch {exec iverilog -o [file join $d tb_func.vvp] [file join $d tb_func.v] $model 2>@1} msg]} {
        return "iverilog: $msg"
    }
    set vo [exec vvp -n [file join $d tb_func.vvp]]
    write_file [file join $d tb_func.out] $vo
    foreach l [split $vo \n] { if {[regexp {^S (\d+) (.*)$} $l -> k v]} { set ref($k) $v } }
    set cnt 0
    foreach step $SEQ {
        lassign $step vals c label n
        if {$n eq ""} continue
        incr cnt
        foreach o $OUTS exp [expr {[info exists ref($n)] ? $ref($n) : [lrepeat [llength $OUTS] ?]}] {
            if {![info exists sim($n,[lc $o])]} { return "vector $n: no simulated sample of $o" }
            set v $sim($n,[lc $o])
            set s [expr {$v < 0.1 * $vdd ? 0 : ($v > 0.9 * $vdd ? 1 : "x")}]
            if {$s ne $exp} {
                set vs {}
                dict for {p b} $vals { lappend vs $p=$b }
                return "vector $n ([join $vs { }] $CK=$c, $label): spice $o=[format %.3f $v] V ($s), Verilog $o=$exp"
            }
        }
    }
    return ""
}
# ---- Liberty writer
# a table at the positions TP(tmpl) = {index_1 positions} {index_2 positions} of its grids
# (every position, or with -points spec the specify point alone: a 1x1 table with its own
# index_1/index_2, which scripts/libcmp.tcl -subset compares with the committed table there)
proc tbl {tmpl i1 i2 data key {indent "        "}} {
    lassign $::TP($tmpl) p1 p2
    set s "$indent[lindex $key 0] ($tmpl) \{\n"
    append s "$indent  index_1 (\"[join [lmap i $p1 {lindex $i1 $i}] {, }]\");\n"
    append s "$indent  index_2 (\"[join [lmap j $p2 {lindex $i2 $j}] {, }]\");\n"
    append s "$indent  values ( \\\n"
    set rows {}
    foreach i $p1 {
        set r {}
        foreach j $p2 { lappend r [format %.6g [dict get $data [lindex $key 1] $i $j]] }
        lappend rows "$indent    \"[join $r {, }]\""
    }
    append s "[join $rows ", \\\n"] \\\n$indent  );\n$indent\}\n"
    return $s
}

proc area_of {cell} {
    global root
    foreach f [list [file join $root run $cell $cell.lef] [file join $root lef $cell.lef]] {
        if {[file readable $f]} {
            set fh [open $f]; set t [read $fh]; close $fh
            if {[regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} {
                return [list [expr {$w * $h}] "LEF SIZE $w x $h ([file tail $f])"]
            }
        }
    }
    foreach f [list [file join $root run $cell $cell.mag] [file join $root mag $cell.mag]] {
        if {[file readable $f]} {
            set fh [open $f]; set t [read $fh]; close $fh
            if {[regexp {FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $t -> x0 y0 x1 y1]} {
                set w [expr {double($x1 - $x0) / ($y1 - $y0) * $::MC(cell_h)}]
                return [list [expr {$w * $::MC(cell_h)}] "width [format %.3f $w] x $::MC(cell_h) (.mag FIXED_BBOX)"]
            }
        }
    }
    return [list 0 "unknown (no run/$cell/$cell.lef or .mag)"]
}

# what was characterised, for the Liberty header
proc tool_version {exe flag re} {
    if {[catch {exec $exe $flag 2>@1} o] && $o eq ""} { return $exe }
    if {[regexp $re $o m]} { return $m }
    return $exe
}
proc netlist_rel {} {
    global netlist root
    if {[string match $root/* $netlist]} { return [string range $netlist [string length $root/] end] }
    return $netlist
}
proc netlist_desc {} {
    global netlist cell root
    set how "given with -netlist"
    if {$netlist eq [file join $root run $cell $cell.$::MC(char_view).spice]} {
        set how "Magic [tool_version magic --version {[0-9.]+}] extraction of cells/$cell.mag: ext2spice, C only\n   with coupling capacitors kept as coupling (cthresh 0), no resistance"
    }
    return "[netlist_rel]\n   (signature $::NETSIG, char/lib.tcl ch::netsig; $how)"
}

proc write_lib {corner D file} {
    global MC cell SLEW LOAD CSLEW INS CK OUTS P netlist ARC opt TP
    lassign $MC(corner,$corner) mos vdd temp
    set spec [expr {$opt(points) eq "spec"}]
    set all7 [lsearch -all $SLEW *]; set all4 [lsearch -all $CSLEW *]
    set TP(TIMING_DELAY_7x7ds1) [expr {$spec ? [list $P(spec_i) $P(spec_j)] : [list $all7 $all7]}]
    set TP(POWER_7x7ds1) $TP(TIMING_DELAY_7x7ds1)
    set TP(CONSTRAINT_4x4) [expr {$spec ? [lmap x $MC(spec_cons_point) {list $x}] : [list $all4 $all4]}]
    set only [expr {$spec ? "\n   -points spec: every table at the specify point alone (its own index_1/index_2),\n   no max_capacitance (scripts/libcmp.tcl -subset compares it with the full Liberty)." : ""}]
    if {$opt(points) eq "replay"} {
        set only "\n   -points replay: every table point simulated again on the member the record\n   [file join $opt(record) ${cell}_$corner.worst] names (the worst of a full run), not searched\n   over the full sets; for comparison with the committed Liberty, never released."
    }
    set lib ${cell}_$corner
    lassign [area_of $cell] area asrc
    set s1 [join $SLEW {, }]; set l1 [join $LOAD {, }]; set c1 [join $CSLEW {, }]
    set t "/* $lib: merit-carry domino cell $cell, corner $corner ($mos, $vdd V, $temp C).
   Generated by char/run.tcl with [tool_version ngspice -v {ngspice-\S+}] (kit models, one session per
   corner, one thread) from the netlist [netlist_desc].
   Area: $asrc.
   Stimulus: ideal tanh-shaped input edges; index_1 input slew = 20-80 % time.
   Delays 50 %-50 %, transitions 20-80 % (slew_derate 1).
   Every table is the worst (largest) value over its vector set, point by point
   (char/README.md, section What is measured):
   Outputs [join $OUTS {, }], each loaded by the table load in every event.
   CLK rising_edge arc = evaluate (the output rises), over every vector firing it;
   CLK falling_edge arc = precharge (the output falls), after the all-ones vector
   fired every output, over every vector held;
   data inputs -> output combinational, positive_unate, rise only (CLK high), over
   every sensitising vector of the other inputs.
   setup_falling / hold_falling (rise_constraint, related CLK, searched to
   $MC(char_cons_eps) ns with every output loaded by $P(cons_load) pF; data and clock
   slews as indexed), the worst over every output the pin raises and every side:
     setup = least time from the data rising 50 % point to the CLK falling 50 % point
             for which the output is above 90 % VDD at the CLK falling 50 % point;
     hold  = least time from the CLK falling 50 % point to the data rising 50 % point
             (data low through evaluate) for which the output stays below 10 % VDD.
   Pin capacitance: charge of the pin's source over its edge / VDD at slew
   [lindex $SLEW $P(cap_i)] ns, load [lindex $LOAD $P(cap_j)] pF, the worst over every state of the other pins.
   max_capacitance: where a transition table's row at the largest slew reaches it.
   Internal energy (pJ): supply energy over the event, less C_load*VDD^2 for every
   rising output, divided by the number of outputs that switch in the event.
   Leakage (pW): power from all sources (supply and inputs, so gate leakage counts).$only */
library ($lib) \{
  comment : \"merit-carry $cell $corner; char/run.tcl on [netlist_rel]\";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : \"1uA\";
  leakage_power_unit : \"1pW\";
  pulling_resistance_unit : \"1kohm\";
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
[expr {$spec ? "" : "  default_max_capacitance : [format %.6g [max_cap_all $D]];\n"}]  default_max_fanout : 8;
  default_max_transition : [lindex $SLEW end];
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : [expr {round($MC(delay_th) * 100)}];
  input_threshold_pct_rise : [expr {round($MC(delay_th) * 100)}];
  nom_process : 1;
  nom_temperature : $temp;
  nom_voltage : $vdd;
  output_threshold_pct_fall : [expr {round($MC(delay_th) * 100)}];
  output_threshold_pct_rise : [expr {round($MC(delay_th) * 100)}];
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : [expr {round($MC(slew_lo) * 100)}];
  slew_lower_threshold_pct_rise : [expr {round($MC(slew_lo) * 100)}];
  slew_upper_threshold_pct_fall : [expr {round($MC(slew_hi) * 100)}];
  slew_upper_threshold_pct_rise : [expr {round($MC(slew_hi) * 100)}];
  voltage_map ([dict get $::cfg power], $vdd);
  voltage_map ([dict get $::cfg ground], 0);
  operating_conditions ($lib) {
    process : 1;
    temperature : $temp;
    voltage : $vdd;
  }
  default_operating_conditions : $lib;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 (\"$c1\");
    index_2 (\"$c1\");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 (\"$s1\");
    index_2 (\"$l1\");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"$s1\");
    index_2 (\"$l1\");
  }
  cell ($cell) \{
    area : [format %.4f $area];
    dont_touch : true;
    dont_use : true;
"
    set lk [dict get $D leak]
    set sum 0.0
    foreach e $lk { set sum [expr {$sum + [lindex $e 1]}] }
    append t "    cell_leakage_power : [format %.6g [expr {$sum / [llength $lk]}]];\n"
    foreach e $lk {
        append t "    leakage_power () \{\n      value : [format %.6g [lindex $e 1]];\n      when : \"[lindex $e 0]\";\n    \}\n"
    }
    set pw [dict get $::cfg power]; set gn [dict get $::cfg ground]
    append t "    pg_pin ($pw) \{\n      voltage_name : $pw;\n      pg_type : primary_power;\n    \}\n"
    append t "    pg_pin ($gn) \{\n      voltage_name : $gn;\n      pg_type : primary_ground;\n    \}\n"
    set T TIMING_DELAY_7x7ds1
    set W POWER_7x7ds1
    set tb [dict get $D tab]
    foreach o $OUTS {
      append t "    pin ($o) \{\n      direction : output;\n"
      append t "      function : \"[lib_function $o]\";\n"
      append t "      related_power_pin : $pw;\n      related_ground_pin : $gn;\n"
      if {!$spec} { append t "      max_capacitance : [format %.6g [max_cap $D $o]];\n" }
      append t "      timing () \{\n        related_pin : \"$CK\";\n        timing_type : rising_edge;\n"
      append t [tbl $T $SLEW $LOAD $tb [list cell_rise $o,cr_d]] [tbl $T $SLEW $LOAD $tb [list rise_transition $o,cr_t]] "      \}\n"
      append t "      timing () \{\n        related_pin : \"$CK\";\n        timing_type : falling_edge;\n"
      append t [tbl $T $SLEW $LOAD $tb [list cell_fall $o,cf_d]] [tbl $T $SLEW $LOAD $tb [list fall_transition $o,cf_t]] "      \}\n"
      foreach p $INS {
        if {!$ARC($p,$o)} continue
        append t "      timing () \{\n        related_pin : \"$p\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n"
        append t [tbl $T $SLEW $LOAD $tb [list cell_rise $p,$o,d]] [tbl $T $SLEW $LOAD $tb [list rise_transition $p,$o,t]] "      \}\n"
      }
      append t "      internal_power () \{\n        related_pin : \"$CK\";\n"
      append t [tbl $W $SLEW $LOAD $tb [list rise_power $o,cr_e]] [tbl $W $SLEW $LOAD $tb [list fall_power $o,cf_e]] "      \}\n"
      foreach p $INS {
        if {!$ARC($p,$o)} continue
        append t "      internal_power () \{\n        related_pin : \"$p\";\n"
        append t [tbl $W $SLEW $LOAD $tb [list rise_power $p,$o,e]] "      \}\n"
      }
      append t "    \}\n"
    }
    # inputs
    set caps [dict get $D cap]
    foreach p [concat $INS [list $CK]] {
        lassign [dict get $caps $p] c cr cf
        append t "    pin ($p) \{\n      direction : input;\n"
        if {$p eq $CK} { append t "      clock : true;\n" }
        append t "      related_power_pin : $pw;\n      related_ground_pin : $gn;\n"
        append t "      max_transition : [lindex $SLEW end];\n"
        append t "      capacitance : [format %.6g $c];\n      rise_capacitance : [format %.6g $cr];\n      fall_capacitance : [format %.6g $cf];\n"
        if {$p ne $CK} {
            set lp [string tolower $p]
            foreach {tt key} {setup_falling su hold_falling ho} {
                append t "      timing () \{\n        related_pin : \"$CK\";\n        timing_type : $tt;\n"
                append t [tbl CONSTRAINT_4x4 $CSLEW $CSLEW $tb [list rise_constraint $p,$key]] "      \}\n"
            }
        }
        append t "    \}\n"
    }
    append t "  \}\n\}\n"
    write_file $file $t
}

# X's function for the tools that read one (char/README.md, "the output function"): the
# evaluate function gated by the clock, X = CLK & F, which is what the cell settles to
# with its inputs held.
proc lib_function {} { return "($::CK&[dict get $::cfg function])" }

# max_capacitance: the least load at which a transition table's row at the largest input
# slew reaches the largest slew (max_transition), linear between table loads
proc max_cap {D} {
    global SLEW LOAD INS
    set lim [lindex $SLEW end]
    set last [expr {[llength $SLEW] - 1}]
    set best [lindex $LOAD end]
    set keys {cr_t cf_t}
    foreach p $INS { lappend keys [string tolower $p]_t }
    foreach k $keys {
        for {set j 0} {$j < [llength $LOAD]} {incr j} {
            set y [dict get $D $k $last $j]
            if {$y < $lim} continue
            if {$j == 0} { set L [lindex $LOAD 0] } else {
                set y0 [dict get $D $k $last [expr {$j - 1}]]
                set x0 [lindex $LOAD [expr {$j - 1}]]; set x1 [lindex $LOAD $j]
                set L [expr {$x0 + ($lim - $y0) * ($x1 - $x0) / ($y - $y0)}]
            }
            set best [expr {min($best, $L)}]
            break
        }
    }
    return $best
}


# the output function for the tools that read one (char/README.md, "the output function"):
# the evaluate function gated by the clock, O = CLK & F_O, what O settles to with its
# inputs held
proc lib_function {o} { return "($::CK&[dict get $::FN $o])" }

# max_capacitance of output o: the least load at which one of its transition tables'
# rows at the largest input slew reaches the largest slew (max_transition), linear
# between table loads
proc max_cap {D o} {
    global SLEW LOAD INS ARC
    set tb [dict get $D tab]
    set lim [lindex $SLEW end]
    set last [expr {[llength $SLEW] - 1}]
    set best [lindex $LOAD end]
    set keys [list $o,cr_t $o,cf_t]
    foreach p $INS { if {$ARC($p,$o)} { lappend keys $p,$o,t } }
    foreach k $keys {
        for {set j 0} {$j < [llength $LOAD]} {incr j} {
            set y [dict get $tb $k $last $j]
            if {$y < $lim} continue
            if {$j == 0} { set L [lindex $LOAD 0] } else {
                set y0 [dict get $tb $k $last [expr {$j - 1}]]
                set x0 [lindex $LOAD [expr {$j - 1}]]; set x1 [lindex $LOAD $j]
                set L [expr {$x0 + ($lim - $y0) * ($x1 - $x0) / ($y - $y0)}]
            }
            set best [expr {min($best, $L)}]
            break
        }
    }
    return $best
}
proc max_cap_all {D} {
    set m ""
    foreach o $::OUTS { set x [max_cap $D $o]; if {$m eq "" || $x < $m} { set m $x } }
    return $m
}

set libs {}
set RT {}
foreach corner $corners {
    set d [file join $out $corner]
    if {$::rc($corner) || ![file readable [file join $d results.tcl]]} {
        set msg [lsearch -inline -regexp [split [string trim $::wout($corner)] \n] {^error}]
        if {$msg eq ""} { set msg "error: $corner: the run did not finish (see [file join $d ngspice.log])" }
        puts stderr $msg
        set fail 1
        continue
    }
    source [file join $d results.tcl]
    set st [dict get $RES stats]
    dict set RT $corner [dict get $st cpu]
    set msg [func_check $corner [dict get $RES func]]
    set ns [llength [lsearch -all -index 3 -not -exact $SEQ ""]]
    if {$msg eq ""} {
        puts "FUNC PASS $cell $corner ($ns samples)"
    } else {
        puts "FUNC FAIL $cell $corner: $msg"
        set fail 1
    }
    if {$opt(only) eq "func"} continue
    foreach w [lsort -unique [dict get $RES warn]] { puts stderr "warning: $corner: $w" }
    set lf [file join $out ${cell}_$corner.lib]
    write_lib $corner $RES $lf
    if {[dict exists $RES who]} { ch::write_worst [file join $out ${cell}_$corner.worst] $cell $corner $opt(points) $RES }
    lappend libs $corner $lf
    set ::DATA($corner) $RES
    set ph {}
    foreach x [dict get $st phases] { lappend ph "[lindex $x 0] [lindex $x 1] s/[lindex $x 2] events" }
    puts "char: $corner: ngspice [format %.1f [dict get $st cpu]] CPU-s, [dict get $st events] events ([join $ph {, }])"
    if {[dict exists $st info]} { puts "char: $corner: simulated members of each set (full sets at the screening points): [join [dict get $st info] {; }]" }
    puts "char: $corner: wrote $lf"
}

# ---------------------------------------------------------------- Verilog with specify
proc write_verilog {} {
    global out cell root libs DATA P SLEW LOAD cfg
    set vc [expr {[dict exists $libs $::MC(spec_corner)] ? $::MC(spec_corner) : [lindex $libs 0]}]
    if {$vc eq ""} return
    set tb [dict get $DATA($vc) tab]
    set i $P(spec_i); set j $P(spec_j)
    set fh [open [file join $root cells $cell.v]]; set src [read $fh]; close $fh
    # an output rises from the clock (evaluate) or a data input, and falls from the clock
    set paths {}
    foreach a [ch::specify_arcs $cfg] {
        lassign $a p o
        set r [dict get $tb [expr {$p eq [dict get $cfg clock] ? "$o,cr_d" : "$p,$o,d"}] $i $j]
        lappend paths [list $p $o $r [dict get $tb $o,cf_d $i $j]]
    }
    set v [ch::verilog_text $cell $src $vc [lindex $SLEW $i] [lindex $LOAD $j] $paths]
    set vf [file join $out $cell.v]
    write_file $vf $v
    if {[catch {exec iverilog -gspecify -o [file join $out $cell.vvp] $vf 2>@1} msg]} {
        lerr "$vf does not compile: $msg"
    } else {
        puts "char: wrote $vf (specify from $vc, slew [lindex $SLEW $i] / load [lindex $LOAD $j])"
    }
}
if {$opt(only) eq "func"} { exit $fail }
write_verilog

# ---------------------------------------------------------------- OpenSTA check
# two chained cells: u1 fires from inputs launched on the falling clock edge, u2
# evaluates u1's first output on its first data input (a domino chain); every other
# data input of u2 comes from a port, every output of both goes to a port
proc sta_check {corner lf} {
    global out cell INS CK OUTS
    if {[auto_execok sta] eq ""} { lerr "sta (OpenSTA) not on PATH: the Liberty cannot be checked"; return }
    set d [file join $out $corner sta]
    file mkdir $d
    set ports {clk}; set ins {}; set outs {}
    set c1 {}; set c2 {}
    foreach p $INS {
        lappend ins a_[lc $p]; lappend c1 ".$p\(a_[lc $p])"
        if {$p eq [lindex $INS 0]} { lappend c2 ".$p\(n1_[lc [lindex $OUTS 0]])" } else {
            lappend ins b_[lc $p]; lappend c2 ".$p\(b_[lc $p])"
        }
    }
    foreach o $OUTS {
        lappend c1 ".$o\(n1_[lc $o])"; lappend c2 ".$o\(x_[lc $o])"
        lappend outs x_[lc $o]
        if {$o ne [lindex $OUTS 0]} { lappend outs y_[lc $o] }
    }
    lappend c1 ".$CK\(clk)"; lappend c2 ".$CK\(clk)"
    set v "module char_top (clk, [join [concat $ins $outs] {, }]);\n  input clk, [join $ins {, }];\n  output [join $outs {, }];\n"
    append v "  wire [join [lmap o $OUTS {set x n1_[lc $o]}] {, }];\n"
    append v "  $cell u1 ([join $c1 {, }]);\n  $cell u2 ([join $c2 {, }]);\n"
    foreach o [lrange $OUTS 1 end] { append v "  assign y_[lc $o] = n1_[lc $o];\n" }
    append v "endmodule\n"
    write_file [file join $d top.v] $v
    set s "read_liberty $lf\nread_verilog [file join $d top.v]\nlink_design char_top\n"
    append s "create_clock -name clk -period 4 \[get_ports clk\]\n"
    append s "set_input_transition 0.0966 \[all_inputs\]\n"
    append s "set_input_delay 0.2 -clock clk -clock_fall \[get_ports {$ins}\]\n"
    append s "set_output_delay 0.2 -clock clk -clock_fall \[get_ports {$outs}\]\n"
    append s "set_load 0.0234 \[get_ports {$outs}\]\n"
    append s "report_checks -path_delay max -group_path_count 4 -format full\n"
    append s "report_checks -path_delay min -group_path_count 4 -format full\n"
    append s "report_checks -to u2/[lindex $INS 0] -path_delay min_max\n"
    append s "report_check_types -violators\n"
    write_file [file join $d check.tcl] $s
    catch {exec sta -no_splash -exit [file join $d check.tcl] 2>@1} res
    write_file [file join $d sta.log] $res
    set bad {}
    foreach l [split $res \n] { if {[regexp -nocase {warning|error} $l]} { lappend bad $l } }
    if {$bad ne ""} {
        lerr "$corner: OpenSTA: [lindex $bad 0] (see $d/sta.log)"
    } elseif {![regexp {Startpoint} $res] || ![regexp {slack} $res]} {
        lerr "$corner: OpenSTA reported no paths (see $d/sta.log)"
    } else {
        puts "char: $corner: OpenSTA loads [file tail $lf] cleanly (report in $d/sta.log)"
    }
}

# ---------------------------------------------------------------- Yosys check
# Yosys reads the Liberty as a cell model (the output function) and as a black box,
# with no warning.
proc yosys_check {corner lf} {
    global out
    if {[auto_execok yosys] eq ""} { lerr "yosys not on PATH, Liberty not checked"; return }
    set log [file join $out $corner yosys.log]
    if {[catch {exec yosys -p "read_liberty $lf; read_liberty -lib -overwrite $lf; hierarchy; stat" > $log 2>@1}]} {
        lerr "$corner: Yosys cannot read [file tail $lf] (see $log)"
        return
    }
    set bad [lsearch -all -inline -regexp [split [read_file $log] \n] {(?i)warning|error}]
    if {$bad ne ""} {
        lerr "$corner: Yosys: [lindex $bad 0] (see $log)"
    } else {
        puts "char: $corner: Yosys reads [file tail $lf] (function and black box) without warning"
    }
}

foreach {corner lf} $libs { sta_check $corner $lf; yosys_check $corner $lf }

dict for {c s} $RT { puts "char: runtime $c: ngspice [format %.1f $s] CPU-s" }
exit $fail
