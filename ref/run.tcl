#!/usr/bin/env tclsh
# ref/run.tcl: the static CMOS reference of a cell, for its report.
#   tclsh ref/run.tcl CELL ?-out DIR? ?-v FILE?   (DIR defaults to run/ref/CELL; FILE to
#                                              ref/CELL.v: tests plant a wrong one)
# ref/CELL.v holds the cell's function as static logic (module CELL_static, the cell's
# data inputs and outputs, cells/LIST).  Steps:
#   1. Yosys (ref/synth.tcl) maps it onto the kit's sg13g2_stdcell, typical Liberty, with
#      a delay-oriented ABC run (MC(ref_abc_delay_ps)) -> DIR/net.v, DIR/net.v.stat
#   2. the mapped netlist is simulated with iverilog (the kit cells' Liberty functions) for every
#      input vector against the registry's function of each output, computed here
#   3. OpenSTA (ref/sta.tcl) times it at every corner of MC(corners) (the kit's Liberty
#      MC(ref_kit_lib,<corner>)) and every load of MC(report_loads): every input an ideal
#      port of transition index_1[MC(spec_point) 0] of the kit's delay grid (the report's
#      slew), the worst path from any input to each output
# Writes DIR/ref.tcl, a Tcl dict: top netlist cells (type -> count) ncells area (um2,
# the kit Liberty's cell areas, Yosys stat -liberty) slew loads corners and
# delay,<corner>,<load>,<output> -> {ns startpoint}; prints one line a figure.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
set cell [lindex $argv 0]
check_cell_name $cell
set out $top/run/ref/$cell
set src $top/ref/$cell.v
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -out { set out [file normalize $v] }
        -v { set src [file normalize $v] }
        default { fail "usage: tclsh ref/run.tcl CELL ?-out DIR? ?-v FILE?" }
    }
}
kit_or_die
if {![file exists $src]} { fail "no static reference [file tail $src]" }
set info [cell_info $cell]
set ins [dict get $info inputs]
set outs [dict get $info output]
set fn [dict get $info function]
set rtop ${cell}_static
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
foreach c $MC(corners) {
    if {![info exists MC(ref_kit_lib,$c)]} { fail "no kit Liberty for corner $c (MC(ref_kit_lib,$c))" }
    if {![file exists $kit/lib/$MC(ref_kit_lib,$c).lib]} { fail "nokit: no $kit/lib/$MC(ref_kit_lib,$c).lib" }
}
file delete -force $out
file mkdir $out
set ::env(TMPDIR) /tmp   ;# ABC needs a short TMPDIR (or TERM set)

