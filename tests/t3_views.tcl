# Test 3: view consistency.
#   - the committed LEF equals the regenerated one (t1), and its pins sit on their GDS shapes;
#   - each committed Liberty figure is within 1 % (or 0.5 ps in timing tables) of the
#     regenerated one (t2), with the same structure;
#   - the committed Verilog's specify delays equal the committed Liberty's at the table
#     point named in the file;
#   - one arc re-simulated within 5 % or 2 ps of its table (char/resim.tcl).
source [file join [file dirname [info script]] lib.tcl]
source $top/scripts/liberty.tcl
cd $top
set timing_tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
proc libcmp {a b} {
    global timing_tables
    set fa [lib_flat [lib_parse [read_file $a]]]
    set fb [lib_flat [lib_parse [read_file $b]]]
    if {[llength $fa] != [llength $fb]} { return "[llength $fa] entries against [llength $fb]" }
    set worst 0; set n 0
    foreach ea $fa eb $fb {
        lassign $ea pa va; lassign $eb pb vb
        if {$pa ne $pb} { return "structure differs at [join $pa /] / [join $pb /]" }
        set na [lib_numbers $va]; set nb [lib_numbers $vb]
        regsub -all {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $va # ta
        regsub -all {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $vb # tb
        if {$ta ne $tb || [llength $na] != [llength $nb]} { return "[join $pa /]: '$va' against '$vb'" }
        set timing 0
        foreach g $pa { if {[regexp {^(\w+)\(} $g - gn] && $gn in $timing_tables} { set timing 1 } }
        foreach x $na y $nb {
            incr n
            set tol [expr {0.01 * abs($x)}]
            if {$timing && $tol < 0.0005} { set tol 0.0005 }
            if {abs($x - $y) > $tol + 1e-12} { return "[join $pa /]: $x against $y (tolerance $tol)" }
        }
    }
    return ""
}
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
    foreach corner $MC(corners) {
        set a lib/${c}_$corner.lib; set b run/$c/char/${c}_$corner.lib
        if {![file exists $a]} { bad "no committed $a"; continue }
        if {![file exists $b]} { bad "no regenerated $b (t2)"; continue }
        if {[catch {libcmp $a $b} d]} { bad "$a: $d"; continue }
        if {$d ne ""} { bad "$a against the regenerated Liberty: $d" } else { ok "$a within 1 % / 0.5 ps of the regenerated Liberty" }
    }
    # Verilog specify against the committed Liberty
    set v [read_file verilog/$c.v]
    if {![regexp {from (\S+)_(\w+)\.lib at input slew ([\d.]+) ns, load ([\d.]+) pF} $v - vc vcorner slew load]} {
        bad "verilog/$c.v names no Liberty table point"
    } else {
        set lib [lib_parse [read_file lib/${c}_$vcorner.lib]]
        # the clock is the pin with a rising_edge arc to the output
        set specs [regexp -all -inline {\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([\d.]+),\s*([\d.]+)\)} $v]
        set clk ""
        foreach {- from to r f} $specs {
            if {![catch {lib_table $lib $c $to $from rising_edge cell_rise}]} { set clk $from }
        }
        set nspec 0
        foreach {- from to r f} $specs {
            incr nspec
            if {[catch {
                set type [expr {$from eq $clk ? "rising_edge" : "combinational"}]
                set wr [lib_at [lib_table $lib $c $to $from $type cell_rise] $slew $load]
                set wf [lib_at [lib_table $lib $c $to $clk falling_edge cell_fall] $slew $load]
            } e]} { bad "$c specify $from=>$to: $e"; continue }
            if {[format %.4f $wr] ne $r || [format %.4f $wf] ne $f} {
                bad "$c specify ($from => $to) = ($r, $f), Liberty has ([format %.4f $wr], [format %.4f $wf])"
            } else { ok "$c specify ($from => $to) = ($r, $f) equals the Liberty" }
        }
        if {$nspec == 0} { bad "verilog/$c.v has no specify paths" }
    }
    # one arc re-simulated against the committed table
    lassign [run tclsh char/resim.tcl $c tt lib/${c}_tt.lib -netlist run/$c/$c.rcx.spice -out run/$c/resim/t3] rc out
    if {$rc} { bad "resim $c: [lastline $out]" } else { ok [lastline $out] }
}
finish "t3 views consistent: $CELLS"
