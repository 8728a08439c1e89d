# char/lib.tcl: the procedures of char/run.tcl
# (domino cell characterisation with ngspice for the IHP SG13G2 kit).

namespace eval ch {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
# the registry (lib_cells, cell_info), file helpers and the core cap (mc_jobs)
source [file join $ch::root scripts common.tcl]

# ---- messages -------------------------------------------------------------------
proc ch::die {msg} {
    puts stderr "error: $msg"
    exit 1
}

# ---- project parameters and kit -------------------------------------------------
proc ch::load_params {} {
    variable root
    global MC
    set f [file join $root tech params.tcl]
    if {![file readable $f]} { ch::die "cannot read $f" }
    source $f
}

# Checks the kit and fixes the environment every ngspice run needs (PDK is forced to
# ihp-sg13g2: the machine default is another kit).
proc ch::check_kit {} {
    global env MC
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }
    set env(PDK) $MC(pdk)
    set kit [file join $env(PDK_ROOT) $MC(pdk)]
    if {![file isdirectory $kit]} {
        puts stderr "error: nokit: $kit not found (set PDK_ROOT)"
        exit 1
    }
    foreach exe {ngspice} {
        if {[auto_execok $exe] eq ""} { ch::die "$exe not on PATH" }
    }
    return $kit
}

proc ch::kit_spiceinit {} {
    global env MC
    return [file join $env(PDK_ROOT) $MC(pdk) libs.tech ngspice .spiceinit]
}