# ---- 1. synthesis ----
set ::env(REF_TOP) $rtop
set ::env(REF_V) $src
set ::env(REF_LIB) $kit/lib/$MC(ref_kit_lib,tt).lib
set ::env(REF_OUT) $out/net.v
set ::env(REF_D) $MC(ref_abc_delay_ps)
run_or_die [list yosys -q -l $out/synth.log -c $top/ref/synth.tcl] $out/yosys.out "yosys (ref/synth.tcl)"
set stat [read_file $out/net.v.stat]
if {![regexp {Chip area for module '[^']*':\s*([\d.]+)} $stat - area]} { fail "no area in [file tail $out]/net.v.stat" }
set cells {}
foreach {- n a t} [regexp -all -inline -line {^\s*(\d+)\s+([\d.]+)\s+(sg13g2_\w+)\s*$} $stat] { dict set cells $t $n }
set ncells 0
dict for {t n} $cells { incr ncells $n }
if {$ncells == 0} { fail "no kit cell in the mapped netlist ([file tail $out]/net.v.stat)" }

# ---- 2. function of the mapped netlist, every vector, against the registry ----
set n [llength $ins]
set tb "`timescale 1ns/1ps\nmodule tb;\n  reg \[[expr {$n-1}]:0\] v;\n  wire [join $outs {, }];\n"
append tb "  $rtop dut ([join [concat [lmap p $ins {string cat . $p (v\[[lsearch $ins $p]\])}] [lmap o $outs {string cat . $o ($o)}]] {, }]);\n"
append tb "  integer i;\n  initial begin\n    for (i = 0; i < [expr {1 << $n}]; i = i + 1) begin\n      v = i; #1;\n"
append tb "      \$display(\"V %0d[string repeat { %b} [llength $outs]]\", i, [join $outs {, }]);\n    end\n  end\nendmodule\n"
write_file $out/tb.v $tb
# the kit cells' functions from the kit Liberty (its `function` attributes), flattened by
# Yosys into plain Verilog (iverilog cannot read the kit's Verilog models' specify blocks)
run_or_die [list yosys -q -p "read_liberty -ignore_miss_func $kit/lib/$MC(ref_kit_lib,tt).lib; read_verilog $out/net.v; hierarchy -top $rtop; flatten; write_verilog -noattr $out/flat.v"] $out/flat.log "yosys (flatten the ref netlist)"
run_or_die [list iverilog -o $out/tb.vvp $out/tb.v $out/flat.v] $out/iverilog.log "iverilog (ref function)"
run_or_die [list vvp -n $out/tb.vvp] $out/vvp.log "vvp (ref function)"
set got {}
foreach {- i vals} [regexp -all -inline -line {^V (\d+) (.*)$} [read_file $out/vvp.log]] { dict set got $i $vals }
if {[dict size $got] != (1 << $n)} { fail "ref function: [dict size $got] of [expr {1 << $n}] vectors simulated" }
set nbad 0
for {set i 0} {$i < (1 << $n)} {incr i} {
    set want {}
    foreach o $outs {
        set e [dict get $fn $o]
        foreach p $ins { regsub -all "\\m$p\\M" $e [expr {($i >> [lsearch $ins $p]) & 1}] e }
        lappend want [expr {[expr $e] ? 1 : 0}]
    }
    if {[dict get $got $i] ne $want} {
        if {[incr nbad] == 1} { set first "vector $i ([join [lmap p $ins {string cat $p = [expr {($i >> [lsearch $ins $p]) & 1}]}] ,]): netlist [dict get $got $i], function $want" }
    }
}
if {$nbad} { fail "ref function: $nbad of [expr {1 << $n}] vectors wrong, first $first" }
puts "ref: $rtop mapped onto sg13g2_stdcell: $ncells cells, [format %.2f $area] um2; all [expr {1 << $n}] vectors equal cells/LIST's function"

# ---- 3. timing ----
# the report's slew: index_1[MC(spec_point) 0] of the kit's delay template (its typical Liberty)
source $top/scripts/liberty.tcl
set slew ""
foreach e [lib_flat [lib_parse [read_file $kit/lib/$MC(ref_kit_lib,tt).lib]]] {
    if {[string match "lu_table_template(TIMING_DELAY_7x7ds1)*" [lindex $e 0 end-1]] && [lindex $e 0 end] eq "index_1"} {
        set slew [lindex [lib_numbers [lindex $e 1]] [lindex $MC(spec_point) 0]]
    }
}
if {$slew eq ""} { fail "the kit Liberty has no TIMING_DELAY_7x7ds1 template" }
set res [dict create top $rtop netlist $out/net.v cells $cells ncells $ncells area $area slew $slew \
    loads $MC(report_loads) corners $MC(corners) outputs $outs]
foreach c $MC(corners) {
    foreach load $MC(report_loads) {
        set ::env(REF_LIB) $kit/lib/$MC(ref_kit_lib,$c).lib
        set ::env(REF_NET) $out/net.v
        set ::env(REF_SLEW) $slew
        set ::env(REF_LOAD) $load
        set ::env(REF_OUTS) $outs
        set log $out/sta_${c}_$load.log
        run_or_die [list sta -no_init -no_splash -exit $top/ref/sta.tcl] $log "OpenSTA (ref/sta.tcl, $c, $load pF)"
        set txt [read_file $log]
        if {[regexp -nocase -line {^.*(warning|error).*$} $txt w]} { fail "OpenSTA ($c, $load pF): $w" }
        foreach o $outs {
            if {![regexp -line "^REF_DELAY $o (\\S+) (\\S+)\$" $txt - d sp]} { fail "OpenSTA ($c, $load pF): no delay to $o" }
            dict set res delay,$c,$load,$o [list $d $sp]
            puts "ref: $c load $load pF slew $slew ns: worst $sp -> $o [format %.1f [expr {$d * 1000}]] ps"
        }
    }
}
write_file $out/ref.tcl $res
puts "ref: $out/ref.tcl"
