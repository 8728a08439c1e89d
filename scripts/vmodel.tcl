#!/usr/bin/env tclsh
# The delivered Verilog model of a cell (verilog/CELL.v, the file a user simulates)
# against what it must be:
#   tclsh scripts/vmodel.tcl CELL FILE.v ?-source SRC.v? ?-out DIR?
# Two checks, each run whatever the other gives:
#   structure   FILE.v is SRC.v (default cells/CELL.v, the model t2 checks against the
#               extraction) plus exactly what char/run.tcl write_verilog adds: its header
#               line and one specify block before the last `endmodule`, with the paths of
#               char/lib.tcl ch::specify_arcs in that order, the corner MC(spec_corner) and
#               the kit grid's slew and load at MC(spec_point).  The file is rebuilt with
#               ch::verilog_text from SRC.v and the delays read from FILE.v, and must equal
#               FILE.v byte for byte (the delays themselves: scripts/libcmp.tcl -specify).
#   simulation  FILE.v itself, compiled with `iverilog -gspecify` (as char/run.tcl compiles
#               it) under a testbench (vm::testbench) that takes every input vector through
#               the clock protocol: CLK low (precharge), the vector's inputs set, CLK high
#               (evaluate), CLK low again.  In both precharge samples every output must be
#               0; in evaluate each must equal the paper's equations for that vector
#               (func/equations.tcl, the proc eq::CELLS maps the cell to), not SRC.v; and
#               no output may move other than rising in evaluate or falling in precharge.  A
#               testbench that does not compile, any compiler or simulator message, an
#               output line not of the testbench's form, a missing or repeated vector, or
#               a wrong number of vectors fails.
# One line a check ("  structure PASS: ...", "  simulation FAIL: ..."), then the last line:
# VMODEL PASS CELL: ... or VMODEL FAIL CELL: FILE.v: <the first difference of each failing
# check>.  DIR (default run/CELL/vmodel) holds the testbench and its output.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/char/lib.tcl
source $top/func/equations.tcl