proc ch::kit_typ_lib {} {
    global env MC
    return [file join $env(PDK_ROOT) $MC(pdk) libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
}

# Index grids of the kit's typical Liberty: dict with delay1 delay2 cons1 cons2.
proc ch::kit_grids {} {
    set f [ch::kit_typ_lib]
    if {![file readable $f]} { ch::die "cannot read kit Liberty $f" }
    set fh [open $f]; set txt [read $fh 40000]; close $fh
    set g {}
    foreach {tmpl k} {TIMING_DELAY_7x7ds1 delay CONSTRAINT_4x4 cons} {
        if {![regexp "lu_table_template \\($tmpl\\) \\{(\[^\}\]*)\\}" $txt -> body]} {
            ch::die "template $tmpl not found in $f"
        }
        regexp {index_1 \("([^"]*)"\)} $body -> i1
        regexp {index_2 \("([^"]*)"\)} $body -> i2
        dict set g ${k}1 [string map {, " "} $i1]
        dict set g ${k}2 [string map {, " "} $i2]
    }
    return $g
}

# ---- cells ---------------------------------------------------------------------
# Per-cell description from the registry cells/LIST (scripts/common.tcl: cell_info):
#   clock/output/power/ground: pin names; inputs: data inputs (in order);
#   function: the evaluate function of the data inputs (Tcl-expr-able with & | !).
# The functional reference is always cells/CELL.v.
proc ch::cell_cfg {cell} {
    variable root
    if {$cell ni [lib_cells]} { ch::die "unknown cell '$cell' (not in cells/LIST: [lib_cells])" }
    set cfg [cell_info $cell]
    if {![dict exists $cfg function] || ![file readable [file join $root cells $cell.v]]} {
        ch::die "cell '$cell' has no function in cells/LIST or no cells/$cell.v"
    }
    return $cfg
}

# evaluate the function for a dict pin->0/1
proc ch::feval {func vals} {
    set e $func
    dict for {p v} $vals { set e [regsub -all "\\m$p\\M" $e $v] }
    return [expr $e]
}

# ---- Verilog with specify ---------------------------------------------------------
# The specify paths of a cell's delivered Verilog, in the order char/run.tcl writes them:
# for each output (registry order) the clock, then every data input (registry order) that
# can raise that output (some vector of the other inputs gives the registry function 0
# with the input low and 1 with it high: char/run.tcl's ARC).  A list of {from to}.
proc ch::specify_arcs {cfg} {
    set ins [dict get $cfg inputs]
    set arcs {}
    foreach o [dict get $cfg output] {
        set fn [dict get $cfg function $o]
        lappend arcs [list [dict get $cfg clock] $o]
        foreach p $ins {
            set others [lsearch -all -inline -not -exact $ins $p]
            set n [llength $others]
            for {set k 0} {$k < (1 << $n)} {incr k} {
                set d {}
                set i 0
                foreach q $others { dict set d $q [expr {($k >> ($n - 1 - $i)) & 1}]; incr i }
                if {![ch::feval $fn [dict merge $d [list $p 0]]] && [ch::feval $fn [dict merge $d [list $p 1]]]} {
                    lappend arcs [list $p $o]
                    break
                }
            }
        }
    }
    return $arcs
}
# The text of OUT/CELL.v (make release copies it to verilog/CELL.v): SRC, the text of
# cells/CELL.v, with one header line before it and one specify block inserted before its
# last `endmodule`.  CORNER, SLEW (ns) and LOAD (pF) name the Liberty table point the
# delays come from; PATHS is a list of {from to rise fall} (ns, written %.4f), in order.
# char/run.tcl writes the file with it; scripts/vmodel.tcl rebuilds a delivered file with
# it to check that nothing else was added or changed.
proc ch::verilog_text {cell src corner slew load paths} {
    set sp "  // Delays (ns) from ${cell}_$corner.lib at input slew $slew ns, load $load pF\n"
    append sp "  // (char/run.tcl).  An output rises from CLK (evaluate) or a data input, falls from CLK.\n"
    append sp "  specify\n"
    foreach p $paths {
        lassign $p from to r f
        append sp "    ($from => $to) = ([format %.4f $r], [format %.4f $f]);\n"
    }
    append sp "  endspecify\n"
    set idx [string last endmodule $src]
    set v "// $cell functional model (cells/$cell.v) with specify delays, generated by char/run.tcl\n"
    append v [string range $src 0 [expr {$idx - 1}]] $sp [string range $src $idx end]
    return $v
}

# ---- netlist ---------------------------------------------------------------------
# Copies the cell netlist into the run folder: continuation lines joined, M-lines that
# call the kit's subcircuit models (sg13_*) turned into X-calls.  Returns the port list
# of .subckt $cell.
proc ch::prep_netlist {src dst cell} {
    set fh [open $src]; set txt [read $fh]; close $fh
    set lines {}
    foreach l [split [string map {"\r" ""} $txt] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set out {}
    set ports {}
    foreach l $lines {
        set w [string trim $l]
        if {[regexp -nocase {^m\S*\s} $w] && [regexp -nocase {\ssg13_\S+} $w]} {
            set l "X$w"
        }
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $w -> rest]} {
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
        }
        lappend out $l
    }
    if {$ports eq ""} { ch::die "$src has no .subckt $cell" }
    set fh [open $dst w]; puts $fh [join $out \n]; close $fh
    return $ports
}

# instance line: X$name with nodes mapped by pin name (missing pins -> error)
proc ch::inst {name cell ports map} {
    set nodes {}
    foreach p $ports {
        set k [string toupper $p]
        set hit ""
        dict for {pin node} $map { if {[string toupper $pin] eq $k} { set hit $node } }
        if {$hit eq ""} { ch::die "port $p of $cell is not connected (netlist ports: $ports)" }
        lappend nodes $hit
    }
    return "X$name [join $nodes] $cell"
}

# ---- stimulus ---------------------------------------------------------------------
# tanh edge: v = V/2 (1 + tanh((t - t50)/tau)), 20-80 % time = 2 atanh(0.6) tau.
proc ch::tau {slew} { return [expr {$slew / (2.0 * atanh(0.6))}] }
proc tcl::mathfunc::atanh {x} { return [expr {0.5 * log((1.0 + $x) / (1.0 - $x))}] }

