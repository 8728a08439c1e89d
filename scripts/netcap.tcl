#!/usr/bin/env tclsh
# Net capacitance of a cell's netlist against a reference extraction.
#   tclsh scripts/netcap.tcl REF.spice TEST.spice CELL ?-tol PCT?
# Reads .subckt CELL of both netlists (Magic ext2spice output: C-only, or R+C from
# extresist) and compares, net by net,
#   total = ground capacitance + every coupling capacitance the net takes part in
#           (a coupling capacitor counts on both of its nets),
# and, pair by pair, the coupling capacitance kept as coupling (a netlist that turns
# coupling into ground capacitance keeps the totals but fails here).
# Ground: node 0 and the cell's ground pin (cells/LIST, VSS).  Magic names the substrate
# after the net tied to it, so "C n VSS" is n's capacitance to substrate and VSS wires;
# both are 0 V in every deck.  It is n's ground capacitance; VSS has no row of its own
# (its total would only repeat the other nets' ground capacitance).
# Names: extresist's sub-nodes X.t0, X.n1, a_205_520.n0 belong to net X, a_205_520#;
# names are matched without the .tN/.nN suffix, without a trailing #, in any case.
# Fails when a net or pair is off by more than PCT % (default MC(netcap_tol)) or a net is
# missing on one side.  One line per net and per pair (fF); last line NETCAP PASS/FAIL.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl

