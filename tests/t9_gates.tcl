# Test 9: the gates of the views, and their boundary cases.
#   - netcap gate: the netlist the characteriser simulates (char/run.tcl's default netlist
#     as ch::prep_netlist copies it) against the C-only extraction must pass
#     scripts/netcap.tcl; the R+C netlist against the C-only one is printed for
#     information only (extresist turns coupling into ground capacitance);
#   - netcap cases (tests/cases/netcap/): one net's capacitors scaled, a coupling moved
#     to ground, each on a copy of run/CELL/CELL.cap.spice;
#   - view cases (tests/cases/gates/): one number of a committed view changed on a copy,
#     then the check of t3 that must catch it (or let it pass): libcmp (Liberty),
#     lefeq (LEF text), pincheck (LEF pin on its GDS shape), specify (Verilog specify
#     against the Liberty), libcmp_subset (libcmp -subset: the file's -points spec form,
#     made here by spec_subset, edited and compared with the file).  Each check first
#     passes the unchanged file;
#   - the characteriser's reduction (ch::worst_into, ch::larger) on unequal values in
#     both orders keeps the largest and names its member.
# Case files: "# comment" lines, then a Tcl dict.
#   netcap: cell, expect PASS|FAIL, ?reason REGEXP? (matched against NETCAP's last line),
#     and scale {NET FACTOR} (every capacitor on NET times FACTOR) or toground {NET1 NET2}
#     (their coupling capacitor replaced by one from each net to the ground pin).
#   gates: check libcmp|libcmp_subset|lefeq|pincheck|specify, cell, file (the committed view), at {REGEXP
#     ...} (anchors found one after the other; the numbers after the last are edited),
#     edit {OP ...} (one per number: *F, +D or -D in the file's units, +Nulp in units of
#     the last written digit, +Ndbu in LEF database units), expect, ?reason?, ?floor 1?
#     (a libcmp case that is only meaningful where the timing floor rules: t9 checks that
#     1 % of the number is below MC(libcmp_floor_ns)).
# Reads only the committed lib/ lef/ verilog/ files and run/CELL/CELL.{gds,lef,cap.spice,
# rcx.spice} (t2 regenerates run/CELL/char/ in the same batch); writes into run/tests/t9/.
source [file join [file dirname [info script]] lib.tcl]
source $top/char/lib.tcl
source $top/scripts/liberty.tcl
cd $top
kit_or_die
set d run/tests/t9
file delete -force $d
file mkdir $d

proc verdict {rc} { expr {$rc ? "FAIL" : "PASS"} }
# one case's verdict against its expectation (and, for a FAIL, the reason it names)
proc judge {name case rc out} {
    set got [verdict $rc]
    set line [lastline $out]
    if {$got ne [dict get $case expect]} {
        bad "$name: [dict get $case expect] expected, got: $line"
    } elseif {$rc && [dict exists $case reason] && ![regexp -- [dict get $case reason] $line]} {
        bad "$name: failed, but not for the reason named ([dict get $case reason]): $line"
    } else { ok "$name: $got as expected: $line" }
}

# ---- netcap gate ------------------------------------------------------------------
# the netlist char/run.tcl characterises by default: run/CELL/CELL.<MC(char_view)>.spice
set view $MC(char_view)
foreach c $CELLS {
    set cap run/$c/$c.cap.spice
    foreach f [lsort -unique [list $cap run/$c/$c.$view.spice run/$c/$c.rcx.spice]] {
        if {![file exists $f]} { bad "no $f (t1)"; continue }
    }
    if {![file exists $cap] || ![file exists run/$c/$c.$view.spice]} continue
    ch::prep_netlist run/$c/$c.$view.spice $d/$c.char.spice $c
    lassign [run tclsh scripts/netcap.tcl $cap $d/$c.char.spice $c] rc out
    set msg "characterised netlist ($c.$view.spice as char/run.tcl copies it) against $c.cap.spice:"
    if {$rc} { puts $out; bad "$msg [lastline $out]" } else { ok "$msg [lastline $out]" }
    if {[file exists run/$c/$c.rcx.spice]} {
        lassign [run tclsh scripts/netcap.tcl $cap run/$c/$c.rcx.spice $c] rc out
        puts "info R+C netlist against C-only, for information (extresist moves coupling to ground):"
        foreach l [split $out \n] { puts "info $l" }
    }
}