# B-source expression: v0 + sum of edges {t50_ns slew_ns dir ?shift?}; dir +1 rise / -1 fall;
# shift is an extra expression (in ns) added to t50 (e.g. "-v(o1)").
proc ch::bexpr {v0 vdd edges} {
    set e [format %.6g $v0]
    foreach ed $edges {
        lassign $ed t s dir shift
        set tau [ch::tau $s]
        set tt [format %.9g [expr {$t * 1e-9}]]
        if {$shift ne ""} { set tt "($tt+($shift)*1e-9)" }
        set a [format %.6g [expr {$dir * $vdd / 2.0}]]
        append e "+$a*(1+tanh((time-$tt)/[format %.9g [expr {$tau * 1e-9}]]))"
    }
    return $e
}

# time (beyond t50) after which a tanh edge is within 0.1 % of its end value
proc ch::edge_span {s} { return [expr {$::MC(ev_edge_slews) * $s}] }

# ---- the worst over a vector set --------------------------------------------------
# Every worst-case entry is the LARGEST value over its set (char/README.md).  worst_into
# keeps, in the global arrays TABV and WHOV at KEY,I,J, the largest VAL given so far and
# the member WHO that gave it (the first of equal values); larger does the same for a
# scalar (variables VARV and WHOVAR in the caller; a value not above the start stays out).
proc ch::worst_into {tabv whov key i j val who} {
    upvar #0 $tabv T $whov W
    if {![info exists T($key,$i,$j)] || $val > $T($key,$i,$j)} {
        set T($key,$i,$j) $val
        set W($key,$i,$j) $who
    }
}
proc ch::larger {varv whovar val who} {
    upvar 1 $varv v $whovar w
    if {$val > $v} { set v $val; set w $who }
}
# The record of worst members, OUT/CELL_<corner>.worst, beside the Liberty: for every
# table value the member of its vector set that gave it, so that -points replay can
# re-simulate every point on that member alone.  One Tcl list a line:
#   netlist SIGNATURE | points all|spec|replay | who KEY I {J MEMBER ...} | cap PIN RISE FALL

# (MEMBER: a vector number, {P K} a data pin's side, or for setup/hold {K VALUE}; a
# capacitance condition: {SIDE CLK} of a data pin, a vector of CLK)
proc ch::write_worst {file cell corner points res} {
    set t "# ${cell}_$corner.worst: the member of each vector set that gave each value of\n"
    append t "# ${cell}_$corner.lib (char/run.tcl -points $points; char/README.md, the record of worst members)\n"
    append t [list netlist [dict get $res netlist]] \n [list points $points] \n
    foreach k [lsort [dict keys [dict get $res who]]] {
        foreach i [lsort -integer [dict keys [dict get $res who $k]]] {
            set jv [dict get $res who $k $i]
            set l {}
            foreach j [lsort -integer [dict keys $jv]] { lappend l $j [dict get $jv $j] }
            append t [list who $k $i $l] \n
        }
    }
    if {[dict exists $res capwho]} {
        dict for {p rf} [dict get $res capwho] { append t [list cap $p {*}$rf] \n }
    }

    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}
# the record as a dict: netlist, points, who KEY -> I -> J -> MEMBER, cap PIN -> {RISE FALL};
# an unparsed line is an error
proc ch::read_worst {file} {
    if {![file readable $file]} { error "no record of worst members $file" }
    set fh [open $file]; set txt [read $fh]; close $fh
    set r [dict create who {} cap {}]
    set n 0
    foreach l [split $txt \n] {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {[catch {llength $l}]} { error "$file:$n: not a Tcl list" }
        switch -- [lindex $l 0] {
            netlist - points { if {[llength $l] != 2} { error "$file:$n: [lindex $l 0] needs one value" }; dict set r {*}$l }
            who {
                if {[llength $l] != 4 || [llength [lindex $l 3]] % 2} { error "$file:$n: who KEY I {J MEMBER ...} expected" }
                foreach {j m} [lindex $l 3] { dict set r who [lindex $l 1] [lindex $l 2] $j $m }
            }
            cap { if {[llength $l] != 4} { error "$file:$n: cap PIN RISE FALL expected" }; dict set r cap [lindex $l 1] [lrange $l 2 3] }

            default { error "$file:$n: unknown line '[lindex $l 0]'" }
        }
    }
    foreach k {netlist points} { if {![dict exists $r $k]} { error "$file: no $k line" } }
    return $r
}
# The signature of a netlist (what a result was simulated on): md5 of its statements with
# continuation lines joined, comments dropped, each capacitor as "C node node value" with
# its two nodes sorted and without its name, and the statements sorted.  Magic writes the
# same extraction with its coupling capacitors in another order and numbering from run to
# run; the signature is the same for the same circuit.
proc ch::netsig {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set st {}
    foreach l [split $txt \n] {
        if {[string index $l 0] eq "+"} { lset st end "[lindex $st end] [string range $l 1 end]"; continue }
        lappend st $l
    }
    set out {}
    foreach l $st {
        set l [string trim [regsub -all {\s+} $l " "]]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $l -> a b v]} {
            set l "C [lsort [list $a $b]] $v"
        }
        lappend out $l
    }
    return [lindex [exec md5sum << [join [lsort $out] \n]] 0]
}

