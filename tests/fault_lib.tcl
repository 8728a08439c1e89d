# Halve the CLK->X evaluate delay table (cell_rise of the rising_edge arc) in a copy of a
# Liberty file: a planted fault for the re-simulation check.
#   tclsh tests/fault_lib.tcl IN.lib OUT.lib
lassign $argv src dst
set f [open $src]; set lines [split [read $f] \n]; close $f
set out {}; set state 0; set done 0
foreach l $lines {
    if {$state == 0 && [regexp {timing_type\s*:\s*rising_edge} $l]} { set state 1 }
    if {$state == 1 && [regexp {^\s*cell_rise\s*\(} $l]} { set state 2 }
    if {$state == 2 && [regexp {^\s*values} $l]} { set state 3 }
    if {$state == 3} {
        if {[regexp {^\s*"} $l]} {
            set l [regsub -all {[-+]?\d+\.\d+(?:[eE][-+]?\d+)?} $l {[format %.6g [expr {&/2.0}]]}]
            set l [subst -novariables -nobackslashes $l]
            set done 1
        }
        if {[regexp {\);} $l]} { set state 4 }
    }
    lappend out $l
}
if {!$done} { puts "error: no rising_edge cell_rise table in $src"; exit 1 }
set f [open $dst w]; puts -nonewline $f [join $out \n]; close $f
puts "halved the rising_edge cell_rise table into $dst"
