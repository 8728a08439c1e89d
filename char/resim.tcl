#!/usr/bin/env tclsh
# char/resim.tcl: independent re-simulation of one Liberty arc.
#   tclsh char/resim.tcl CELL CORNER LIBFILE ?-netlist FILE? ?-out DIR?
# Re-simulates CLK->X rise (evaluate, rising_edge arc) at the middle table point
# (index_1[3], index_2[3]) with a separately built deck (PWL-sampled tanh clock edge,
# finer time step) and fails unless the simulated delay is within 5 % or 2 ps (the
# larger) of LIBFILE's cell_rise value.

source [file join [file dirname [info script]] lib.tcl]

if {[llength $argv] < 3} { ch::die "usage: tclsh char/resim.tcl CELL CORNER LIBFILE ?-netlist FILE? ?-out DIR?" }
lassign $argv cell corner libfile
set netlist ""
set outdir ""
foreach {k v} [lrange $argv 3 end] {
    if {$k eq "-netlist" && $v ne ""} { set netlist $v } elseif {$k eq "-out" && $v ne ""} { set outdir $v } else { ch::die "unknown option $k" }
}
ch::load_params
ch::check_kit
set cfg [ch::cell_cfg $cell]
if {![info exists MC(corner,$corner)]} { ch::die "unknown corner '$corner'" }
if {![file readable $libfile]} { ch::die "cannot read $libfile" }
set root $ch::root
set libfile [file normalize $libfile]
if {$netlist eq ""} {
    foreach f [list [file join [file dirname $libfile] $corner cell.spice] \
                   [file join $root run $cell char $corner cell.spice] \
                   [file join $root run $cell $cell.rcx.spice]] {
        if {[file readable $f]} { set netlist $f; break }
    }
}
if {$netlist eq "" || ![file readable $netlist]} { ch::die "missing netlist for $cell (pass -netlist FILE)" }
set netlist [file normalize $netlist]
set CK [dict get $cfg clock]; set XO [dict get $cfg output]; set INS [dict get $cfg inputs]

# ---- the Liberty value
set fh [open $libfile]; set txt [read $fh]; close $fh
if {[catch {ch::lib_parse $txt} top]} { ch::die "cannot parse $libfile: $top" }
set cg ""
foreach c [ch::lib_kids $top cell] { if {[lindex $c 1 0] eq $cell} { set cg $c } }
if {$cg eq ""} { ch::die "$libfile has no cell $cell" }
set tab ""
foreach p [ch::lib_kids $cg pin] {
    if {[lindex $p 1 0] ne $XO} continue
    foreach t [ch::lib_kids $p timing] {
        if {[ch::lib_attr $t related_pin] eq $CK && [ch::lib_attr $t timing_type] eq "rising_edge"} {
            set tab [lindex [ch::lib_kids $t cell_rise] 0]
        }
    }
}
if {$tab eq ""} { ch::die "$libfile: no cell_rise of a rising_edge arc $CK->$XO" }
lassign [ch::lib_table $tab] i1 i2 rows
set i [expr {[llength $i1] / 2}]; set j [expr {[llength $i2] / 2}]
set s [lindex $i1 $i]; set L [lindex $i2 $j]
set libval [lindex $rows $i $j]

# ---- independent deck
lassign $MC(corner,$corner) mos vdd temp
set d [expr {$outdir eq "" ? [file join $root run $cell resim $corner] : [file normalize $outdir]}]
file mkdir $d
file copy -force [ch::kit_spiceinit] [file join $d .spiceinit]
set ports [ch::prep_netlist $netlist [file join $d cell.spice] $cell]
# PWL samples of the tanh edge, 81 points over +-2.5 slews around the 50 % time
set tau [ch::tau $s]
set t50 [expr {3.0 * $s + 0.2}]
set pwl "0 0"
for {set k 0} {$k <= 80} {incr k} {
    set t [expr {$t50 - 2.5 * $s + 5.0 * $s * $k / 80.0}]
    set v [expr {$vdd / 2.0 * (1.0 + tanh(($t - $t50) / $tau))}]
    append pwl [format " %.6gn %.6g" $t $v]
}
set tend [expr {$t50 + 2.5 * $s + 1.0 + 100.0 * $L}]
append pwl [format " %.6gn %.6g" $tend $vdd]
set map [dict create VDD vdd VSS 0 $CK clk $XO x]
set t "* resim $cell $corner CLK->X rise, slew $s ns, load $L pF\n.lib cornerMOSlv.lib $mos\n.include cell.spice\n.temp $temp\n"
append t "Vdd vdd 0 $vdd\nVclk clk 0 PWL($pwl)\n"
foreach p $INS { dict set map $p [string tolower $p]; append t "V$p [string tolower $p] 0 $vdd\n" }
append t "[ch::inst 1 $cell $ports $map]\nCl x 0 ${L}p\n"
set vh [expr {$vdd / 2.0}]
append t ".meas tran dly TRIG v(clk) VAL=$vh RISE=1 TARG v(x) VAL=$vh RISE=1\n"
set tm [expr {max(0.001, min($s, 0.04 + 12.0 * $L) / 25.0)}]
append t ".control\nset num_threads=1\ntran [format %.6g $tm]n [format %.6g $tend]n 0 [format %.6g $tm]n\nquit\n.endc\n.end\n"
set fh [open [file join $d resim.cir] w]; puts -nonewline $fh $t; close $fh
catch {exec sh -c "cd '$d' && ngspice -b resim.cir > resim.log 2>&1"}
set R [ch::parse_log [file join $d resim.log]]
if {![dict exists $R dly]} { ch::die "ngspice gave no delay (see $d/resim.log)" }
set sim [expr {[dict get $R dly] * 1e9}]
set tol [expr {max(0.05 * $libval, 0.002)}]
set diff [expr {$sim - $libval}]
set msg [format "%s %s CLK->X rise at slew %s ns, load %s pF: simulated %.4f ns, Liberty %.4f ns (diff %+.4f, tol %.4f)" \
    $cell $corner $s $L $sim $libval $diff $tol]
if {abs($diff) <= $tol} {
    puts "RESIM PASS $msg"
    exit 0
}
puts "RESIM FAIL $msg"
exit 1
