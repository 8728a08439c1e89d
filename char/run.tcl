#!/usr/bin/env tclsh
# char/run.tcl: characterise a domino cell of merit-carry with ngspice.
#   tclsh char/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR? ?-only func? ?-model FILE.v?
# Writes OUT/CELL_<corner>.lib, OUT/CELL.v and OUT/<corner>/ (run folders);
# OUT defaults to run/CELL/char.  See char/README.md.

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------- arguments
proc usage {} { ch::die "usage: tclsh char/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR? ?-only func? ?-model FILE.v?" }
if {[llength $argv] < 1} usage
set cell [lindex $argv 0]
set opt(corners) ""
set opt(netlist) ""
set opt(out) ""
set opt(reuse) 0
set opt(only) ""
set opt(model) ""
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -corners { set opt(corners) $v }
        -netlist { set opt(netlist) $v }
        -out     { set opt(out) $v }
        -reuse   { set opt(reuse) $v }
        -only    { if {$v ne "func"} usage; set opt(only) $v }
        -model   { set opt(model) $v }
        default  { usage }
    }
    if {$v eq ""} usage
}

ch::load_params
set kit [ch::check_kit]
set cfg [ch::cell_cfg $cell]
set root $ch::root
# the functional reference: cells/CELL.v unless -model names another (a test case)
set model [file normalize [expr {$opt(model) eq "" ? [file join $root cells $cell.v] : $opt(model)}]]
if {![file readable $model]} { ch::die "cannot read the Verilog model $model" }
set corners [expr {$opt(corners) eq "" ? $MC(corners) : [split $opt(corners) ,]}]
foreach c $corners {
    if {![info exists MC(corner,$c)]} { ch::die "unknown corner '$c' (known: $MC(corners_known); default and released: $MC(corners))" }
}
# the core cap (env MC_JOBS, scripts/common.tcl): at most this many corners at once
set jobs [mc_jobs]
# without -netlist: the extracted netlist of make cell, built first when missing or stale
if {$opt(netlist) eq ""} {
    if {[catch {exec tclsh [file join $root scripts cell.tcl] $cell -ifstale 2>@1} o]} {
        puts stderr [string trim $o]; exit 1
    }
    if {$o ne ""} { puts $o }
}
set netlist [expr {$opt(netlist) eq "" ? [file join $root run $cell $cell.$MC(char_view).spice] : $opt(netlist)}]
set netlist [file normalize $netlist]
if {![file readable $netlist]} { ch::die "missing netlist $netlist (extract it, or pass -netlist FILE)" }
set out [file normalize [expr {$opt(out) eq "" ? [file join $root run $cell char] : $opt(out)}]]
# never write into committed sources
foreach d {cells char tech tests lib lef verilog scripts blocks} {
    set p [file normalize [file join $root $d]]
    if {$out eq $p || [string match $p/* $out]} { ch::die "-out $out is inside committed folder $d/" }
}
foreach exe {iverilog vvp} { if {[auto_execok $exe] eq ""} { ch::die "$exe not on PATH" } }

set grids [ch::kit_grids]
set SLEW [dict get $grids delay1]
set LOAD [dict get $grids delay2]
set CSLEW [dict get $grids cons1]
set CK [dict get $cfg clock]
set XO [dict get $cfg output]
set INS [dict get $cfg inputs]
set FUNC [dict get $cfg function]

# characterisation choices (documented in char/README.md)
set P(func_slew)   0.0966   ;# input edges of the functional check (ns)
set P(func_load)   0.0234   ;# load of the functional check (pF)
set P(func_step)   4.0      ;# ns per vector
set P(aux_slew)    0.0966   ;# CLK edges that only set up a state (ns)
set P(cons_load)   0.0234   ;# X load while measuring setup/hold (pF)
set P(cons_iter)   14       ;# bisection steps per constraint (at most 0.5 ps)
set P(cap_i)       1        ;# capacitance taken at slew index 1 (0.0966 ns) ...
set P(cap_j)       1        ;# ... and load index 1 (0.0234 pF)
set P(settle_k)    80.0     ;# ns per pF allowed for the output to settle
lassign $MC(spec_point) P(spec_i) P(spec_j)  ;# specify delays: slew and load index

proc fmt {x} { return [format %.6g $x] }
proc lc {s} { return [string tolower $s] }

# vectors: integers over INS, first input the most significant bit
set NV [expr {1 << [llength $INS]}]
proc vec {v} {
    global INS
    set n [llength $INS]; set d {}; set i 0
    foreach p $INS { dict set d $p [expr {($v >> ($n - 1 - $i)) & 1}]; incr i }
    return $d
}
proc vec_name {d} { set w {}; dict for {p b} $d { lappend w $p=$b }; return [join $w { }] }
# the contract's vector sets (char/README.md): evaluate = every firing vector;
# precharge = every vector; data pin P = every sensitising vector of the other inputs
set EVALV {}
for {set v 0} {$v < $NV} {incr v} { if {[ch::feval $FUNC [vec $v]]} { lappend EVALV $v } }
set ONES [expr {$NV - 1}]
if {$ONES ni $EVALV} { ch::die "$cell: the all-ones vector does not fire X" }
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
    foreach d [side_vectors $p] {
        if {![ch::feval $FUNC [dict merge $d [dict create $p 0]]] && [ch::feval $FUNC [dict merge $d [dict create $p 1]]]} {
            lappend SIDES($p) $d
        }
    }
    if {$SIDES($p) eq ""} { ch::die "$cell: input $p does not control $XO" }
}

# ---------------------------------------------------------------- deck pieces
proc header {corner title} {
    global MC
    lassign $MC(corner,$corner) lib vdd temp
    return "* $title\n.lib cornerMOSlv.lib $lib\n.include cell.spice\n.temp $temp\n.option nomod\n"
}

# one instance with its own supply and input sources.
#   srcs: dict pin -> {v0 edges} (edges as for ch::bexpr); pins not given are 0.
proc instance {k srcs load vdd} {
    global cell PORTS CK XO INS
    set t ""
    set map [dict create VSS 0 VDD vdd_$k $XO x_$k]
    append t "Vdd_$k vdd_$k 0 $vdd\n"
    foreach p [concat $INS [list $CK]] {
        set n [lc $p]_$k
        dict set map $p $n
        set v0 0; set ed {}
        if {[dict exists $srcs $p]} { lassign [dict get $srcs $p] v0 ed }
        if {$ed eq ""} {
            append t "V[lc $p]_$k $n 0 [fmt $v0]\n"
        } else {
            append t "B[lc $p]_$k $n 0 V=[ch::bexpr $v0 $vdd $ed]\n"
        }
    }
    append t "[ch::inst $k $cell $PORTS $map]\n"
    append t "C$k x_$k 0 [fmt $load]p\n"
    return $t
}


# ---- timing/power deck for input slew index i and load index j.  Instances (tags):
#   p<v>  all inputs high, CLK rises (evaluate of the all-ones vector), the inputs that are
#         0 in v fall, CLK falls: the precharge arc with v held
#   e<v>  v held (a firing vector other than all-ones), CLK rises: the evaluate arc
#   <pin><m>  CLK high, side vector m of SIDES(pin), the pin rises: the data arc
# Measurements are named <what>_<i>_<j>_<tag>; collect takes the worst over the tags.
proc deck_timing {corner i j} {
    global MC SLEW LOAD P CK XO INS SIDES NV ONES EVALV
    lassign $MC(corner,$corner) - vdd
    set s [lindex $SLEW $i]
    set L [lindex $LOAD $j]
    set e [ch::edge_span $s]
    set ea [ch::edge_span $P(aux_slew)]
    set vh [expr {$vdd / 2.0}]; set v2 [expr {0.2 * $vdd}]; set v8 [expr {0.8 * $vdd}]
    set t [header $corner "timing, slew $s ns, load $L pF"]
    set m ""
    set tend 0
    set sfx ${i}_$j
    # settling time after an edge of X, and after an edge that does not move X
    set W [expr {2 * $e + 0.5 + $P(settle_k) * $L}]
    set Wa [expr {2 * $ea + 0.5}]
    set c [lc $CK]
    # -- precharge (and the all-ones evaluate)
    for {set v 0} {$v < $NV} {incr v} {
        set k p${v}_$sfx
        set t1 [expr {$e + 0.3}]
        # the inputs' fall starts (ta - ea) once the evaluate has settled (t1 + W)
        set ta [expr {$t1 + $W + $ea}]
        set t2 [expr {$ta + $Wa}]
        set te [expr {$t2 + $W}]
        set srcs [dict create $CK [list 0 [list [list $t1 $s 1] [list $t2 $s -1]]]]
        dict for {p b} [vec $v] {
            dict set srcs $p [list $vdd [expr {$b ? {} : [list [list $ta $P(aux_slew) -1]]}]]
        }
        append t [instance $k $srcs $L $vdd]
        if {$v == $ONES} {
            append m ".meas tran cr_d_${sfx}_p$v TRIG v(${c}_$k) VAL=$vh RISE=1 TARG v(x_$k) VAL=$vh RISE=1\n"
            append m ".meas tran cr_t_${sfx}_p$v TRIG v(x_$k) VAL=$v2 RISE=1 TARG v(x_$k) VAL=$v8 RISE=1\n"
            append m ".meas tran cr_e_${sfx}_p$v INTEG i(vdd_$k) FROM=[fmt [expr {$t1-$e}]]n TO=[fmt [expr {$ta-$ea}]]n\n"
        }
        append m ".meas tran cr_s_${sfx}_p$v FIND v(x_$k) AT=[fmt [expr {$t2-$e}]]n\n"
        append m ".meas tran cf_d_${sfx}_p$v TRIG v(${c}_$k) VAL=$vh FALL=1 TARG v(x_$k) VAL=$vh FALL=1\n"
        append m ".meas tran cf_t_${sfx}_p$v TRIG v(x_$k) VAL=$v8 FALL=1 TARG v(x_$k) VAL=$v2 FALL=1\n"
        append m ".meas tran cf_e_${sfx}_p$v INTEG i(vdd_$k) FROM=[fmt [expr {$t2-$e}]]n TO=[fmt $te]n\n"
        append m ".meas tran cf_s_${sfx}_p$v FIND v(x_$k) AT=[fmt $te]n\n"
        set tend [expr {max($tend, $te)}]
    }
    # -- evaluate with the other firing vectors held
    foreach v $EVALV {
        if {$v == $ONES} continue
        set k e${v}_$sfx
        set t1 [expr {$e + 0.3}]
        set te [expr {$t1 + $W}]
        set srcs [dict create $CK [list 0 [list [list $t1 $s 1]]]]
        dict for {p b} [vec $v] { dict set srcs $p [list [expr {$b * $vdd}] {}] }
        append t [instance $k $srcs $L $vdd]
        append m ".meas tran cr_d_${sfx}_e$v TRIG v(${c}_$k) VAL=$vh RISE=1 TARG v(x_$k) VAL=$vh RISE=1\n"
        append m ".meas tran cr_t_${sfx}_e$v TRIG v(x_$k) VAL=$v2 RISE=1 TARG v(x_$k) VAL=$v8 RISE=1\n"
        append m ".meas tran cr_e_${sfx}_e$v INTEG i(vdd_$k) FROM=[fmt [expr {$t1-$e}]]n TO=[fmt $te]n\n"
        append m ".meas tran cr_s_${sfx}_e$v FIND v(x_$k) AT=[fmt $te]n\n"
        set tend [expr {max($tend, $te)}]
    }
    # -- data arcs: CLK high, a sensitising side vector, the input rises (X rises)
    foreach p $INS {
        set lp [lc $p]
        set n 0
        foreach side $SIDES($p) {
            set k ${lp}${n}_$sfx
            set tc [expr {$ea + 0.2}]
            set ta [expr {$tc + $ea + 0.3 + $e}]
            set te [expr {$ta + $W}]
            set srcs [dict create $CK [list 0 [list [list $tc $P(aux_slew) 1]]]]
            dict for {q b} $side { dict set srcs $q [list [expr {$b * $vdd}] {}] }
            dict set srcs $p [list 0 [list [list $ta $s 1]]]
            append t [instance $k $srcs $L $vdd]
            append m ".meas tran ${lp}_d_${sfx}_$n TRIG v(${lp}_$k) VAL=$vh RISE=1 TARG v(x_$k) VAL=$vh RISE=1\n"
            append m ".meas tran ${lp}_t_${sfx}_$n TRIG v(x_$k) VAL=$v2 RISE=1 TARG v(x_$k) VAL=$v8 RISE=1\n"
            append m ".meas tran ${lp}_e_${sfx}_$n INTEG i(vdd_$k) FROM=[fmt [expr {$ta-$e}]]n TO=[fmt $te]n\n"
            append m ".meas tran ${lp}_s_${sfx}_$n FIND v(x_$k) AT=[fmt $te]n\n"
            set tend [expr {max($tend, $te)}]
            incr n
        }
    }
    append t $m ".end\n"
    # time step: a tenth of the faster of the input edge and the expected output edge
    set tm [expr {min(0.1, max(0.002, min($s, 0.04 + 12.0 * $L) / 10.0))}]
    return [list $t $tend $tm]
}

# ---- pin capacitance deck (slew index cap_i, load index cap_j).  Conditions (tags):
#   q<pin>_<m>_<c>  the other data inputs at vector m of side_vectors, CLK at c (1: CLK
#                   rose first with the pin low); the pin rises, then falls
#   qc<v>           data inputs at vector v; CLK rises, then falls
proc deck_cap {corner} {
    global MC SLEW LOAD P CK INS NV
    lassign $MC(corner,$corner) - vdd
    set s [lindex $SLEW $P(cap_i)]
    set L [lindex $LOAD $P(cap_j)]
    set e [ch::edge_span $s]
    set W [expr {2 * $e + 0.5 + $P(settle_k) * $L}]
    set t [header $corner "pin capacitance, slew $s ns, load $L pF"]
    set m ""
    set tend 0
    foreach p $INS {
        set lp [lc $p]
        set n 0
        foreach side [side_vectors $p] {
            foreach c {0 1} {
                set k q${lp}_${n}_$c
                set tc [expr {$e + 0.2}]
                set ta [expr {$tc + $W}]
                set taf [expr {$ta + $W}]
                set te [expr {$taf + $W}]
                set srcs {}
                if {$c} { dict set srcs $CK [list 0 [list [list $tc $s 1]]] }
                dict for {q b} $side { dict set srcs $q [list [expr {$b * $vdd}] {}] }
                dict set srcs $p [list 0 [list [list $ta $s 1] [list $taf $s -1]]]
                append t [instance $k $srcs $L $vdd]
                append m ".meas tran qr_$k INTEG i(b${lp}_$k) FROM=[fmt [expr {$ta-$e}]]n TO=[fmt [expr {$taf-$e}]]n\n"
                append m ".meas tran qf_$k INTEG i(b${lp}_$k) FROM=[fmt [expr {$taf-$e}]]n TO=[fmt $te]n\n"
                set tend [expr {max($tend, $te)}]
            }
            incr n
        }
    }
    set c [lc $CK]
    for {set v 0} {$v < $NV} {incr v} {
        set k qc$v
        set t1 [expr {$e + 0.2}]
        set t2 [expr {$t1 + $W}]
        set te [expr {$t2 + $W}]
        set srcs [dict create $CK [list 0 [list [list $t1 $s 1] [list $t2 $s -1]]]]
        dict for {q b} [vec $v] { dict set srcs $q [list [expr {$b * $vdd}] {}] }
        append t [instance $k $srcs $L $vdd]
        append m ".meas tran qr_$k INTEG i(b${c}_$k) FROM=[fmt [expr {$t1-$e}]]n TO=[fmt [expr {$t2-$e}]]n\n"
        append m ".meas tran qf_$k INTEG i(b${c}_$k) FROM=[fmt [expr {$t2-$e}]]n TO=[fmt $te]n\n"
        set tend [expr {max($tend, $te)}]
    }
    append t $m ".end\n"
    set tm [expr {max(0.002, $s / 10.0)}]
    return [list $t $tend $tm]
}

# ---- setup/hold deck for constrained slew index ia and clock slew index ic.
# Four kinds of instance per data input, each with a DC source o_<key> that shifts the
# data edge (in ns); the .control code bisects all keys in lockstep.
proc deck_cons {corner ia ic} {
    global MC CSLEW P CK INS SIDES
    lassign $MC(corner,$corner) - vdd
    set sP [lindex $CSLEW $ia]; set sC [lindex $CSLEW $ic]
    set eP [ch::edge_span $sP]; set eC [ch::edge_span $sC]
    set t [header $corner "setup/hold, data slew $sP ns, clock slew $sC ns"]
    set keys {}
    set tend 0
    foreach p $INS {
        set lp [lc $p]
        set n 0
        foreach side $SIDES($p) {
            # setup: data rises o ns before the CLK falling 50 % point; pass when X is
            # above 90 % VDD at that point.  Search o in [lo, hi].
            set k su_${lp}$n
            set lo -0.2
            set hi [expr {2.0 + 1.5 * $sP + 1.0 * $sC}]
            set t1 [expr {$eC + 0.3}]
            set t2 [expr {$t1 + $eC + $eP + $hi + 0.3}]
            set srcs [dict create $CK [list 0 [list [list $t1 $sC 1] [list $t2 $sC -1]]]]
            dict for {q v} $side { dict set srcs $q [list [expr {$v * $vdd}] {}] }
            dict set srcs $p [list 0 [list [list $t2 $sP 1 "-v(o_$k)"]]]
            append t [instance $k $srcs $P(cons_load) $vdd]
            append t "Vo_$k o_$k 0 [fmt $lo]\n"
            lappend keys [list $k $lo $hi "meas tran m_$k FIND v(x_$k) AT=[fmt $t2]n" "m_$k ge [fmt [expr {0.9 * $vdd}]]"]
            set tend [expr {max($tend, $t2 + 0.05)}]
            # hold: data rises h ns after the CLK falling 50 % point; pass when X stays
            # below 10 % VDD.  Search h in [lo, hi].
            set k ho_${lp}$n
            set lo [expr {-(0.5 + 1.5 * $sP + 1.0 * $sC)}]
            set hi [expr {0.5 + 1.5 * $sC + 0.6 * $sP}]
            set t1 [expr {$eC + 0.3}]
            set t2 [expr {$t1 + $eC + $eP - $lo + 0.3}]
            set te [expr {$t2 + $hi + $eP + 0.5}]
            set srcs [dict create $CK [list 0 [list [list $t1 $sC 1] [list $t2 $sC -1]]]]
            dict for {q v} $side { dict set srcs $q [list [expr {$v * $vdd}] {}] }
            dict set srcs $p [list 0 [list [list $t2 $sP 1 "+v(o_$k)"]]]
            append t [instance $k $srcs $P(cons_load) $vdd]
            append t "Vo_$k o_$k 0 [fmt $lo]\n"
            lappend keys [list $k $lo $hi "meas tran m_$k MAX v(x_$k) FROM=[fmt $t1]n TO=[fmt $te]n" "m_$k lt [fmt [expr {0.1 * $vdd}]]"]
            set tend [expr {max($tend, $te)}]
            incr n
        }
    }
    append t ".end\n"
    # time step: X's crossing at the CLK edge (setup) and its glitch peak (hold) are read
    # between time points, so a fifth of the faster edge, within 10-20 ps (within 0.6 ps
    # of 2 ps steps; 20-50 ps were off by up to 3.2 ps)
    set tm [expr {min(0.02, max(0.01, min($sP, $sC) / 5.0))}]
    # control code
    set tr "tran [fmt $tm]n [fmt [expr {$tend + 0.1}]]n 0 [fmt $tm]n"
    set c ""
    foreach kk $keys {
        lassign $kk k lo hi
        append c "set lo_$k = [fmt $lo]\nset hi_$k = [fmt $hi]\n"
    }
    # bracket: all at lo (must fail), all at hi (must pass)
    foreach end {lo hi} {
        foreach kk $keys { lassign $kk k; append c "alter vo_$k dc = \$${end}_$k\n" }
        append c "$tr\n"
        set ech "echo \"RES br${end}_${ia}_$ic"
        foreach kk $keys {
            lassign $kk k - - mc cond
            append c "$mc\n"
            append c "let ok_$k = $cond\n"
            append ech " \$&ok_$k"
        }
        append c "$ech\"\ndestroy all\n"
    }
    append c "repeat $P(cons_iter)\n"
    foreach kk $keys {
        lassign $kk k
        append c "  let mid_$k = (\$lo_$k + \$hi_$k) / 2\n  set mv_$k = \"\$&mid_$k\"\n  alter vo_$k dc = \$mv_$k\n"
    }
    append c "  $tr\n"
    foreach kk $keys {
        lassign $kk k - - mc cond
        append c "  $mc\n  if $cond\n    set hi_$k = \"\$mv_$k\"\n  else\n    set lo_$k = \"\$mv_$k\"\n  end\n"
    }
    append c "  destroy all\nend\n"
    foreach kk $keys {
        lassign $kk k
        append c "echo \"RES ${k}_${ia}_$ic \$lo_$k \$hi_$k\"\n"
    }
    return [list $t $c]
}

# ---- leakage: one instance per input state, DC operating point (the states reached by
# precharge then evaluate; the dynamic "fired, inputs fell" state is not a DC state).
proc leak_states {} {
    global INS FUNC
    set n [llength $INS]
    set st {}
    for {set c 0} {$c < 2} {incr c} {
        for {set v 0} {$v < (1 << $n)} {incr v} {
            set vals {}; set i 0
            foreach p $INS { dict set vals $p [expr {($v >> ($n - 1 - $i)) & 1}]; incr i }
            lappend st [list $vals $c [expr {$c && [ch::feval $FUNC $vals]}]]
        }
    }
    return $st
}

proc deck_leak {corner} {
    global MC CK XO INS cell PORTS
    lassign $MC(corner,$corner) - vdd
    set t [header $corner "leakage"]
    set pr {}
    set n 0
    foreach st [leak_states] {
        lassign $st vals c x
        set k lk$n
        set map [dict create VSS 0 VDD vdd_$k $XO x_$k]
        append t "Vdd_$k vdd_$k 0 $vdd\n"
        dict set vals $CK $c
        foreach p [concat $INS [list $CK]] {
            append t "V[lc $p]_$k [lc $p]_$k 0 [fmt [expr {[dict get $vals $p] * $vdd}]]\n"
            dict set map $p [lc $p]_$k
            lappend pr "i(v[lc $p]_$k)"
        }
        append t "[ch::inst $k $cell $PORTS $map]\n"
        lappend pr "i(vdd_$k)" "v(x_$k)"
        incr n
    }
    append t ".end\n"
    set c "op\n"
    foreach {a b c2 d} $pr { append c "print $a $b $c2 $d\n" }
    return [list $t $c]
}

# ---- functional vectors: list of {vals clk label}
proc func_vectors {} {
    global INS FUNC
    set n [llength $INS]
    set all {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend all $v }
    proc ::vals_of {v} {
        global INS; set n [llength $INS]; set d {}; set i 0
        foreach p $INS { dict set d $p [expr {($v >> ($n - 1 - $i)) & 1}]; incr i }
        return $d
    }
    set seq {}
    # every input vector set up in precharge, then evaluated
    foreach v $all {
        lappend seq [list [vals_of $v] 0 "precharge"] [list [vals_of $v] 1 "evaluate, inputs set up"]
    }
    # inputs rising during evaluate (every monotonic rise v0 -> v1)
    foreach v0 $all {
        foreach v1 $all {
            if {$v0 != $v1 && ($v0 & $v1) == $v0} {
                lappend seq [list [vals_of $v0] 0 "precharge"] [list [vals_of $v0] 1 "evaluate"] \
                    [list [vals_of $v1] 1 "evaluate, inputs rose"]
            }
        }
    }
    # fired, then inputs fall during evaluate (output holds), then precharge
    set ones [expr {(1 << $n) - 1}]
    foreach v $all {
        if {$v == $ones} continue
        lappend seq [list [vals_of $ones] 0 "precharge"] [list [vals_of $ones] 1 "evaluate"] \
            [list [vals_of $v] 1 "evaluate, inputs fell after firing"] [list [vals_of $v] 0 "precharge"]
    }
    return $seq
}

proc deck_func {corner seq} {
    global MC P CK XO INS
    lassign $MC(corner,$corner) - vdd
    set t [header $corner "functional"]
    set pins [concat $INS [list $CK]]
    set prev {}
    foreach p $pins { set ed($p) {}; set v0($p) 0 }
    set n 0
    set m ""
    foreach step $seq {
        lassign $step vals c
        set cur [dict merge $vals [dict create $CK $c]]
        set T [expr {$n * $P(func_step)}]
        foreach p $pins {
            set v [dict get $cur $p]
            if {$n == 0} {
                set v0($p) [expr {$v * $vdd}]
            } elseif {$v != [dict get $prev $p]} {
                lappend ed($p) [list $T $P(func_slew) [expr {$v ? 1 : -1}]]
            }
        }
        append m ".meas tran f_$n FIND v(x_f) AT=[fmt [expr {$T + $P(func_step) - 0.1}]]n\n"
        set prev $cur
        incr n
    }
    set srcs {}
    foreach p $pins { dict set srcs $p [list $v0($p) $ed($p)] }
    append t [instance f $srcs $P(func_load) $vdd] $m ".end\n"
    return [list $t [expr {$n * $P(func_step)}]]
}


# ---------------------------------------------------------------- build decks
file mkdir $out
set seq [func_vectors]
foreach corner $corners {
    set d [file join $out $corner]
    if {$opt(reuse)} continue
    file delete -force $d
    file mkdir $d
    file copy -force [ch::kit_spiceinit] [file join $d .spiceinit]
    set PORTS [ch::prep_netlist $netlist [file join $d cell.spice] $cell]
    set ctl "* $cell $corner: every sweep of the corner in one ngspice session\n.control\nset num_threads=1\n"
    # functional
    lassign [deck_func $corner $seq] txt tf
    write_file [file join $d func.cir] $txt
    append ctl "source func.cir\ntran 10p [fmt [expr {$tf + 0.1}]]n 0 20p\necho \"RES done_func 1\"\ndestroy all\nremcirc\n"
    if {$opt(only) eq "func"} {
        append ctl "echo \"RES done_all 1\"\nquit\n.endc\n.end\n"
        write_file [file join $d master.cir] $ctl
        continue
    }
    # leakage
    lassign [deck_leak $corner] txt c
    write_file [file join $d leak.cir] $txt
    append ctl "source leak.cir\n$c" "destroy all\nremcirc\n"
    # pin capacitance
    lassign [deck_cap $corner] txt te tm
    write_file [file join $d cap.cir] $txt
    append ctl "source cap.cir\ntran [fmt $tm]n [fmt [expr {$te + 0.1}]]n 0 [fmt $tm]n\ndestroy all\nremcirc\n"
    # timing
    for {set i 0} {$i < [llength $SLEW]} {incr i} {
        for {set j 0} {$j < [llength $LOAD]} {incr j} {
            lassign [deck_timing $corner $i $j] txt te tm
            write_file [file join $d timing_${i}_$j.cir] $txt
            append ctl "source timing_${i}_$j.cir\ntran [fmt $tm]n [fmt [expr {$te + 0.1}]]n 0 [fmt $tm]n\ndestroy all\nremcirc\n"
        }
    }
    # setup / hold
    for {set ia 0} {$ia < [llength $CSLEW]} {incr ia} {
        for {set ic 0} {$ic < [llength $CSLEW]} {incr ic} {
            lassign [deck_cons $corner $ia $ic] txt c
            write_file [file join $d cons_${ia}_$ic.cir] $txt
            append ctl "source cons_${ia}_$ic.cir\n$c" "remcirc\n"
        }
    }
    append ctl "echo \"RES done_all 1\"\nquit\n.endc\n.end\n"
    write_file [file join $d master.cir] $ctl
}

# ---------------------------------------------------------------- run corners in parallel
# at most $jobs corners at once (one ngspice each), the next one starting as one finishes;
# one progress line as each starts and as each finishes
set running 0
set queue $corners
proc on_read {corner fh} {
    global running tstop cell tstart
    read $fh
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        set ::rc($corner) [expr {[catch {close $fh}] ? 1 : 0}]
        set tstop($corner) [clock milliseconds]
        progress "char: $cell $corner" $tstart($corner)
        incr running -1
    }
}
proc start_corner {corner} {
    global out opt tstart tstop running cell t0
    set d [file join $out $corner]
    set tstart($corner) [clock milliseconds]
    if {$opt(reuse)} { set tstop($corner) $tstart($corner); return }
    file delete [file join $d ngspice.end]
    set fh [open "|sh -c {cd '$d' && ngspice -b master.cir > ngspice.log 2>&1; date +%s.%N > ngspice.end}" r]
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
set RT {}
proc lerr {msg} { global fail; puts stderr "error: $msg"; set fail 1 }

proc get {R k} {
    if {![dict exists $R $k]} { error "measurement $k missing (the output did not switch as expected? see ngspice.log)" }
    return [dict get $R $k]
}

proc func_check {corner R seq} {
    global MC out cell INS CK root model
    lassign $MC(corner,$corner) - vdd
    set d [file join $out $corner]
    # Verilog reference: simulate cells/CELL.v on the same vectors
    set tb "`timescale 1ns/1ps\nmodule tb;\n  reg [join [concat $INS [list $CK]] ,];\n  wire X;\n"
    set conn {}
    foreach p [concat $INS [list $CK]] { lappend conn ".$p\($p\)" }
    lappend conn ".[dict get $::cfg output](X)"
    append tb "  $cell dut ([join $conn {, }]);\n  initial begin\n"
    set n 0
    foreach step $seq {
        lassign $step vals c
        foreach p $INS { append tb "    $p = 1'b[dict get $vals $p];" }
        append tb " $CK = 1'b$c;\n"
        append tb "    #[expr {$::P(func_step) - 0.1}] \$display(\"S $n %b\", X);\n    #0.1;\n"
        incr n
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    write_file [file join $d tb_func.v] $tb
    if {[catch {exec iverilog -o [file join $d tb_func.vvp] [file join $d tb_func.v] $model 2>@1} msg]} {
        return "iverilog: $msg"
    }
    set vo [exec vvp -n [file join $d tb_func.vvp]]
    write_file [file join $d tb_func.out] $vo
    foreach l [split $vo \n] { if {[regexp {^S (\d+) (\S+)} $l -> k v]} { set ref($k) $v } }
    set n 0
    foreach step $seq {
        lassign $step vals c label
        set v [dict get $R f_$n]
        set sim [expr {$v < 0.1 * $vdd ? 0 : ($v > 0.9 * $vdd ? 1 : "x")}]
        set exp [expr {[info exists ref($n)] ? $ref($n) : "?"}]
        if {$sim ne $exp} {
            set vs {}
            dict for {p b} $vals { lappend vs $p=$b }
            return "vector $n ([join $vs { }] $CK=$c, $label): spice X=[format %.3f $v] V ($sim), Verilog X=$exp"
        }
        incr n
    }
    return ""
}

# -- collect everything of one corner into a dict
proc collect {corner R} {
    global MC SLEW LOAD CSLEW INS P FUNC
    lassign $MC(corner,$corner) - vdd
    set D {}
    set ni [llength $SLEW]; set nj [llength $LOAD]
    set warn {}
    # the worst (largest) over the tags of one measurement
    # (each value times scale first: -VDD turns INTEG i(vdd) into supply energy)
    proc worst {R what tags {scale 1}} {
        set w ""
        foreach tag $tags {
            set x [expr {$scale * [get $R ${what}_$tag]}]
            if {$w eq "" || $x > $w} { set w $x }
        }
        return $w
    }
    set etags {}
    foreach v $::EVALV { lappend etags [expr {$v == $::ONES ? "p$v" : "e$v"}] }
    set ptags {}
    for {set v 0} {$v < $::NV} {incr v} { lappend ptags p$v }
    for {set i 0} {$i < $ni} {incr i} {
        for {set j 0} {$j < $nj} {incr j} {
            set L [expr {[lindex $LOAD $j] * 1e-12}]
            set sfx ${i}_$j
            set et {}; set pt {}
            foreach tag $etags { lappend et ${sfx}_$tag }
            foreach tag $ptags { lappend pt ${sfx}_$tag }
            foreach tag $pt {
                if {[get $R cr_s_$tag] < 0.99 * $vdd} { lappend warn "precharge arc ($tag): X did not hold high" }
                if {[get $R cf_s_$tag] > 0.01 * $vdd} { lappend warn "precharge arc ($tag): X not settled low" }
            }
            dict set D cr_d $i $j [expr {[worst $R cr_d $et] * 1e9}]
            dict set D cr_t $i $j [expr {[worst $R cr_t $et] * 1e9}]
            dict set D cf_d $i $j [expr {[worst $R cf_d $pt] * 1e9}]
            dict set D cf_t $i $j [expr {[worst $R cf_t $pt] * 1e9}]
            # energies (pJ): supply energy, the rising output's load energy C V^2 removed
            dict set D cr_e $i $j [expr {([worst $R cr_e $et -$vdd] - $L * $vdd * $vdd) * 1e12}]
            dict set D cf_e $i $j [expr {[worst $R cf_e $pt -$vdd] * 1e12}]
            foreach p $INS {
                set lp [string tolower $p]
                set dt {}
                for {set n 0} {$n < [llength $::SIDES($p)]} {incr n} {
                    lappend dt ${sfx}_$n
                    if {[get $R ${lp}_s_${sfx}_$n] < 0.99 * $vdd} { lappend warn "$p arc ($sfx, side $n) output not settled" }
                }
                dict set D ${lp}_d $i $j [expr {[worst $R ${lp}_d $dt] * 1e9}]
                dict set D ${lp}_t $i $j [expr {[worst $R ${lp}_t $dt] * 1e9}]
                dict set D ${lp}_e $i $j [expr {([worst $R ${lp}_e $dt -$vdd] - $L * $vdd * $vdd) * 1e12}]
            }
        }
    }
    # capacitances (pF): the worst rise and the worst fall charge of the pin's source over
    # the conditions of deck_cap; capacitance is the larger of the two
    foreach p $INS {
        set lp [string tolower $p]
        set r 0; set f 0
        for {set n 0} {$n < (1 << ([llength $INS] - 1))} {incr n} {
            foreach c {0 1} {
                set r [expr {max($r, -[get $R qr_q${lp}_${n}_$c] / $vdd * 1e12)}]
                set f [expr {max($f, [get $R qf_q${lp}_${n}_$c] / $vdd * 1e12)}]
            }
        }
        dict set D cap $p [list [expr {max($r, $f)}] $r $f]
    }
    set r 0; set f 0
    for {set v 0} {$v < $::NV} {incr v} {
        set r [expr {max($r, -[get $R qr_qc$v] / $vdd * 1e12)}]
        set f [expr {max($f, [get $R qf_qc$v] / $vdd * 1e12)}]
    }
    dict set D cap $::CK [list [expr {max($r, $f)}] $r $f]
    # setup / hold (ns): the passing end of each bisection interval, worst over the sides
    set nc [llength $CSLEW]
    for {set ia 0} {$ia < $nc} {incr ia} {
        for {set ic 0} {$ic < $nc} {incr ic} {
            set blo [get $R brlo_${ia}_$ic]; set bhi [get $R brhi_${ia}_$ic]
            if {[lsearch $blo 1] >= 0 || [lsearch $bhi 0] >= 0} {
                error "setup/hold search not bracketed at slews ($ia,$ic): lo $blo hi $bhi"
            }
            foreach p $INS {
                set lp [string tolower $p]
                set su ""; set ho ""
                for {set n 0} {$n < [llength $::SIDES($p)]} {incr n} {
                    set x [lindex [get $R su_${lp}${n}_${ia}_$ic] 1]
                    if {$su eq "" || $x > $su} { set su $x }
                    set x [lindex [get $R ho_${lp}${n}_${ia}_$ic] 1]
                    if {$ho eq "" || $x > $ho} { set ho $x }
                }
                dict set D su_$lp $ia $ic $su
                dict set D ho_$lp $ia $ic $ho
            }
        }
    }
    # leakage (pW): power delivered by every source, inputs included (gate leakage)
    set n 0
    set lk {}
    foreach st [leak_states] {
        lassign $st vals c x
        dict set vals $::CK $c
        set pw [expr {-$vdd * [get $R i(vdd_lk$n)]}]
        dict for {p b} $vals {
            set pw [expr {$pw - $b * $vdd * [get $R i(v[string tolower $p]_lk$n)]}]
        }
        set xv [get $R v(x_lk$n)]
        if {($x && $xv < 0.9 * $vdd) || (!$x && $xv > 0.1 * $vdd)} {
            error "leakage state $n: X=[format %.3f $xv] V, expected $x"
        }
        set w {}
        dict for {p b} $vals { lappend w [expr {$b ? $p : "!$p"}] }
        lappend w [expr {$x ? $::XO : "!$::XO"}]
        lappend lk [list [join $w &] [expr {$pw * 1e12}]]
        incr n
    }
    dict set D leak $lk
    dict set D warn $warn
    return $D
}

# ---- Liberty writer
proc tbl {tmpl i1 i2 data key {indent "        "}} {
    set s "$indent[lindex $key 0] ($tmpl) \{\n"
    append s "$indent  index_1 (\"[join $i1 {, }]\");\n"
    append s "$indent  index_2 (\"[join $i2 {, }]\");\n"
    append s "$indent  values ( \\\n"
    set rows {}
    for {set i 0} {$i < [llength $i1]} {incr i} {
        set r {}
        for {set j 0} {$j < [llength $i2]} {incr j} {
            lappend r [format %.6g [dict get $data [lindex $key 1] $i $j]]
        }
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
    return "[netlist_rel]\n   ($how)"
}

proc write_lib {corner D file} {
    global MC cell SLEW LOAD CSLEW INS CK XO P netlist
    lassign $MC(corner,$corner) mos vdd temp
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
   CLK rising_edge arc = evaluate (X rises), over every firing vector held;
   CLK falling_edge arc = precharge (X falls), after firing, over every vector held;
   data inputs -> X combinational, positive_unate, rise only (CLK high), over every
   sensitising vector of the other inputs.
   setup_falling / hold_falling (rise_constraint, related CLK, measured by bisection
   with X loaded by $P(cons_load) pF; data and clock slews as indexed):
     setup = least time from the data rising 50 % point to the CLK falling 50 % point
             for which X is above 90 % VDD at the CLK falling 50 % point;
     hold  = least time from the CLK falling 50 % point to the data rising 50 % point
             (data low through evaluate) for which X stays below 10 % VDD.
   Pin capacitance: charge of the pin's source over its edge / VDD at slew
   [lindex $SLEW $P(cap_i)] ns, load [lindex $LOAD $P(cap_j)] pF, the worst over every state of the other pins.
   max_capacitance: where a transition table's row at the largest slew reaches it.
   Internal energy (pJ): supply energy over the event, less C_load*VDD^2 for a rising X.
   Leakage (pW): power from all sources (supply and inputs, so gate leakage counts). */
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
  default_max_capacitance : [format %.6g [max_cap $D]];
  default_max_fanout : 8;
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
    # output
    append t "    pin ($XO) \{\n      direction : output;\n"
    append t "      function : \"[lib_function]\";\n"
    append t "      related_power_pin : $pw;\n      related_ground_pin : $gn;\n"
    append t "      max_capacitance : [format %.6g [max_cap $D]];\n"
    set T TIMING_DELAY_7x7ds1
    append t "      timing () \{\n        related_pin : \"$CK\";\n        timing_type : rising_edge;\n"
    append t [tbl $T $SLEW $LOAD $D {cell_rise cr_d}] [tbl $T $SLEW $LOAD $D {rise_transition cr_t}] "      \}\n"
    append t "      timing () \{\n        related_pin : \"$CK\";\n        timing_type : falling_edge;\n"
    append t [tbl $T $SLEW $LOAD $D {cell_fall cf_d}] [tbl $T $SLEW $LOAD $D {fall_transition cf_t}] "      \}\n"
    foreach p $INS {
        set lp [string tolower $p]
        append t "      timing () \{\n        related_pin : \"$p\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n"
        append t [tbl $T $SLEW $LOAD $D [list cell_rise ${lp}_d]] [tbl $T $SLEW $LOAD $D [list rise_transition ${lp}_t]] "      \}\n"
    }
    set T POWER_7x7ds1
    append t "      internal_power () \{\n        related_pin : \"$CK\";\n"
    append t [tbl $T $SLEW $LOAD $D {rise_power cr_e}] [tbl $T $SLEW $LOAD $D {fall_power cf_e}] "      \}\n"
    foreach p $INS {
        set lp [string tolower $p]
        append t "      internal_power () \{\n        related_pin : \"$p\";\n"
        append t [tbl $T $SLEW $LOAD $D [list rise_power ${lp}_e]] "      \}\n"
    }
    append t "    \}\n"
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
                append t [tbl CONSTRAINT_4x4 $CSLEW $CSLEW $D [list rise_constraint ${key}_$lp]] "      \}\n"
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

set libs {}
foreach corner $corners {
    set d [file join $out $corner]
    set secs 0
    catch {
        set fh [open [file join $d ngspice.end]]
        if {!$opt(reuse)} { set secs [expr {[string trim [read $fh]] - $tstart($corner) / 1000.0}] }
        close $fh
    }
    dict set RT $corner $secs
    set R [ch::parse_log [file join $d ngspice.log]]
    if {![dict exists $R done_all]} {
        lerr "$corner: ngspice did not finish (see [file join $d ngspice.log])"
        continue
    }
    set msg [func_check $corner $R $seq]
    if {$msg eq ""} {
        puts "FUNC PASS $cell $corner ([llength $seq] vectors)"
    } else {
        puts "FUNC FAIL $cell $corner: $msg"
        set fail 1
    }
    if {$opt(only) eq "func"} continue
    if {[catch {collect $corner $R} D]} {
        lerr "$corner: $D"
        continue
    }
    foreach w [dict get $D warn] { puts stderr "warning: $corner: $w" }
    set lf [file join $out ${cell}_$corner.lib]
    write_lib $corner $D $lf
    lappend libs $corner $lf
    set ::DATA($corner) $D
    puts "char: $corner: ngspice [format %.1f $secs] s, wrote $lf"
}

# ---------------------------------------------------------------- Verilog with specify
proc write_verilog {} {
    global out cell root libs DATA P SLEW LOAD INS CK XO
    set vc [expr {[dict exists $libs $::MC(spec_corner)] ? $::MC(spec_corner) : [lindex $libs 0]}]
    if {$vc eq ""} return
    set D $DATA($vc)
    set i $P(spec_i); set j $P(spec_j)
    set r [format %.4f [dict get $D cr_d $i $j]]
    set f [format %.4f [dict get $D cf_d $i $j]]
    set fh [open [file join $root cells $cell.v]]; set src [read $fh]; close $fh
    set sp "  // Delays (ns) from ${cell}_$vc.lib at input slew [lindex $SLEW $i] ns, load [lindex $LOAD $j] pF\n"
    append sp "  // (char/run.tcl).  X rises from CLK (evaluate) or a data input, falls from CLK.\n"
    append sp "  specify\n    ($CK => $XO) = ($r, $f);\n"
    foreach p $INS {
        append sp "    ($p => $XO) = ([format %.4f [dict get $D [string tolower $p]_d $i $j]], $f);\n"
    }
    append sp "  endspecify\n"
    set idx [string last endmodule $src]
    set v "// $cell functional model (cells/$cell.v) with specify delays, generated by char/run.tcl\n"
    append v [string range $src 0 [expr {$idx - 1}]] $sp [string range $src $idx end]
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
proc sta_check {corner lf} {
    global out cell INS CK XO
    if {[auto_execok sta] eq ""} { puts stderr "warning: sta not on PATH, Liberty not checked"; return }
    set d [file join $out $corner sta]
    file mkdir $d
    set p1 [lindex $INS 0]; set p2 [lindex $INS 1]
    # two levels: u1 fires from launched data, u2 evaluates u1's output (domino chain)
    set v "module char_top (clk, a, b, c, x);\n  input clk, a, b, c;\n  output x;\n  wire n1;\n"
    append v "  $cell u1 (.$p1\(a), .$p2\(b), .$CK\(clk), .$XO\(n1));\n"
    append v "  $cell u2 (.$p1\(n1), .$p2\(c), .$CK\(clk), .$XO\(x));\nendmodule\n"
    write_file [file join $d top.v] $v
    set s "read_liberty $lf\nread_verilog [file join $d top.v]\nlink_design char_top\n"
    append s "create_clock -name clk -period 4 \[get_ports clk\]\n"
    append s "set_input_transition 0.0966 \[all_inputs\]\n"
    append s "set_input_delay 0.2 -clock clk -clock_fall \[get_ports {a b c}\]\n"
    append s "set_output_delay 0.2 -clock clk -clock_fall \[get_ports x\]\n"
    append s "set_load 0.0234 \[get_ports x\]\n"
    append s "report_checks -path_delay max -group_path_count 4 -format full\n"
    append s "report_checks -path_delay min -group_path_count 4 -format full\n"
    append s "report_checks -to u2/$p1 -path_delay min_max\n"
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

dict for {c s} $RT { puts "char: runtime $c [format %.1f $s] s" }
exit $fail