# ---- ngspice log ---------------------------------------------------------------------
# .meas lines "name = value ..." and "RES key v1 v2 ..." lines
proc ch::parse_log {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set r {}
    foreach l [split $txt \n] {
        if {[regexp {^(\S+)\s+=\s+([-+0-9.eE]+)} $l -> k v]} {
            dict set r $k $v
        } elseif {[regexp {^RES\s+(\S+)\s+(.*)$} $l -> k v]} {
            dict set r $k $v
        }
    }
    return $r
}

# ---- devices and dynamic nodes ------------------------------------------------------
# The MOS devices of .subckt CELL in a netlist prepared by prep_netlist (X-calls of the
# kit's sg13_* models): list of {name drain gate source bulk model}.
proc ch::devices {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set in 0; set devs {}
    foreach l [split $txt \n] {
        set w [string trim $l]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $w]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $w]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^x} $w]} continue
        set toks {}
        foreach t $w { if {[string first = $t] < 0} { lappend toks $t } }
        set model [lindex $toks end]
        if {![string match -nocase sg13_*mos* $model] || [llength $toks] < 6} continue
        lappend devs [list [lindex $toks 0] {*}[lrange $toks 1 4] [string tolower $model]]
    }
    return $devs
}
# Dynamic nodes: the drain of a PMOS whose gate is the clock and whose other side is the
# supply.  Returns a dict node -> 1 when a keeper (another PMOS from the supply, gate not
# the clock) holds it, 0 when nothing does.
proc ch::dynamic_nodes {devs clk vdd} {
    set dn {}
    foreach d $devs {
        lassign $d - dr g s - m
        if {![string match *pmos* $m] || ![string equal -nocase $g $clk]} continue
        foreach {a b} [list $dr $s $s $dr] {
            if {[string equal -nocase $b $vdd] && ![string equal -nocase $a $vdd]} { dict set dn $a 0 }
        }
    }
    foreach d $devs {
        lassign $d - dr g s - m
        if {![string match *pmos* $m] || [string equal -nocase $g $clk]} continue
        foreach {a b} [list $dr $s $s $dr] {
            if {[string equal -nocase $b $vdd] && [dict exists $dn $a]} { dict set dn $a 1 }
        }
    }
    return $dn
}
# Does an NMOS path connect node to the ground with the gates at vals (dict pin -> 0/1,
# the clock included)?  Gates that are not pins count as off.
proc ch::pulls_down {devs node vals vss} {
    set on {}
    dict for {p v} $vals { dict set on [string toupper $p] $v }
    set seen [list [string toupper $node]]; set todo [list [string toupper $node]]
    while {[llength $todo]} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {$n eq [string toupper $vss]} { return 1 }
        foreach d $devs {
            lassign $d - dr g s - m
            if {![string match *nmos* $m]} continue
            set g [string toupper $g]
            if {![dict exists $on $g] || ![dict get $on $g]} continue
            foreach {a b} [list [string toupper $dr] [string toupper $s] [string toupper $s] [string toupper $dr]] {
                if {$a eq $n && $b ni $seen} { lappend seen $b; lappend todo $b }
            }
        }
    }
    return 0
}

