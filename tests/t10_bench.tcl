# Test 10: the independent Liberty bench (bench/run.tcl, bench/README.md).
#   - every cell's committed Liberty at tt and ss passes the bench (each entry kind
#     re-simulated with its full vector sets) at the points of tests/lib.tcl test_points:
#     a cell of at most MC(test_full_inputs) data inputs at the corners, middle and spec
#     point of its tables (-points all); a larger one (me_g1new_x1) at the spec point only
#     (-points spec: 7x7 tables at MC(spec_point) and the grid report load, 4x4 at
#     MC(spec_cons_point); pin capacitance, leakage, max_capacitance and structure in
#     full); its full bench is a release gate, not a test;
#   - every planted fault of tests/cases/libfaults/ (applied by bench/libfault.tcl to a
#     copy of lib/CELL_<corner>.lib in run/t10/; CELL is the case's `cell`, me_dand2_x1
#     when it names none) fails the bench, on its entry, at the cell's points (a case of
#     a -points spec cell plants on an entry that run checks);
#   - the tolerance boundary cases there (b_*, g1_b_*) fail just outside and pass just
#     inside.
# The faults reuse the simulations of the first part (the bench's cache, kept in
# run/t10/bench/), except me_dand2_x1's max_capacitance x2 / x0.5, which the bench
# simulates at the new load.
source [file join [file dirname [info script]] lib.tcl]
cd $top
set base $top/run/t10
file delete -force $base
file mkdir $base

# the bench on every committed Liberty
foreach c $CELLS {
    if {$c ni $RELEASED} { pending $c "no committed Liberty for the bench"; continue }
    lassign [run tclsh bench/run.tcl $c -corners tt,ss -out $base/bench/$c -points [test_points $c]] rc out
    write_file $base/$c.bench.txt $out
    foreach l [lsearch -all -inline -regexp [split $out \n] "^bench: $c \[a-z\]+ (simulated|points)"] { puts $l }
    foreach l [lsearch -all -inline -regexp [split $out \n] "^bench: $c simulated in"] { puts $l }
    foreach corner {tt ss} {
        set l [lsearch -inline -regexp [split $out \n] "^BENCH (PASS|FAIL) $c $corner"]
        if {[string match "BENCH PASS*" $l]} { ok $l } else {
            bad [expr {$l eq "" ? "$c $corner: [lastline $out]" : $l}]
            foreach f [lsearch -all -inline -regexp [split $out \n] "^FAIL $c $corner "] { puts "     $f" }
        }
    }
    if {$rc && ![regexp {BENCH FAIL} $out]} { bad "bench $c: [lastline $out]" }
}

# planted faults and boundary cases on copies of the committed Liberty
set cases [lsort [glob -directory tests/cases/libfaults *.case]]
if {[llength $cases] == 0} { bad "no cases in tests/cases/libfaults" }
foreach case $cases {
    set name [file rootname [file tail $case]]
    set c [read_file $case]
    regsub -all -line {^\s*#.*$} $c {} c
    set fcell [expr {[dict exists $c cell] ? [dict get $c cell] : "me_dand2_x1"}]
    if {$fcell ni $RELEASED} { pending $fcell "case $name not planted"; continue }
    if {![file exists $base/$fcell.bench.txt]} { bad "$name: no bench run of $fcell"; continue }
    set corner [dict get $c corner]
    set expect [dict get $c expect]
    set lib $base/${fcell}_${name}_$corner.lib
    lassign [run tclsh bench/libfault.tcl $case lib/${fcell}_$corner.lib $lib -bench $base/$fcell.bench.txt \
        -meas $base/bench/$fcell/$corner/meas.tcl] rc out
    if {$rc} { bad "$name: could not plant: [lastline $out]"; continue }
    set planted [lastline $out]
    # a boundary case sits where it says: 3 % above 2 ps (percent), or below (floor)
    if {[dict exists $c premise]} {
        regexp {\(bench ([-+0-9.eE]+)} $planted - b
        set pct [expr {$MC(bench_tol_time_pct) / 100.0 * abs($b)}]
        set holds [expr {[dict get $c premise] eq "percent" ? $pct > $MC(bench_tol_time_ns) : $pct < $MC(bench_tol_time_ns)}]
        if {!$holds} { bad "$name: the bench value $b is not where the [dict get $c premise] rule applies"; continue }
    }
    lassign [run tclsh bench/run.tcl $fcell -corners $corner -lib $lib -out $base/bench/$fcell -points [test_points $fcell]] rc out
    write_file $base/$name.bench.txt $out
    set fails [lsearch -all -inline -regexp [split $out \n] {^FAIL }]
    set last [lastline $out]
    if {$expect eq "pass"} {
        if {$rc == 0 && [string match "BENCH PASS*" $last]} { ok "$name passes ($planted): $last" } else {
            bad "$name should pass ($planted): $last"
        }
        continue
    }
    set hit [lsearch -inline -glob $fails "FAIL $fcell $corner $expect *"]
    if {$rc == 0} { bad "$name not caught ($planted): $last"
    } elseif {$hit eq ""} { bad "$name failed, but not on $expect ($planted): $last"
    } else { ok "$name caught on [lindex [regexp -all -inline {\S+} $hit] 3] ([llength $fails] off): $planted" }
}
finish "t10 bench: [join [lmap c $RELEASED {string cat $c " (points " [test_points $c] ")"}] {, }] at tt and ss, [llength $cases] fault and boundary cases"
