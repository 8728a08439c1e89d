#!/usr/bin/env tclsh
# Committed Liberty and Verilog views against what they must equal.
#   tclsh scripts/libcmp.tcl A.lib B.lib
#       Liberty A (committed) against B (regenerated): the same groups and attributes in
#       the same order, the same text around the numbers, and every number of B within
#       MC(libcmp_tol) % of A's, or within MC(libcmp_floor_ns) in timing tables
#       (cell_rise .. fall_constraint, their index_1/index_2 included).
#       Last line: LIBCMP PASS/FAIL.
#   tclsh scripts/libcmp.tcl -subset A.lib B.lib
#       the same for a B written by char/run.tcl -points spec: its tables at some of A's
#       index points (compared there), no max_capacitance.
#   tclsh scripts/libcmp.tcl -specify CELL.v LIBDIR CELL
#       the specify delays of CELL.v equal (%.4f) LIBDIR/CELL_<corner>.lib at the corner
#       and the table point named in CELL.v's comment: (CLK => X) = (CLK->X rising_edge
#       cell_rise, CLK->X falling_edge cell_fall); (P => X) = (P->X combinational
#       cell_rise, CLK->X falling_edge cell_fall).  Last line: SPECIFY PASS/FAIL.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
source $top/scripts/liberty.tcl

