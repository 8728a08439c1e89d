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
proc ch::edge_span {s} { return [expr {2.5 * $s}] }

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