# ---- the ngspice session (pipe mode) --------------------------------------------------
# One ngspice a corner, started in the corner's run folder, fed commands on its standard
# input; every command batch ends with an echo that marks its end.  The whole transcript
# goes to ngspice.log.  ch::sp_cmd returns the "name = value" lines as a dict.
namespace eval ch { variable sp ""; variable nsync 0; variable log ""; variable cur; array set cur {} }
proc ch::sp_open {logfile} {
    variable sp; variable log
    set sp [open "|ngspice -p 2>@1" r+]
    fconfigure $sp -buffering line
    set log [open $logfile w]
}
proc ch::sp_cmd {text} {
    variable sp; variable nsync; variable log
    incr nsync
    puts $sp $text
    puts $sp "echo SYNC_$nsync"
    set r {}
    while {1} {
        if {[gets $sp l] < 0} { error "ngspice ended unexpectedly (see ngspice.log)" }
        if {$l eq "SYNC_$nsync"} break
        puts $log $l
        if {[regexp {^(\S+)\s+=\s+([-+0-9.eE]+)} $l -> k v]} { dict set r $k $v }
    }
    return $r
}
# ends the session; returns ngspice's CPU seconds (user + system, from /proc)
proc ch::sp_close {} {
    variable sp; variable log
    ch::sp_cmd "echo end"
    set cpu 0
    catch {
        set fh [open /proc/[lindex [pid $sp] 0]/stat]; set st [read $fh]; close $fh
        set st [string range $st [expr {[string last ")" $st] + 2}] end]
        set cpu [expr {([lindex $st 11] + [lindex $st 12]) / double([exec getconf CLK_TCK])}]
    }
    puts $sp quit
    catch {close $sp}
    close $log
    return $cpu
}