# a SPICE value in fF: 0.30283f, 57f, 0.136p, 1.2e-15, 0
proc nc_fF {s} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $s - v u]} {
        fail "netcap: '$s' is not a capacitance"
    }
    set f [expr {$u eq "" ? 1.0 : [dict get $scale [string tolower $u]]}]
    return [expr {$v * $f * 1e15}]
}
# the net a node belongs to ("" for ground)
proc nc_net {node} {
    set n [string tolower $node]
    regsub {\.[tn]\d+$} $n {} n
    regsub {#$} $n {} n
    if {$n eq "0" || $n eq $::ground} { return "" }
    return $n
}
# dict: nets (key -> name as written, in order of appearance), tot (key -> fF),
# pair ("a b" sorted -> fF)
proc nc_read {file cell} {
    if {![file readable $file]} { fail "netcap: cannot read $file" }
    set lines {}
    foreach l [split [string map {"\r" ""} [read_file $file]] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set in 0
    set r [dict create nets {} tot {} pair {}]
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {$w eq "" || [string match {[*$]*} [lindex $w 0]]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [string equal -nocase [lindex $w 1] $cell]} {
            # the ports first, in their order
            set in 1
            set ports [lsearch -all -inline -not [lrange $w 2 end] *=*]
            foreach n $ports {
                if {[nc_net $n] ne ""} { dict set r nets [nc_net $n] $n; dict set r tot [nc_net $n] 0.0 }
            }
            continue
        }
        if {$k eq ".ends"} { if {$in} break; continue }
        if {!$in || [string match .* $k]} continue
        set nodes {}
        switch -- [string index $k 0] {
            c - r - l - d - v - i { set nodes [lrange $w 1 2] }
            m { set nodes [lrange $w 1 4] }
            x {
                foreach t [lrange $w 1 end] { if {[string first = $t] >= 0} break; lappend nodes $t }
                set nodes [lrange $nodes 0 end-1]
            }
            default { fail "netcap: $file: cannot read element '[lindex $w 0]'" }
        }
        set keys {}
        foreach n $nodes {
            set key [nc_net $n]
            lappend keys $key
            if {$key ne "" && ![dict exists $r nets $key]} {
                regsub {\.[tn]\d+$} $n {} name
                dict set r nets $key $name
                dict set r tot $key 0.0
            }
        }
        if {[string index $k 0] ne "c"} continue
        if {[llength $w] < 4 || [string first = [lindex $w 3]] >= 0} { fail "netcap: $file: no value in '$l'" }
        set c [nc_fF [lindex $w 3]]
        lassign $keys a b
        if {$a eq "" && $b eq ""} continue
        if {$a eq "" || $b eq "" || $a eq $b} {
            # ground capacitance (or a capacitor inside one net: counted once)
            set n [expr {$a eq "" ? $b : $a}]
            dict set r tot $n [expr {[dict get $r tot $n] + $c}]
        } else {
            foreach n [list $a $b] { dict set r tot $n [expr {[dict get $r tot $n] + $c}] }
            set p [lsort [list $a $b]]
            dict set r pair $p [expr {([dict exists $r pair $p] ? [dict get $r pair $p] : 0.0) + $c}]
        }
    }
    if {![info exists ports]} { fail "netcap: $file has no .subckt $cell" }
    return $r
}
proc nc_pct {r t} {
    if {$r == 0} { return [expr {$t == 0 ? "+0.00" : "inf"}] }
    return [format %+.2f [expr {100.0 * ($t - $r) / $r}]]
}
proc nc_off {r t tol} { expr {abs($t - $r) > $tol / 100.0 * abs($r) + 1e-9} }

if {[llength $argv] != 3 && !([llength $argv] == 5 && [lindex $argv 3] eq "-tol")} {
    fail "usage: tclsh scripts/netcap.tcl REF.spice TEST.spice CELL ?-tol PCT?"
}
lassign $argv ref test cell - tol
if {$tol eq ""} { set tol $MC(netcap_tol) }
if {![string is double -strict $tol] || $tol <= 0} { fail "netcap: -tol must be a positive number of percent, not '$tol'" }
set ::ground [string tolower [dict get [cell_info $cell] ground]]
set R [nc_read $ref $cell]
set T [nc_read $test $cell]

puts "netcap $cell: [file tail $test] against [file tail $ref], fF, tolerance $tol %\
      (ground: 0 and [dict get [cell_info $cell] ground])"
puts [format "  %-5s %-22s %10s %10s %9s" "" net ref test diff_%]
set bad {}
set nbad 0
set nnet 0
set names [dict merge [dict get $R nets] [dict remove [dict get $T nets] {*}[dict keys [dict get $R nets]]]]
foreach key [dict keys $names] {
    set name [dict get $names $key]
    incr nnet
    if {![dict exists $R nets $key] || ![dict exists $T nets $key]} {
        set side [expr {[dict exists $R nets $key] ? "test" : "ref"}]
        puts [format "  %-5s %-22s missing in the %s netlist  FAIL" net $name $side]
        lappend bad "net $name missing in the $side netlist"
        incr nbad
        continue
    }
    set r [dict get $R tot $key]; set t [dict get $T tot $key]
    set off [nc_off $r $t $tol]
    puts [format "  %-5s %-22s %10.5f %10.5f %9s%s" net $name $r $t [nc_pct $r $t] [expr {$off ? "  FAIL" : ""}]]
    if {$off} { lappend bad [format "net %s %.5f against %.5f fF (%s %%)" $name $r $t [nc_pct $r $t]]; incr nbad }
}
set npair 0
set pairs [lsort -unique [concat [dict keys [dict get $R pair]] [dict keys [dict get $T pair]]]]
foreach p $pairs {
    set r [expr {[dict exists $R pair $p] ? [dict get $R pair $p] : 0.0}]
    set t [expr {[dict exists $T pair $p] ? [dict get $T pair $p] : 0.0}]
    if {$r == 0 && $t == 0} continue
    incr npair
    set name "[dict get $names [lindex $p 0]]~[dict get $names [lindex $p 1]]"
    set off [nc_off $r $t $tol]
    puts [format "  %-5s %-22s %10.5f %10.5f %9s%s" pair $name $r $t [nc_pct $r $t] [expr {$off ? "  FAIL" : ""}]]
    if {$off} { lappend bad [format "coupling %s %.5f against %.5f fF (%s %%)" $name $r $t [nc_pct $r $t]] }
}
if {[llength $bad]} {
    puts "NETCAP FAIL $cell: $nbad of $nnet nets, [expr {[llength $bad] - $nbad}] of $npair couplings off by more than $tol % (first: [lindex $bad 0])"
    exit 1
}
puts "NETCAP PASS $cell: $nnet nets and $npair couplings within $tol %"