proc lib_read {f} {
    if {![file readable $f]} { fail "libcmp: cannot read $f" }
    if {[catch {lib_parse [read_file $f]} t]} { fail "libcmp: $f: [regsub -all {\s+} $t { }]" }
    return $t
}
# "" when A and B agree, else the first difference
proc libcmp {a b} {
    global MC
    set timing_tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
    set fa [lib_flat [lib_read $a]]
    set fb [lib_flat [lib_read $b]]
    if {[llength $fa] != [llength $fb]} { return "[llength $fa] entries against [llength $fb]" }
    foreach ea $fa eb $fb {
        lassign $ea pa va; lassign $eb pb vb
        if {$pa ne $pb} { return "structure differs at [join $pa /] / [join $pb /]" }
        set na [lib_numbers $va]; set nb [lib_numbers $vb]
        regsub -all {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $va # ta
        regsub -all {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $vb # tb
        if {$ta ne $tb || [llength $na] != [llength $nb]} { return "[join $pa /]: '$va' against '$vb'" }
        set timing 0
        foreach g $pa { if {[regexp {^(\w+)\(} $g - gn] && $gn in $timing_tables} { set timing 1 } }
        foreach x $na y $nb {
            incr ::nnum
            set tol [expr {$MC(libcmp_tol) / 100.0 * abs($x)}]
            if {$timing && $tol < $MC(libcmp_floor_ns)} { set tol $MC(libcmp_floor_ns) }
            if {abs($x - $y) > $tol + 1e-12} { return "[join $pa /]: $x against $y (tolerance $tol)" }
        }
    }
    return ""
}
# -subset: B (char/run.tcl -points spec) holds every table at some of A's index points
# only, with its own index_1/index_2, and no max_capacitance.  Every other entry must be
# A's, in A's order (group numbers aside: B lacks A's max_capacitance attributes), and
# every number of B within the tolerance of A's at the same index point.  "" or the first
# difference.
proc libcmp_subset {a b} {
    global MC
    set timing_tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
    foreach f [list $a $b] side {A B} {
        set plain($side) {}
        foreach e [lib_flat [lib_read $f]] {
            lassign $e path v
            set path [lmap g $path {regsub {#\d+$} $g {}}]
            set k [lindex $path end]
            if {$k in {index_1 index_2 values} && [regexp {^\w+\(\w+\)$} [lindex $path end-1]] && ![string match *_template(* [lindex $path end-1]]} {
                set tp [join [lrange $path 0 end-1] /]
                # tables are keyed by their path and their place among equal paths
                if {$k eq "index_1"} { incr seen($side,$tp); lappend order($side) [list $tp $seen($side,$tp)] }
                dict set tab($side) [list $tp $seen($side,$tp)] $k [lib_numbers $v]
                continue
            }
            if {$side eq "A" && $k in {max_capacitance default_max_capacitance}} continue
            lappend plain($side) [list [join $path /] $v]
        }
    }
    if {[llength $plain(A)] != [llength $plain(B)]} { return "[llength $plain(A)] entries (tables and max_capacitance aside) against [llength $plain(B)]" }
    foreach ea $plain(A) eb $plain(B) {
        lassign $ea pa va; lassign $eb pb vb
        if {$pa ne $pb} { return "structure differs at $pa / $pb" }
        set na [lib_numbers $va]; set nb [lib_numbers $vb]
        if {[llength $na] != [llength $nb]} { return "$pa: '$va' against '$vb'" }
        foreach x $na y $nb {
            incr ::nnum
            if {abs($x - $y) > $MC(libcmp_tol) / 100.0 * abs($x) + 1e-12} { return "$pa: $x against $y" }
        }
    }
    if {$order(A) ne $order(B)} { return "the tables differ: [llength $order(A)] against [llength $order(B)], or in order" }
    foreach key $order(B) {
        set tb [dict get $tab(B) $key]; set ta [dict get $tab(A) $key]
        set timing [expr {[regexp {(\w+)\(\w+\)$} [lindex $key 0] - gn] && $gn in $timing_tables}]
        set tA [list [dict get $ta index_1] [dict get $ta index_2] [dict get $ta values]]
        set n2 [llength [dict get $tb index_2]]
        set r 0
        foreach x [dict get $tb index_1] {
            set c 0
            foreach y [dict get $tb index_2] {
                set vb [lindex [dict get $tb values] [expr {$r * $n2 + $c}]]
                if {[catch {lib_at $tA $x $y} va]} { return "[lindex $key 0]: ($x, $y) is not a point of the committed table" }
                incr ::nnum
                set tol [expr {$MC(libcmp_tol) / 100.0 * abs($va)}]
                if {$timing && $tol < $MC(libcmp_floor_ns)} { set tol $MC(libcmp_floor_ns) }
                if {abs($va - $vb) > $tol + 1e-12} { return "[lindex $key 0] at ($x, $y): $va against $vb (tolerance $tol)" }
                incr c
            }
            incr r
        }
    }
    return ""
}
# the specify paths of a Verilog file against the Liberty: {bad-messages all-lines}
proc specify_check {vfile libdir c} {
    if {![file readable $vfile]} { fail "libcmp: cannot read $vfile" }
    set v [read_file $vfile]
    if {![regexp {from (\S+)_(\w+)\.lib at input slew ([\d.]+) ns, load ([\d.]+) pF} $v - vc vcorner slew load]} {
        return [list [list "$vfile names no Liberty table point"] {}]
    }
    set lib [lib_read [file join $libdir ${c}_$vcorner.lib]]
    set specs [regexp -all -inline {\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([\d.]+),\s*([\d.]+)\)} $v]
    if {$specs eq ""} { return [list [list "$vfile has no specify paths"] {}] }
    # the clock is the pin with a rising_edge arc to the output
    set clk ""
    foreach {- from to r f} $specs {
        if {![catch {lib_table $lib $c $to $from rising_edge cell_rise}]} { set clk $from }
    }
    set bad {}; set out {}
    foreach {- from to r f} $specs {
        if {[catch {
            set type [expr {$from eq $clk ? "rising_edge" : "combinational"}]
            set wr [lib_at [lib_table $lib $c $to $from $type cell_rise] $slew $load]
            set wf [lib_at [lib_table $lib $c $to $clk falling_edge cell_fall] $slew $load]
        } e]} { lappend bad "specify $from=>$to: $e"; lappend out [lindex $bad end]; continue }
        if {[format %.4f $wr] ne $r || [format %.4f $wf] ne $f} {
            lappend bad "specify ($from => $to) = ($r, $f), Liberty has ([format %.4f $wr], [format %.4f $wf])"
            lappend out [lindex $bad end]
        } else { lappend out "specify ($from => $to) = ($r, $f) equals the Liberty" }
    }
    return [list $bad $out]
}

if {[lindex $argv 0] eq "-specify"} {
    if {[llength $argv] != 4} { fail "usage: tclsh scripts/libcmp.tcl -specify CELL.v LIBDIR CELL" }
    lassign $argv - vfile libdir c
    lassign [specify_check $vfile $libdir $c] bad lines
    foreach l $lines { puts "  $l" }
    if {[llength $bad]} { puts "SPECIFY FAIL $c: [file tail $vfile]: [lindex $bad 0]"; exit 1 }
    puts "SPECIFY PASS $c: [llength $lines] specify paths of [file tail $vfile] equal the Liberty"
    exit 0
}
set subset [expr {[lindex $argv 0] eq "-subset"}]
if {$subset} { set argv [lrange $argv 1 end] }
if {[llength $argv] != 2} { fail "usage: tclsh scripts/libcmp.tcl ?-subset? A.lib B.lib | -specify CELL.v LIBDIR CELL" }
lassign $argv a b
set nnum 0
set d [expr {$subset ? [libcmp_subset $a $b] : [libcmp $a $b]}]
if {$d ne ""} { puts "LIBCMP FAIL $a against $b: $d"; exit 1 }
puts "LIBCMP PASS $a against $b: $nnum numbers within $MC(libcmp_tol) % (or $MC(libcmp_floor_ns) ns in timing tables)"