# ---- netcap cases: derived from run/CELL/CELL.cap.spice --------------------------------
proc fF {v} {
    if {$v eq "0"} { return 0.0 }
    if {![regexp {^([-+0-9.eE]+)f$} $v - x]} { error "case derivation reads fF values only, not '$v'" }
    return $x
}
foreach f [lsort [glob -nocomplain tests/cases/netcap/*.case]] {
    set name netcap/[file rootname [file tail $f]]
    set case [read_case $f]
    set c [dict get $case cell]
    set gnd [dict get [cell_info $c] ground]
    set src run/$c/$c.cap.spice
    if {![file exists $src]} { bad "$name: no $src (t1)"; continue }
    set out {}; set hits 0
    foreach l [split [read_file $src] \n] {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l - cn a b v]} {
            if {[dict exists $case scale]} {
                lassign [dict get $case scale] net k
                if {$net in [list $a $b]} { incr hits; set l "$cn $a $b [format %.6g [expr {[fF $v] * $k}]]f" }
            }
            if {[dict exists $case toground] && [lsort [list $a $b]] eq [lsort [dict get $case toground]]} {
                incr hits; set l "$cn $a $gnd $v\n${cn}g $b $gnd $v"
            }
        }
        lappend out $l
    }
    if {$hits == 0} { bad "$name: the case changes no capacitor of $src"; continue }
    write_file $d/[file tail [file rootname $f]].spice [join $out \n]
    lassign [run tclsh scripts/netcap.tcl $src $d/[file tail [file rootname $f]].spice $c] rc res
    judge "$name ($hits capacitor[expr {$hits > 1 ? "s" : ""}] changed)" $case $rc $res
}

# ---- view cases: one number of a committed view changed on a copy ------------------
# the database unit of a LEF: its UNITS DATABASE MICRONS, or the kit's technology LEF's
proc lef_dbu {txt} {
    if {[regexp {UNITS\s+DATABASE\s+MICRONS\s+(\d+)} $txt - u]} { return [list $u "the LEF's UNITS"] }
    set t $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    if {[regexp {UNITS\s+DATABASE\s+MICRONS\s+(\d+)} [read_file $t] - u]} { return [list $u "the kit's [file tail $t]"] }
    error "no UNITS DATABASE MICRONS in the LEF or in $t"
}
proc decimals {s} { expr {[regexp {\.(\d+)} $s - f] ? [string length $f] : 0} }
# one number edited: *F (times F), +D / -D (plus D, file units), +Nulp (N units of the
# last written digit), +Ndbu (N LEF database units)
proc edit_num {old op dbu} {
    if {[regexp {^\*(.+)$} $op - k]} { return [format %.9g [expr {$old * $k}]] }
    if {![regexp {^([-+][\d.]+)(ulp|dbu)?$} $op - n unit]} { error "bad edit '$op'" }
    switch -- $unit {
        ulp     { set dx [expr {$n * 10.0 ** -[decimals $old]}]; set p [decimals $old] }
        dbu     { set dx [expr {$n / double($dbu)}]; set p [expr {max([decimals $old], int(ceil(log10($dbu))))}] }
        default { set dx $n; set p [expr {max([decimals $old], [decimals $n])}] }
    }
    return [format %.${p}f [expr {$old + $dx}]]
}
# the text with the numbers after the anchors (regexps, found one after the other) edited
proc derive {txt at edits dbu} {
    set pos 0
    foreach re $at {
        if {![regexp -start $pos -indices -- $re $txt m]} { error "'$re' not found" }
        set pos [expr {[lindex $m 1] + 1}]
    }
    set changes {}
    foreach op $edits {
        if {![regexp -start $pos -indices {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $txt m]} { error "no number after the anchors" }
        lassign $m i j
        set old [string range $txt $i $j]
        set new [edit_num $old $op $dbu]
        set txt [string replace $txt $i $j $new]
        set pos [expr {$i + [string length $new]}]
        lappend changes "$old -> $new"
    }
    return [list $txt $changes]
}
# a Liberty as char/run.tcl -points spec writes it, made from a full one: every table at
# MC(spec_point) (CONSTRAINT_4x4 tables at MC(spec_cons_point)) with its own index_1 and
# index_2, no max_capacitance (the libcmp_subset cases edit this, t3 compares it)
proc spec_subset {nodes} {
    set out {}
    foreach nd $nodes {
        lassign $nd kind name args kids
        if {$kind eq "attr"} {
            if {$name ni {max_capacitance default_max_capacitance}} { lappend out $nd }
            continue
        }
        set a {}
        foreach k $kids { if {[lindex $k 0] eq "attr"} { dict set a [lindex $k 1] [lib_numbers [lindex $k 2]] } }
        if {[string match *_template $name] || ![dict exists $a values]} {
            lappend out [list group $name $args [spec_subset $kids]]
            continue
        }
        lassign [expr {$args eq "CONSTRAINT_4x4" ? $::MC(spec_cons_point) : $::MC(spec_point)}] i j
        set n2 [llength [dict get $a index_2]]
        set x [lindex [dict get $a index_1] $i]; set y [lindex [dict get $a index_2] $j]
        set v [lindex [dict get $a values] [expr {$i * $n2 + $j}]]
        lappend out [list group $name $args [list [list attr index_1 "\"$x\""] [list attr index_2 "\"$y\""] [list attr values "\"$v\""]]]
    }
    return $out
}
# the check of t3 on a file: {rc output}
proc check {kind c file orig} {
    switch -- $kind {
        libcmp   { run tclsh scripts/libcmp.tcl $orig $file }
        libcmp_subset { run tclsh scripts/libcmp.tcl -subset $orig $file }
        pincheck { run [python_exe] scripts/pincheck.py $file run/$c/$c.gds $c }
        specify  { run tclsh scripts/libcmp.tcl -specify $file lib $c }
        lefeq {
            # t3: the committed LEF equals the regenerated one, as text
            if {[read_file $file] eq [read_file $orig]} { list 0 "LEF $file equals $orig" } else {
                set a [split [read_file $orig] \n]; set b [split [read_file $file] \n]
                set k 0; while {[lindex $a $k] eq [lindex $b $k]} { incr k }
                list 1 "LEF $file differs from $orig at line [expr {$k + 1}]: '[string trim [lindex $b $k]]'"
            }
        }
        default { list 1 "unknown check '$kind'" }
    }
}
set baseline {}
foreach f [lsort [glob -nocomplain tests/cases/gates/*.case]] {
    set name gates/[file rootname [file tail $f]]
    set case [read_case $f]
    foreach k {check cell file at edit} { set $k [dict get $case $k] }
    if {![file exists $file]} { bad "$name: no committed $file"; continue }
    if {$check eq "pincheck" && ![file exists run/$cell/$cell.gds]} { bad "$name: no run/$cell/$cell.gds (t1)"; continue }
    # libcmp_subset: the cases edit the file's -points spec form (spec_subset)
    set txt [read_file $file]
    if {$check eq "libcmp_subset"} {
        set txt [lib_write [spec_subset [lib_parse $txt]]]
        set sub $d/[file rootname [file tail $file]].spec.lib
        write_file $sub $txt
    } else { set sub $file }
    # the unchanged file passes first
    if {![dict exists $baseline "$check $file"]} {
        lassign [check $check $cell $sub $file] rc out
        dict set baseline "$check $file" $rc
        if {$rc} { bad "$check on the unchanged $file: [lastline $out]" } else { ok "$check on the unchanged $file: [lastline $out]" }
    }
    if {[dict get $baseline "$check $file"]} { bad "$name: not run, the unchanged $file fails $check"; continue }
    set dbu ""; set unit ""
    if {[string match *dbu* $edit]} { lassign [lef_dbu $txt] dbu unit }
    if {[catch {derive $txt $at $edit $dbu} r]} { bad "$name: cannot derive from $file: $r"; continue }
    lassign $r new changes
    if {$new eq $txt} { bad "$name: the edit changes nothing in $file"; continue }
    if {[dict exists $case floor] && [dict get $case floor]} {
        # only a case where the floor rules: 1 % of the value below it
        set v [lindex [split [lindex $changes 0]] 0]
        if {abs($v) * $MC(libcmp_tol) / 100.0 >= $MC(libcmp_floor_ns)} {
            bad "$name: $v is not a number where the $MC(libcmp_floor_ns) ns floor rules"; continue
        }
    }
    set copy $d/[file tail [file rootname $f]][file extension $file]
    write_file $copy $new
    lassign [check $check $cell $copy $file] rc out
    judge "$name ([join $changes {, }][expr {$dbu ne "" ? ", 1 dbu = 1/$dbu um from $unit" : ""}])" $case $rc $out
}

# ---- the characteriser's reduction (char/lib.tcl ch::worst_into for tables and
# setup/hold, ch::larger for pin capacitance): every worst-case entry is the LARGEST over
# its set and names the member that gave it, whatever order the members come in.  Unequal
# values in both orders (the evaluate delays of c-minmax: least 0.2712, worst 0.5353 ns;
# two hold times, both negative); a reduction that kept the least fails each.
foreach {what vals} {
    delay {{least 0.2712} {worst 0.5353}}
    hold  {{least -0.5120} {worst -0.3046}}
} {
    foreach order {1 2} {
        set in [expr {$order == 1 ? $vals : [lreverse $vals]}]
        array unset ::RT; array unset ::RW
        foreach mv $in { ch::worst_into ::RT ::RW key 1 1 [lindex $mv 1] [lindex $mv 0] }
        set got "$::RT(key,1,1) from $::RW(key,1,1)"
        set want "[lindex $vals 1 1] from worst"
        if {$got eq $want} { ok "ch::worst_into, $what, [join $in {, }]: $got" } else { bad "ch::worst_into, $what, [join $in {, }]: $got, expected $want" }
        if {$what eq "delay"} {
            set v 0; set w ""
            foreach mv $in { ch::larger v w [lindex $mv 1] [lindex $mv 0] }
            if {"$v from $w" eq $want} { ok "ch::larger, [join $in {, }]: $v from $w" } else { bad "ch::larger, [join $in {, }]: $v from $w, expected $want" }
        }
    }
}
finish "t9 gates and their boundary cases: $CELLS"
