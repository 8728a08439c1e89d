# Test 8: bad input (an unknown cell, a cell whose .mag does not exist, a cell with no
# schematic, a broken .mag, a wrong corner) gives one clear error line and leaves committed files untouched.  Runs in a
# scratch copy of the committed tree so that the library's own files are never edited.
source [file join [file dirname [info script]] lib.tcl]
cd $top
set scratch $top/run/tests/badinput
file delete -force $scratch
file mkdir $scratch
# the files git tracks plus the new ones it does not ignore; a tracked file deleted in the
# work tree is not there to copy
foreach f [split [exec git ls-files -c -o --exclude-standard] \n] {
    if {![file isfile $f]} continue
    file mkdir [file dirname $scratch/$f]
    file copy $f $scratch/$f
}
set c [lindex $CELLS 0]
# cells that the scratch copy's list names but that lack a .mag / a schematic
set f [open $scratch/cells/LIST a]; puts $f "me_nomag_x1\nme_nosch_x1\nme_broken_x1"; close $f
file copy $scratch/cells/$c.mag $scratch/cells/me_nosch_x1.mag
# a broken .mag: the first 300 bytes of a real one, then garbage
write_file $scratch/cells/me_broken_x1.mag "[string range [read_file $scratch/cells/$c.mag] 0 299]\n<< garbage >>\nrect x y\n"
file copy $scratch/schematics/$c.sch $scratch/schematics/me_broken_x1.sch
proc digest {dir} {
    set out {}
    foreach f [lsort [exec find $dir -path $dir/run -prune -o -type f -print]] {
        lappend out $f [file size $f] [file mtime $f]
    }
    return $out
}
set before [digest $scratch]
set gitbefore [exec git status --porcelain]
cd $scratch
foreach {what cmd want} [list \
    "unknown cell"  {make -s cell C=me_nosuch_x1} {unknown cell} \
    "no .mag"       {make -s cell C=me_nomag_x1}  {no layout} \
    "no schematic"  {make -s cell C=me_nosch_x1}  {no schematic} \
    "char unknown"  {tclsh char/run.tcl me_nosuch_x1 -corners tt} {unknown cell} \
    "check unknown" {make -s check C=me_nosuch_x1} {unknown cell} \
    "broken .mag"   {make -s cell C=me_broken_x1} {me_broken_x1.mag} \
    "char corner"   [list tclsh char/run.tcl $c -corners nokit] {unknown corner} \
    "bench corner"  [list tclsh bench/run.tcl $c -corners nokit] {unknown corner} \
    "bench unknown" {tclsh bench/run.tcl me_nosuch_x1 -corners tt} {unknown cell} \
] {
    lassign [run {*}$cmd] rc out
    set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] {^make(\[\d+\])?: }]
    if {$rc == 0} {
        bad "$what: exit 0"
    } elseif {[llength $lines] != 1 || ![string match "error:*$want*" [lindex $lines 0]]} {
        bad "$what: want one line 'error: ...$want...', got: [join $lines { | }]"
    } else {
        ok "$what: [lindex $lines 0]"
    }
}
cd $top
if {[digest $scratch] ne $before} { bad "bad input changed files of the tree" } else { ok "the tree is untouched" }
if {[exec git status --porcelain] ne $gitbefore} { bad "the repository changed" }
finish "t8 bad input gives one clear error and touches nothing"
