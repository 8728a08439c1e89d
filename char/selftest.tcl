#!/usr/bin/env tclsh
# char/selftest.tcl: checks that char/resim.tcl accepts a Liberty file and rejects a
# copy whose CLK->X cell_rise table is halved.
#   tclsh char/selftest.tcl CELL CORNER LIBFILE ?-netlist FILE?
# The halved copy goes to run/CELL/resim/<corner>_halved.lib.
set here [file dirname [info script]]
source [file join $here lib.tcl]
if {[llength $argv] < 3} { ch::die "usage: tclsh char/selftest.tcl CELL CORNER LIBFILE ?-netlist FILE?" }
lassign $argv cell corner lib
set extra [lrange $argv 3 end]
if {![file readable $lib]} { ch::die "cannot read $lib" }
set fh [open $lib]; set txt [read $fh]; close $fh
set a [string first "timing_type : rising_edge;" $txt]
set b [string first "values (" $txt $a]
set c [string first ");" $txt $b]
if {$a < 0 || $b < 0 || $c < 0} { ch::die "$lib has no rising_edge cell_rise table" }
set blk [string range $txt $b $c]
set half [regsub -all {[0-9]+\.[0-9]+(?:e-?[0-9]+)?} $blk {[format %.6g [expr {\0 / 2.0}]]}]
set half [subst -novariables -nobackslashes $half]
set d [file join $ch::root run $cell resim]
file mkdir $d
set hf [file join $d ${corner}_halved.lib]
set fh [open $hf w]; puts -nonewline $fh "[string range $txt 0 [expr {$b - 1}]]$half[string range $txt [expr {$c + 1}] end]"; close $fh
set ok 1
set rs [file join $here resim.tcl]
if {[catch {exec tclsh $rs $cell $corner $lib {*}$extra} out]} { set ok 0 }
puts "original: $out"
if {![catch {exec tclsh $rs $cell $corner $hf {*}$extra} out]} { set ok 0 }
puts "halved:   $out"
if {$ok} { puts "SELFTEST PASS resim accepts $lib and rejects the halved copy"; exit 0 }
puts "SELFTEST FAIL"
exit 1
