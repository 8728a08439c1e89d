# Test 11: make release takes only the corners of MC(corners), each Liberty only when its
# header names its corner, and the Verilog only when its specify delays come from
# MC(spec_corner) and is cells/CELL.v plus char's specify block computing the paper's
# equations (scripts/vmodel.tcl), and only when the independent bench passes it (the release runs it at
# every point), and only a full characterisation of the extraction as it is now, with its
# record of worst members; otherwise one error line and nothing copied
# (tests/cases/release/).
# Each case runs in a scratch copy of the tree whose run/CELL/ holds the committed views
# as char/run.tcl and make cell would write them, changed as the case says.
source [file join [file dirname [info script]] lib.tcl]
cd $top
set base $top/run/tests/release
file delete -force $base
foreach f [lsort [glob tests/cases/release/*.case]] {
    set name [file rootname [file tail $f]]
    set k [dict merge [dict create verilog {} lib {} worst {}] [read_case $f]]
    set c [dict get $k cell]
    set s $base/$name
    scratch_tree $s
    file mkdir $s/run/$c/char
    file copy lef/$c.lef $s/run/$c/$c.lef
    # the extraction char simulated (t1 made it), which the release's bench simulates
    file copy run/$c/$c.$MC(char_view).spice $s/run/$c/$c.$MC(char_view).spice
    set v [read_file verilog/$c.v]
    if {[dict get $k verilog] ne ""} { set v [string map [dict get $k verilog] $v] }
    write_file $s/run/$c/char/$c.v $v
    foreach corner $MC(corners) {
        set t [read_file lib/${c}_$corner.lib]
        lassign [dict get $k lib] lc from to
        if {$lc eq $corner} { set t [string map [list $from $to] $t] }
        write_file $s/run/$c/char/${c}_$corner.lib $t
        # the record of worst members beside it (worst {CORNER FROM TO}: edited; FROM
        # "*": left out)
        set w [read_file lib/${c}_$corner.worst]
        lassign [dict get $k worst] wc from to
        if {$wc eq $corner && $from eq "*"} continue
        if {$wc eq $corner} { set w [string map [list $from $to] $w] }
        write_file $s/run/$c/char/${c}_$corner.worst $w
    }
    set before {}
    foreach g [glob -nocomplain $s/lib/* $s/verilog/* $s/lef/*] { lappend before $g [file mtime $g] [file size $g] }
    after 1100
    lassign [run make -s -C $s release C=$c] rc out
    set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] {^make(\[\d+\])?: }]
    set want [dict get $k expect]
    if {[string match error:* $want]} {
        set after {}
        foreach g [glob -nocomplain $s/lib/* $s/verilog/* $s/lef/*] { lappend after $g [file mtime $g] [file size $g] }
        if {$rc == 0 || [llength $lines] != 1 || ![string match $want [lindex $lines 0]]} {
            bad "release $name: want one line '$want', got rc=$rc: [join $lines { | }]"
        } elseif {$after ne $before} {
            bad "release $name: refused, but committed views changed"
        } else { ok "release $name refused: [lindex $lines 0]" }
    } elseif {$rc || ![string match $want [lindex $lines 0]]} {
        bad "release $name: want '$want', got rc=$rc: [join $lines { | }]"
    } else { ok "release $name: [llength $lines] views released" }
}
finish "t11 make release refuses foreign corners and Verilog, a Verilog model of another function, a Liberty of another netlist, of a replay run or without its record, and a Liberty the bench fails"
