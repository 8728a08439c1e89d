# Test 3: view consistency.
#   - the committed LEF equals the regenerated one (t1), and its pins sit on their GDS shapes;
#   - each committed Liberty figure, at every point of every table and every attribute,
#     is within 1 % (or 0.5 ps in timing tables) of the regenerated one (t2: the full
#     characterisation, or for a cell of more than MC(test_full_inputs) data inputs
#     -points replay, every point on the member the committed record of worst members
#     names), with the same structure (scripts/libcmp.tcl);
#   - the committed Liberty, its record of worst members (lib/CELL_<corner>.worst) and the
#     netlist t2 simulated are of one netlist (char/lib.tcl ch::netsig);
#   - the planted single-number cases (tests/fixtures/c-libpoint: one committed number
#     times a factor; tests/fixtures/c-minmax: one table point set to the value of the
#     vector that gives the LEAST there; each also from ../shared/cases/ when it is
#     there; tests/cases/libpoint: the project's own rows, other entry kinds and a
#     factor 1 control): a copy of the committed Liberty with that one edit (bench/libfault.tcl
#     point) against the regenerated one must give the expected verdict, a FAIL naming
#     the planted entry;
#   - the delivered Verilog model verilog/CELL.v of every released cell: its specify delays
#     equal the committed Liberty's at the table point named in the file (scripts/libcmp.tcl
#     -specify); it is cells/CELL.v (the model t2 checks against the extraction) plus
#     exactly char/run.tcl's header line and specify block, byte for byte; and the file
#     itself under iverilog -gspecify takes every input vector through the clock protocol
#     with every output 0 in precharge and the paper's equations (func/equations.tcl) in
#     evaluate (scripts/vmodel.tcl);
#   - the delivered-model cases (tests/fixtures/c-vmodel, also from ../shared/cases/ when it
#     is there, and tests/cases/vmodel: the project's own rows): a copy of the committed
#     files with one text edit, through the same three checks, must give the expected
#     verdict, a FAIL naming the file and what differs.
# The boundary cases of each of these checks are in t9_gates; the independent
# re-simulation of the Liberty is t10_bench.
#   tclsh tests/t3_views.tcl ?-only vmodel?
# -only vmodel: the delivered Verilog models and their cases alone (they need no t1 or t2
# output: the committed Liberty, cells/ and the kit's grid only).
source [file join [file dirname [info script]] lib.tcl]
source $top/char/lib.tcl
cd $top
set only ""
if {$argv ne ""} {
    if {$argv ne "-only vmodel"} { puts "usage: tclsh tests/t3_views.tcl ?-only vmodel?"; exit 2 }
    set only vmodel
}
set base $top/run/tests/t3
file delete -force $base
file mkdir $base

