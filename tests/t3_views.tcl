# Test 3: view consistency.
#   - the committed LEF equals the regenerated one (t1), and its pins sit on their GDS shapes;
#   - each committed Liberty figure is within 1 % (or 0.5 ps in timing tables) of the
#     regenerated one (t2), with the same structure (scripts/libcmp.tcl); a cell t2
#     characterised at the specify point only (tests/lib.tcl test_points) at that point
#     (libcmp -subset: every entry but the tables' other points and max_capacitance);
#   - the committed Verilog's specify delays equal the committed Liberty's at the table
#     point named in the file (scripts/libcmp.tcl -specify).
# The boundary cases of each of these checks are in t9_gates; the independent
# re-simulation of the Liberty is t10_bench.
source [file join [file dirname [info script]] lib.tcl]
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
        set sub [expr {[test_points $c] eq "spec" ? "-subset" : ""}]
        lassign [run tclsh scripts/libcmp.tcl {*}$sub $a $b] rc out
        if {$rc} { bad [lastline $out] } else { ok [lastline $out] }
    }
    # Verilog specify against the committed Liberty
    lassign [run tclsh scripts/libcmp.tcl -specify verilog/$c.v lib $c] rc out
    if {$rc} { bad [lastline $out] } else { ok [lastline $out] }
}
finish "t3 views consistent: $CELLS"