# ---- the one-instance circuit and its events ------------------------------------------
# Every input pin p is a B-source: its base level plus three tanh edges whose amplitude,
# 50 % time and tau (ns) sit on DC nodes p_<p>_{b,a1,t1,u1,..,a3,t3,u3}, so one circuit
# serves every event through alter.  A PWL source drives a dummy resistor; its corners,
# altered per event, put breakpoints across every input edge (time steps tied to the
# edges), and ngspice's own step control (MC(char_options)) takes the rest.
namespace eval ch { variable nbp 96 }
proc ch::circuit {file title corner cell ports ins clk outs vddpin vsspin} {
    global MC
    variable nbp
    lassign $MC(corner,$corner) lib vdd temp
    set t "* $title\n.lib cornerMOSlv.lib $lib\n.include cell.spice\n.temp $temp\n.option nomod\n"
    append t "Vdd vdd 0 $vdd\n"
    set bp {}
    for {set k 0} {$k < $nbp} {incr k} { lappend bp [expr {$k * 1e-9}] 0 }
    append t "Vbp bp 0 PWL([join $bp])\nRbp bp 0 1k\n"
    set map [dict create $vsspin 0 $vddpin vdd]
    foreach p [concat $ins [list $clk]] {
        set l [string tolower $p]
        foreach q {b a1 t1 u1 a2 t2 u2 a3 t3 u3} v {0 0 1000 1 0 1000 1 0 1000 1} { append t "Vp_${l}_$q p_${l}_$q 0 $v\n" }
        append t "Bi_$l i_$l 0 V=v(p_${l}_b)+v(p_${l}_a1)*(1+tanh((time*1e9-v(p_${l}_t1))/v(p_${l}_u1)))+v(p_${l}_a2)*(1+tanh((time*1e9-v(p_${l}_t2))/v(p_${l}_u2)))+v(p_${l}_a3)*(1+tanh((time*1e9-v(p_${l}_t3))/v(p_${l}_u3)))\n"
        dict set map $p i_$l
    }
    foreach o $outs { dict set map $o o_[string tolower $o] }
    append t "[ch::inst 1 $cell $ports $map]\n"
    foreach o $outs { append t "Co_[string tolower $o] o_[string tolower $o] 0 0.001p\n" }
    append t ".end\n"
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}
# alter one DC parameter source unless it already has the value
proc ch::setp {name v} {
    variable cur
    set v [format %.9g $v]
    if {[info exists cur($name)] && $cur($name) eq $v} { return "" }
    set cur($name) $v
    return "alter $name dc = $v\n"
}
# One event: levels (dict pin -> 0/1 at the start, every input and the clock), edges
# (list of {pin t50_ns slew_ns dir}, at most three a pin), the load of every output (pF),
# the end time and TMAX (ns), and meas commands (list of {name text}).  Returns the
# dict of measured values (a failed measurement is absent).
proc ch::event {vdd pins outs levels edges load tend tmax meas} {
    variable nbp
    variable cur
    set c ""
    foreach p $pins {
        set l [string tolower $p]
        set es [lsearch -all -inline -index 0 $edges $p]
        if {[llength $es] > 3} { error "more than three edges on $p" }
        append c [ch::setp vp_${l}_b [expr {[dict get $levels $p] * $vdd}]]
        foreach k {1 2 3} {
            set e [lindex $es [expr {$k - 1}]]
            if {$e eq ""} {
                append c [ch::setp vp_${l}_a$k 0]
            } else {
                lassign $e - t s dir
                append c [ch::setp vp_${l}_a$k [expr {$dir * $vdd / 2.0}]]
                append c [ch::setp vp_${l}_t$k $t]
                append c [ch::setp vp_${l}_u$k [ch::tau $s]]
            }
        }
    }
    set lv [format %.6g $load]
    foreach o $outs {
        set n co_[string tolower $o]
        if {![info exists cur($n)] || $cur($n) ne $lv} { append c "alter $n = ${lv}p\n"; set cur($n) $lv }
    }
    # breakpoints: at every input edge, its 50 % point plus these multiples of tau
    set bt {}
    foreach e $edges {
        lassign $e - t s
        set u [ch::tau $s]
        foreach k $::MC(char_bp_tau) {
            set x [expr {$t + $k * $u}]
            if {$x > 0 && $x < $tend} { lappend bt $x }
        }
    }
    set bt [lsort -real -unique $bt]
    set pts {0 0}; set last 0
    foreach x $bt { if {$x - $last > 1e-5} { lappend pts [format %.6e [expr {$x * 1e-9}]] [expr {[llength $pts] / 2 % 2}]; set last $x } }
    if {[llength $pts] / 2 > $nbp} { error "event needs [expr {[llength $pts] / 2}] breakpoints, more than $nbp" }
    set k 1
    while {[llength $pts] / 2 < $nbp} { lappend pts [format %.6e [expr {($tend + $k) * 1e-9}]] 0; incr k }
    append c "alter @vbp\[pwl\] = \[ [join $pts] \]\n"
    append c "tran [format %.4g [expr {min($tmax, 0.005)}]]n [format %.6g [expr {$tend + 0.02}]]n 0 [format %.4g $tmax]n\n"
    foreach m $meas { append c "meas tran [lindex $m 0] [lindex $m 1]\n" }
    append c "destroy all"
    return [ch::sp_cmd $c]
}
# DC operating point with the pins at levels; prints the supply and pin currents and the
# output voltages: dict i(vdd), i(bi_<pin>), v(o_<out>)
proc ch::dcop {vdd pins outs levels} {
    set c ""
    set pr {i(vdd)}
    foreach p $pins {
        set l [string tolower $p]
        append c [ch::setp vp_${l}_b [expr {[dict get $levels $p] * $vdd}]] [ch::setp vp_${l}_a1 0] [ch::setp vp_${l}_a2 0] [ch::setp vp_${l}_a3 0]
        lappend pr i(bi_$l)
    }
    foreach o $outs { lappend pr v(o_[string tolower $o]) }
    append c "op\n"
    foreach x $pr { append c "print $x\n" }
    append c "destroy all"
    return [ch::sp_cmd $c]
}
