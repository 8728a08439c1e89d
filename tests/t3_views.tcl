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
#   - the committed Verilog's specify delays equal the committed Liberty's at the table
#     point named in the file (scripts/libcmp.tcl -specify).
# The boundary cases of each of these checks are in t9_gates; the independent
# re-simulation of the Liberty is t10_bench.
source [file join [file dirname [info script]] lib.tcl]
source $top/char/lib.tcl
cd $top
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
    # Verilog specify against the committed Liberty
    lassign [run tclsh scripts/libcmp.tcl -specify verilog/$c.v lib $c] rc out
    if {$rc} { bad [lastline $out] } else { ok [lastline $out] }
}

# ---- planted single-number cases: rows of a .tsv (a header line naming the columns
# cell corner pin related_pin timing_type table i1 i2, then factor or value, and expect);
# timing_type max_capacitance (or another pin attribute) with related_pin, table, i1, i2
# "-" names the pin's attribute
set base $top/run/tests/t3
file delete -force $base
file mkdir $base
proc case_rows {what} {
    global top
    set files [list $top/tests/fixtures/$what/cases.tsv]
    if {$what eq "c-libpoint"} { lappend files $top/tests/cases/libpoint/cases.tsv }
    set sh [file normalize $top/../shared/cases/$what/cases.tsv]
    if {[file exists $sh]} { lappend files $sh } else { puts "note: no $sh: the rows of tests/fixtures/$what/cases.tsv alone" }
    set rows {}
    foreach f $files {
        if {![file exists $f]} { bad "no case file $f"; continue }
        set lines [lsearch -all -inline -not -regexp [split [read_file $f] \n] {^\s*(#|$)}]
        set head [split [lindex $lines 0] \t]
        foreach l [lrange $lines 1 end] {
            set v [split $l \t]
            if {[llength $v] != [llength $head]} { bad "$f: a row of [llength $v] fields against [llength $head] columns: $l"; continue }
            set r {}
            foreach k $head x $v { dict set r $k $x }
            if {$r ni $rows} { lappend rows $r }
        }
    }
    return $rows
}
set n 0
foreach {what how} {c-libpoint factor c-minmax value} {
    foreach r [case_rows $what] {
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
finish "t3 views consistent: $CELLS; $n planted single-number cases"
