# Test 8: bad input (an unknown cell, a cell whose .mag does not exist, a cell with no
# schematic, a wrong corner, and the broken layouts of tests/cases/badinput/: a .mag that
# Magic cannot read, a pin of the schematic or of cells/LIST with no port in the layout,
# a Magic DRC error with the old switch MC_FAULT_NO_MAGIC_DRC=1 in the environment)
# gives exactly one line, `error: ...` naming the problem, and leaves committed files
# untouched.  Runs in a scratch copy of the committed tree so that the library's own files
# are never edited.
source [file join [file dirname [info script]] lib.tcl]
cd $top
set scratch $top/run/tests/badinput
scratch_tree $scratch
set c [lindex $CELLS 0]
# cells that the scratch copy's list names but that lack a .mag / a schematic
set f [open $scratch/cells/LIST a]; puts $f "me_nomag_x1\nme_nosch_x1"; close $f
file copy $scratch/cells/$c.mag $scratch/cells/me_nosch_x1.mag
# the broken layouts of tests/cases/badinput/ (README.md there): each case is a new cell
# me_NAME_x1 of the copy, its .mag a committed one edited, its schematic the same
proc edit_mag {lines op} {
    switch -- [lindex $op 0] {
        truncate { return [lrange $lines 0 [lindex $op 1]-1] }
        sub {
            set i [lsearch -regexp $lines [lindex $op 1]]
            if {$i < 0} { error "no line matches [lindex $op 1]" }
            return [lreplace $lines $i $i [regsub [lindex $op 1] [lindex $lines $i] [lindex $op 2]]]
        }
        delete {
            set i [lsearch -regexp $lines [lindex $op 1]]
            if {$i < 0} { error "no line matches [lindex $op 1]" }
            return [lreplace $lines $i [expr {$i + [lindex $op 2] - 1}]]
        }
        default { error "unknown edit '$op'" }
    }
}
set cases {}
foreach f [lsort [glob $top/tests/cases/badinput/*.case]] {
    set name [file rootname [file tail $f]]
    # the case file is a Tcl dict, its # lines comments
    set k [dict merge {registry {} env {}} [join [lsearch -all -inline -not -regexp [split [read_file $f] \n] {^\s*#}] \n]]
    set bc me_${name}_x1
    if {[catch {
        set lines [split [read_file $scratch/cells/[dict get $k cell].mag] \n]
        foreach op [dict get $k edit] { set lines [edit_mag $lines $op] }
        write_file $scratch/cells/$bc.mag [join $lines \n]
        file copy $scratch/schematics/[dict get $k cell].sch $scratch/schematics/$bc.sch
        set entry [dict merge [cell_info [dict get $k cell]] [dict get $k registry]]
        set fh [open $scratch/cells/LIST a]; puts $fh "$bc  $entry"; close $fh
        set envs [lmap {n v} [dict get $k env] { string cat $n = $v }]
        lappend cases "case $name" [list env {*}$envs make -s cell C=$bc] [string map [list %C $bc] [dict get $k want]]
    } msg]} { bad "case $name: $msg" }
}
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
    "unknown cell"  {make -s cell C=me_nosuch_x1} {*unknown cell*} \
    "no .mag"       {make -s cell C=me_nomag_x1}  {*no layout*} \
    "no schematic"  {make -s cell C=me_nosch_x1}  {*no schematic*} \
    "char unknown"  {tclsh char/run.tcl me_nosuch_x1 -corners tt} {*unknown cell*} \
    "check unknown" {make -s check C=me_nosuch_x1} {*unknown cell*} \
    "char corner"   [list tclsh char/run.tcl $c -corners nokit] {*unknown corner*} \
    "bench corner"  [list tclsh bench/run.tcl $c -corners nokit] {*unknown corner*} \
    "bench unknown" {tclsh bench/run.tcl me_nosuch_x1 -corners tt} {*unknown cell*} \
    "func unknown"  {tclsh func/run.tcl me_nosuch_x1 -corners tt} {*unknown cell*} \
    "func corner"   [list tclsh func/run.tcl $c -corners nokit] {*unknown corner*} \
    "func no equation" {tclsh func/run.tcl me_nomag_x1 -corners tt} {no equation proc for me_nomag_x1*} \
    "make die"      {make -s die} {*not built yet (UNMET.md row 7)} \
    "make corners"  {make -s corners} {*not built yet (UNMET.md row 8)} \
    "block bk32"    {make -s block TREE=bk32} {*not built yet (UNMET.md row 6)} \
    "MC_JOBS"       [list env MC_JOBS=0 tclsh char/run.tcl $c -corners tt] {MC_JOBS='0' is not a positive integer*} \
    {*}$cases \
] {
    lassign [run {*}$cmd] rc out
    set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] {^make(\[\d+\])?: }]
    if {$rc == 0} {
        bad "$what: exit 0"
    } elseif {[llength $lines] != 1 || ![string match "error: $want" [lindex $lines 0]]} {
        bad "$what: want one line 'error: $want', got: [join $lines { | }]"
    } else {
        ok "$what: [lindex $lines 0]"
    }
}
cd $top
if {[digest $scratch] ne $before} { bad "bad input changed files of the tree" } else { ok "the tree is untouched" }
if {[exec git status --porcelain] ne $gitbefore} { bad "the repository changed" }
finish "t8 bad input gives one clear error and touches nothing"