# ---- the delivered Verilog models
# the checks of a delivered model VFILE of cell C whose source model is SRC (run folder
# DIR): a dict check -> {PASS|FAIL line} for specify (scripts/libcmp.tcl -specify against
# the committed Liberty), structure and simulation (scripts/vmodel.tcl), each a FAIL when
# its verdict line is missing
proc vmodel_checks {c vfile src dir} {
    lassign [run tclsh scripts/libcmp.tcl -specify $vfile lib $c] rc out
    set l [lsearch -inline -regexp [split $out \n] {^SPECIFY (PASS|FAIL) }]
    set r [dict create specify [list [expr {$rc == 0 && [string match "SPECIFY PASS*" $l] ? "PASS" : "FAIL"}] [expr {$l eq "" ? [lastline $out] : $l}]]]
    lassign [run tclsh scripts/vmodel.tcl $c $vfile -source $src -out $dir] rc out
    set lines [split $out \n]
    foreach k {structure simulation} {
        set l [lsearch -inline -regexp $lines "^  $k (PASS|FAIL): "]
        if {$l eq ""} {
            dict set r $k [list FAIL "no $k verdict from scripts/vmodel.tcl: [lastline $out]"]
        } else {
            regexp "^  $k (PASS|FAIL): (.*)\$" $l - v what
            dict set r $k [list $v $what]
        }
    }
    # its verdict line and exit status agree with the two checks, else the run failed
    set last [lsearch -inline -regexp $lines {^VMODEL (PASS|FAIL) }]
    set both [expr {[lindex [dict get $r structure] 0] eq "PASS" && [lindex [dict get $r simulation] 0] eq "PASS"}]
    if {$last eq "" || $both != ($rc == 0) || $both != [string match "VMODEL PASS*" $last]} {
        dict set r simulation [list FAIL "scripts/vmodel.tcl exited $rc with: [lastline $out]"]
    }
    return $r
}
foreach c $RELEASED {
    if {![file exists verilog/$c.v]} { bad "no committed verilog/$c.v"; continue }
    dict for {k v} [vmodel_checks $c verilog/$c.v cells/$c.v $base/vmodel/$c] {
        lassign $v got l
        if {$got eq "PASS"} { ok "verilog/$c.v $k: $l" } else { bad "verilog/$c.v $k: $l" }
    }
}
# the cases: rows of file (one or more files of one released cell, verilog/CELL.v or
# cells/CELL.v, space-separated), from, to (the one text edit of each file: FROM must occur
# exactly once in it; "-" and "-": no edit, a control), expect, and in the project's rows
# caught (the checks that must fail, comma-separated, or "-")
set nv 0
foreach r [case_rows c-vmodel $top/tests/cases/vmodel/cases.tsv] {
    incr nv
    set files [dict get $r file]; set from [dict get $r from]; set to [dict get $r to]
    set expect [string toupper [dict get $r expect]]
    if {$expect ni {PASS FAIL}} { bad "vmodel case $nv: expect '[dict get $r expect]', not PASS or FAIL"; continue }
    set caught [expr {[dict exists $r caught] ? [dict get $r caught] : ""}]
    set name "vmodel case $nv ($files: [expr {$from eq "-" && $to eq "-" ? "unchanged" : "'$from' -> '$to'"}])"
    set cs {}
    foreach f $files {
        if {![regexp {^(verilog|cells)/(\w+)\.v$} $f - - fc]} { set cs {}; break }
        lappend cs $fc
    }
    set c [lindex $cs 0]
    if {![llength $cs] || [llength [lsort -unique $cs]] != 1 || $c ni $RELEASED} {
        bad "$name: the files must be verilog/CELL.v or cells/CELL.v of one released cell ($RELEASED)"
        continue
    }
    set d $base/vmodel/case$nv
    file mkdir $d/verilog $d/cells
    file copy verilog/$c.v $d/verilog/$c.v
    file copy cells/$c.v $d/cells/$c.v
    set planted 1
    if {$from eq "-" || $to eq "-"} {
        if {$from ne $to} { bad "$name: from and to are both \"-\" (a control) or neither"; continue }
    } else {
        foreach f $files {
            lassign [edit_once [read_file $d/$f] $from $to] n txt
            if {$n != 1} { bad "$name: '$from' occurs $n times in $f, not once: the case cannot be planted"; set planted 0; break }
            write_file $d/$f $txt
        }
    }
    if {!$planted} continue
    set res [vmodel_checks $c $d/verilog/$c.v $d/cells/$c.v $d/sim]
    set failed {}
    set why {}
    dict for {k v} $res {
        if {[lindex $v 0] eq "FAIL"} { lappend failed $k; lappend why "$k: [lindex $v 1]" }
    }
    set got [expr {[llength $failed] ? "FAIL" : "PASS"}]
    # a FAIL names what differs: the specify path (specify), the line or the missing path
    # (structure), the vector and output or what stopped the simulation (simulation); the
    # verdict line below names the case's file
    set named 1
    foreach k $failed {
        set l [lindex [dict get $res $k] 1]
        if {![regexp [dict get {specify {specify \(} structure {line \d+|specify path} simulation {vector \S+=|compile|iverilog|vvp}} $k] $l]} { set named 0 }
    }
    set want [expr {$caught in {"" "-"} ? "" : [lsort [split $caught ,]]}]
    if {$got ne $expect} {
        bad "$name: $got, expected $expect[expr {$got eq "FAIL" ? ": [join $why {; }]" : ""}]"
    } elseif {$got eq "FAIL" && !$named} {
        bad "$name: FAIL as expected, but not naming what differs: [join $why {; }]"
    } elseif {$want ne "" && [lsort $failed] ne $want} {
        bad "$name: FAIL as expected, but caught by [join $failed {, }], not by [join $want {, }]: [join $why {; }]"
    } elseif {$got eq "FAIL"} {
        ok "$name: FAIL as expected, caught by [join $failed {, }]: [join $why {; }]"
    } else {
        ok "$name: PASS as expected: [join [lmap {k v} $res {set x "$k: [lindex $v 1]"}] {; }]"
    }
}
if {$nv == 0} { bad "no delivered-model case ran" }
if {$only eq "vmodel"} { finish "t3 delivered Verilog models of $RELEASED and $nv cases" }

foreach c $CELLS {
    # LEF
    if {![file exists lef/$c.lef]} { bad "no committed lef/$c.lef" } elseif {![file exists run/$c/$c.lef]} {
        bad "no regenerated run/$c/$c.lef (t1)"
    } elseif {[read_file lef/$c.lef] ne [read_file run/$c/$c.lef]} {
        bad "lef/$c.lef differs from the regenerated LEF"
    } else { ok "lef/$c.lef equals the regenerated LEF" }
    lassign [run [python_exe] scripts/pincheck.py lef/$c.lef run/$c/$c.gds $c] rc out
    if {$rc} { bad [lastline $out] } else { ok [lastline $out] }
    # Liberty
    if {$c ni $RELEASED} {
        pending $c "no committed Liberty or Verilog with specify to compare"
        foreach f [concat [lmap k $MC(corners) {set k lib/${c}_$k.lib}] verilog/$c.v] {
            if {[file exists $f]} { bad "$f is committed, but cells/LIST says the Liberty of $c is not released" }
        }
        continue
    }
    foreach corner $MC(corners) {
        set a lib/${c}_$corner.lib; set b run/$c/char/${c}_$corner.lib
        if {![file exists $a]} { bad "no committed $a"; continue }
        if {![file exists $b]} { bad "no regenerated $b (t2)"; continue }
        lassign [run tclsh scripts/libcmp.tcl $a $b] rc out
        if {$rc} { bad [lastline $out] } else { ok [lastline $out] }
        # one netlist: the committed Liberty's header, its record, and what t2 simulated
        set w lib/${c}_$corner.worst
        set sig(lib) [expr {[regexp {signature (\w+)} [read_file $a] - x] ? $x : "none in the header"}]
        set sig(rec) [expr {[catch {dict get [ch::read_worst $w] netlist} x] ? "unreadable: $x" : $x}]
        set sig(now) [ch::netsig run/$c/$c.$MC(char_view).spice]
        if {$sig(lib) eq $sig(now) && $sig(rec) eq $sig(now)} {
            ok "$a, $w and run/$c/$c.$MC(char_view).spice: one netlist ($sig(now))"
        } else {
            bad "$a (netlist $sig(lib)) and $w (netlist $sig(rec)) are not of the netlist t2 simulated, run/$c/$c.$MC(char_view).spice ($sig(now)): make release C=$c"
        }
    }
}

# ---- planted single-number cases: rows of a .tsv (a header line naming the columns
# cell corner pin related_pin timing_type table i1 i2, then factor or value, and expect);
# timing_type max_capacitance (or another pin attribute) with related_pin, table, i1, i2
# "-" names the pin's attribute
set n 0
foreach {what how own} [list c-libpoint factor $top/tests/cases/libpoint/cases.tsv c-minmax value ""] {
    foreach r [case_rows $what $own] {
        incr n
        dict with r {}
        if {$related_pin eq "-"} { set entry $pin/$timing_type; set pt - } else {
            set entry $pin/$related_pin/$timing_type/$table; set pt ($i1,$i2)
        }
        set edit [expr {$how eq "factor" ? [list point $entry $pt x $factor] : [list point $entry $pt = $value]}]
        set a lib/${cell}_$corner.lib; set b run/$cell/char/${cell}_$corner.lib
        set name "$what $cell $corner $entry $pt [lrange $edit 3 4]"
        if {$cell ni $RELEASED || ![file exists $b]} { bad "$name: no committed and regenerated Liberty of $cell at $corner"; continue }
        write_file $base/case$n.case "corner $corner\nedits {\n    [list $edit]\n}\nexpect $expect\n"
        lassign [run tclsh bench/libfault.tcl $base/case$n.case $a $base/case$n.lib] rc out
        if {$rc} { bad "$name: cannot plant: [lastline $out]"; continue }
        lassign [run tclsh scripts/libcmp.tcl $base/case$n.lib $b] rc out
        set got [expr {$rc ? "FAIL" : "PASS"}]
        set why [lastline $out]
        # a FAIL must name the planted entry (its pin, and its table or attribute)
        set named [expr {[string match "*pin($pin)*" $why] && [string match "*[expr {$related_pin eq "-" ? $timing_type : $table}]*" $why]}]
        if {$got eq [string toupper $expect] && ($got eq "PASS" || $named)} {
            ok "$name: $got as expected, [expr {$got eq "FAIL" ? "caught by" : "passes"}] t3's libcmp against the regenerated Liberty: $why"
        } else {
            bad "$name: $got, expected [string toupper $expect]: $why"
        }
    }
}
if {$n == 0} { bad "no planted single-number case ran" }
finish "t3 views consistent: $CELLS; $n planted single-number cases; $nv delivered-model cases"
