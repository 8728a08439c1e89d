# Magic batch: plant a fault in a copy of a cell's .mag.
#   env FAULT_DIR (folder holding the copy), CELL, FAULT_BOX, one of
#     "layer x0 y0 x1 y1"                      erase one box of one layer (as before), or
#     {{erase|paint layer x0 y0 x1 y1} ...}    a list of edits, applied in order
#   (microns, cell coordinates; tests/cases/faults/CELL.tcl holds them).
# Prints one "fault: erased ..." or "fault: painted ..." line per edit; a malformed edit
# stops with one "error:" line and leaves the copy unsaved.
set dir $env(FAULT_DIR)
set cell $env(CELL)
set spec $env(FAULT_BOX)
proc die {msg} { puts "error: fault_mag: $msg"; quit -noprompt }
proc num {v} { return [expr {[string is double -strict $v]}] }
# the single-box form: five words, the first not an edit verb
if {[llength $spec] == 5 && [lindex $spec 0] ni {erase paint}} {
    set edits [list [concat erase $spec]]
} else {
    set edits $spec
}
if {![llength $edits]} { die "no edits in FAULT_BOX" }
foreach e $edits {
    if {[llength $e] != 6 || [lindex $e 0] ni {erase paint}} { die "bad edit {$e}: want {erase|paint layer x0 y0 x1 y1}" }
    lassign $e op layer x0 y0 x1 y1
    foreach v [list $x0 $y0 $x1 $y1] { if {![num $v]} { die "bad coordinate $v in {$e}" } }
    if {$x0 >= $x1 || $y0 >= $y1} { die "empty box in {$e}" }
    # Magic paints or erases an unknown layer without a Tcl error: ask the tech first
    if {[tech layers $layer] eq ""} { die "unknown layer $layer in {$e}" }
}
addpath $dir
load $cell -silent
foreach e $edits {
    lassign $e op layer x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    if {[catch {$op $layer} msg]} { die "$op $layer: $msg" }
    puts "fault: [expr {$op eq "erase" ? "erased" : "painted"}] $layer $x0 $y0 $x1 $y1"
}
save $dir/$cell.mag
quit -noprompt