namespace eval vm {
    variable phase_ns 10
}
# a line shortened for a message
proc vm::show {s} {
    set s [string trim $s]
    expr {[string length $s] > 110 ? "[string range $s 0 106]..." : $s}
}
# The testbench of cell CELL (its registry entry, cell_info): every input vector K in
# turn (K's bits on the inputs in registry order, the first input the most significant),
# each through CLK low with the inputs set, CLK high, CLK low, each phase vm::phase_ns
# long, sampling every output at the end of each phase, and watching every change of
# every output (one that goes to anything but 1 while the clock is high, or to anything
# but 0 while it is low, is wrong: a domino output only rises in evaluate and only falls
# in precharge); one line a vector
#   VEC <inputs, registry order> PRE <outputs> EVAL <outputs> POST <outputs> WRONG <outputs>
# (outputs in registry order, %b: 0, 1, x or z; WRONG: 1 for an output that moved wrongly
# during the vector's cycle), then END <number of vectors>.
proc vm::testbench {cell} {
    variable phase_ns
    set i [cell_info $cell]
    set ins [dict get $i inputs]
    set ck [dict get $i clock]
    set outs [dict get $i output]
    set n [llength $ins]
    set iv "\{[join $ins {, }]\}"
    set ov "\{[join $outs {, }]\}"
    set m [llength $outs]
    set conn [lmap p [concat $ins [list $ck] $outs] {set x ".$p\($p\)"}]
    set t "// vmodel testbench of $cell (scripts/vmodel.tcl vm::testbench)\n"
    append t "`timescale 1ns/1ps\n"
    append t "module vmodel_tb;\n"
    append t "  reg [join [concat $ins [list $ck]] {, }];\n"
    append t "  wire [join $outs {, }];\n"
    append t "  reg \[[expr {$m - 1}]:0\] pre, ev, post, moved;\n"
    append t "  integer k;\n"
    append t "  $cell dut ([join $conn {, }]);\n"
    # an output may only rise while the clock is high and only fall while it is low
    set b -1
    foreach o [lreverse $outs] {
        incr b
        append t "  always @($o) if ($ck === 1'b1 ? $o !== 1'b1 : $o !== 1'b0) moved\[$b\] = 1'b1;\n"
    }
    append t "  initial begin\n"
    append t "    $ck = 1'b0;\n"
    append t "    $iv = $n'd0;\n"
    append t "    #$phase_ns;\n"
    append t "    for (k = 0; k < [expr {1 << $n}]; k = k + 1) begin\n"
    append t "      moved = $m'd0;\n"
    append t "      $iv = k;\n"
    append t "      #$phase_ns pre = $ov;\n"
    append t "      $ck = 1'b1;\n"
    append t "      #$phase_ns ev = $ov;\n"
    append t "      $ck = 1'b0;\n"
    append t "      #$phase_ns post = $ov;\n"
    append t "      \$display(\"VEC %b PRE %b EVAL %b POST %b WRONG %b\", $iv, pre, ev, post, moved);\n"
    append t "    end\n"
    append t "    \$display(\"END %0d\", k);\n"
    append t "    \$finish(0);\n"
    append t "  end\n"
    append t "endmodule\n"
    return $t
}
# a path from the top of the tree when it is inside it
proc vm::rel {f} {
    set f [file normalize $f]
    expr {[string match $::top/* $f] ? [string range $f [string length $::top/] end] : $f}
}
# the structure check: "" or the first difference
proc vm::structure {cell file src} {
    global MC
    set got [read_file $file]
    set cfg [cell_info $cell]
    set grids [ch::kit_grids]
    lassign $MC(spec_point) si sj
    set slew [lindex [dict get $grids delay1] $si]
    set load [lindex [dict get $grids delay2] $sj]
    # the delays as FILE.v gives them, each path's first "(from => to) = (rise, fall)"
    set paths {}
    set miss {}
    foreach a [ch::specify_arcs $cfg] {
        lassign $a p o
        if {[regexp "\\($p => $o\\) = \\((\[^,()\]+), (\[^,()\]+)\\)" $got - r f] && [string is double -strict $r] && [string is double -strict $f]} {
            lappend paths [list $p $o $r $f]
        } else {
            lappend miss "($p => $o)"
            lappend paths [list $p $o 0 0]
        }
    }
    set want [ch::verilog_text $cell [read_file $src] $MC(spec_corner) $slew $load $paths]
    if {$got eq $want} { return "" }
    set what "[vm::rel $src] plus char/run.tcl's header line and specify block"
    if {[llength $miss]} { return "no specify path [join $miss {, }] = (rise, fall), where char/run.tcl writes one" }
    set gl [split $got \n]; set wl [split $want \n]
    for {set k 0} {$k < max([llength $gl], [llength $wl])} {incr k} {
        set g [lindex $gl $k]; set w [lindex $wl $k]
        if {$g ne $w} {
            if {$k >= [llength $gl]} { return "it ends at line $k, where $what goes on with '[vm::show $w]'" }
            if {$k >= [llength $wl]} { return "line [expr {$k + 1}] '[vm::show $g]' is more than $what" }
            set col 0
            while {[string index $g $col] eq [string index $w $col]} { incr col }
            set ws [expr {[string trim $g] eq [string trim $w] ? ", in white space" : ""}]
            return "line [expr {$k + 1}] (from column [expr {$col + 1}]$ws) reads '[vm::show $g]' where $what has '[vm::show $w]'"
        }
    }
    return "it differs from $what in its line ends or bytes"
}
# the simulation check: {problem-or-"" summary}
proc vm::simulate {cell file dir} {
    set i [cell_info $cell]
    set ins [dict get $i inputs]
    set outs [dict get $i output]
    set n [llength $ins]; set m [llength $outs]
    set nv [expr {1 << $n}]
    if {![dict exists $eq::CELLS $cell]} { return [list "no equation proc for $cell in func/equations.tcl" ""] }
    set eqp [dict get $eq::CELLS $cell]
    file delete -force $dir
    file mkdir $dir
    write_file $dir/tb.v [vm::testbench $cell]
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} { return [list "iverilog or vvp not on PATH" ""] }
    set rc [catch {exec iverilog -gspecify -s vmodel_tb -o $dir/tb.vvp $dir/tb.v $file 2>@1} msg]
    write_file $dir/iverilog.log $msg
    if {$rc} { return [list "does not compile with the testbench (iverilog -gspecify): [vm::show [lindex [split [string trim $msg] \n] 0]]" ""] }
    if {[string trim $msg] ne ""} { return [list "iverilog -gspecify says: [vm::show [lindex [split [string trim $msg] \n] 0]]" ""] }
    set rc [catch {exec vvp -n $dir/tb.vvp 2>@1} sim]
    write_file $dir/vvp.log $sim
    if {$rc} { return [list "vvp stopped: [vm::show [lindex [split [string trim $sim] \n] end]]" ""] }
    set seen {}
    set end ""
    set bad {}
    set nbad 0
    foreach l [split [string trimright $sim \n] \n] {
        if {[regexp "^VEC (\[01\]{$n}) PRE (\[01xz\]{$m}) EVAL (\[01xz\]{$m}) POST (\[01xz\]{$m}) WRONG (\[01\]{$m})\$" $l - v pre ev post mv]} {
            if {$end ne ""} { return [list "vvp: a vector after the END line: $l" ""] }
            if {[dict exists $seen $v]} { return [list "vvp: vector $v given twice" ""] }
            dict set seen $v 1
            set vals {}
            foreach p $ins b [split $v ""] { dict set vals $p $b }
            set exp [$eqp $vals]
            set wrong {}
            set k -1
            foreach o $outs {
                incr k
                set e [dict get $exp $o]
                if {[string index $pre $k] ne "0"} { lappend wrong "$o [string index $pre $k] in precharge before evaluate (must be 0)" }
                if {[string index $ev $k] ne $e} { lappend wrong "$o [string index $ev $k] in evaluate, the equations give $e" }
                if {[string index $post $k] ne "0"} { lappend wrong "$o [string index $post $k] in precharge after evaluate (must be 0)" }
                if {[string index $mv $k] ne "0"} { lappend wrong "$o moved other than rising in evaluate or falling in precharge" }
            }
            if {[llength $wrong]} {
                incr nbad
                if {$bad eq ""} {
                    set bad "vector [join [lmap p $ins b [split $v ""] {set x $p=$b}] { }]: [join $wrong {; }]"
                }
            }
        } elseif {[regexp {^END (\d+)$} $l - end]} {
        } else {
            return [list "vvp: an output line not of the testbench's form: '[vm::show $l]'" ""]
        }
    }
    if {$end eq ""} { return [list "vvp: no END line (the testbench did not finish)" ""] }
    if {$end != $nv || [dict size $seen] != $nv} {
        return [list "vvp: [dict size $seen] distinct vectors (END $end) of $nv" ""]
    }
    if {$nbad} {
        return [list "$nbad of $nv vectors wrong under iverilog -gspecify (against the equations, $eqp, and the clock protocol); first $bad" ""]
    }
    return [list "" "$nv vectors x $m outputs under iverilog -gspecify: 0 in precharge before and after evaluate, the equations ($eqp) in evaluate, rising only in evaluate and falling only in precharge"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh scripts/vmodel.tcl CELL FILE.v ?-source SRC.v? ?-out DIR?"
    if {[llength $argv] < 2 || [llength $argv] % 2} { fail $usage }
    lassign $argv cell file
    check_cell_name $cell
    kit_or_die
    set src $top/cells/$cell.v
    set dir $top/run/$cell/vmodel
    foreach {k v} [lrange $argv 2 end] {
        switch -- $k {
            -source { set src $v }
            -out { set dir $v }
            default { fail $usage }
        }
    }
    foreach f [list $file $src] { if {![file readable $f]} { fail "cannot read $f" } }
    set fails {}
    set s [vm::structure $cell $file $src]
    if {$s eq ""} {
        puts "  structure PASS: [vm::rel $file] is [vm::rel $src] plus char/run.tcl's header line and specify block ([llength [ch::specify_arcs [cell_info $cell]]] paths)"
    } else {
        puts "  structure FAIL: $s"
        lappend fails "structure: $s"
    }
    lassign [vm::simulate $cell $file $dir] p summary
    if {$p eq ""} {
        puts "  simulation PASS: $summary"
    } else {
        puts "  simulation FAIL: $p"
        lappend fails "simulation: $p"
    }
    if {[llength $fails]} { puts "VMODEL FAIL $cell: [vm::rel $file]: [join $fails {; }]"; exit 1 }
    puts "VMODEL PASS $cell: [vm::rel $file] is [vm::rel $src] plus char's header and specify block; $summary"
}
