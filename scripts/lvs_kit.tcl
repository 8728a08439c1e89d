#!/usr/bin/env tclsh
# The kit's KLayout LVS deck on one cell: its GDS against a schematic CDL (M-prefixed MOS
# lines, as scripts/sch2spice.sh writes them).
#   tclsh scripts/lvs_kit.tcl GDS CDL CELL OUTDIR
# Runs libs.tech/klayout/tech/lvs/run_lvs.py --run_mode=deep, strict about top-level
# ports: --ignore_top_ports_mismatch is never given (with it an A/B swap and a VDD/VSS
# swap pass).  run_lvs.py exits 0 whether or not the netlists match, so the verdict is
# read from its log and from the cross-reference of OUTDIR/CELL.lvsdb; both must say match.
# Before the deck: the port order of the CDL's .subckt CELL line against the cell's
# interface in cells/LIST (scripts/common.tcl port_order_problem); the deck matches pins by
# name, so without this two ports exchanged in a .subckt line pass.  (The layout side is
# the GDS, whose labels carry names and no order.)
# Last line: "KLVS PASS CELL" or "KLVS FAIL CELL: <reason>"; exit 0 only on PASS.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/scripts/common.tcl

lassign $argv gds cdl cell outdir_arg
# the verdict line, printed and (once OUTDIR exists) kept in OUTDIR/klvs.verdict
proc verdict {ok reason} {
    set line [expr {$ok ? "KLVS PASS $::cell" : "KLVS FAIL $::cell: $reason"}]
    puts $line
    if {[info exists ::outdir] && [file isdirectory $::outdir]} { write_file $::outdir/klvs.verdict $line\n }
    exit [expr {!$ok}]
}
if {[llength $argv] != 4} { set cell ?; verdict 0 "usage: tclsh scripts/lvs_kit.tcl GDS CDL CELL OUTDIR" }
set r [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(unset)"}]
set deck $r/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
if {![file readable $deck]} { verdict 0 "nokit: no ihp-sg13g2 KLayout LVS deck under PDK_ROOT=$r" }
set ::env(PDK) ihp-sg13g2
foreach f [list $gds $cdl] {
    if {![file readable $f]} { verdict 0 "cannot read $f" }
}
set outdir [file normalize $outdir_arg]
file delete -force $outdir
file mkdir $outdir
set p [port_order_problem $cdl $cell]
if {$p ne ""} { verdict 0 $p }
set cmd [list [python_exe] $deck --layout=[file normalize $gds] --netlist=[file normalize $cdl] \
    --topcell=$cell --run_dir=$outdir --run_mode=deep]
catch {exec {*}$cmd > $outdir/run_lvs.out 2>@1}

# 1. the deck's own verdict, from the log it writes for the layout (OUTDIR/<gds base>.log)
set log $outdir/[lindex [split [file tail $gds] .] 0].log
set text [expr {[file readable $log] ? [read_file $log] : ""}]
if {![regexp {Comparison in strict port mode} $text]} {
    # it stopped before comparing (its first error), or compared without strict ports
    set e [lsearch -inline -regexp [split [read_file $outdir/run_lvs.out] \n] {ERROR: }]
    if {$e ne ""} { verdict 0 "the deck stopped: [regsub {^.*?ERROR: } $e {}] (see $outdir/run_lvs.out)" }
    verdict 0 "the deck did not compare in strict port mode (see $outdir/run_lvs.out)"
}
set match [regexp {Congratulations! Netlists match\.} $text]
if {$match == [regexp {Netlists don't match} $text]} { verdict 0 "no verdict in $log" }

# 2. the cross-reference: every pair that is not a plain match, and every top-level pin
#    whose layout name differs from its schematic partner's (flag_missing_ports fails such
#    a run, but the pair itself still reads "match")
set dbs [glob -nocomplain $outdir/*.lvsdb]
if {[llength $dbs] != 1} { verdict 0 "no .lvsdb in $outdir (see $outdir/run_lvs.out)" }
set xref {
import sys
import klayout.db as db
lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
x = lvs.xref()
ok = db.NetlistCrossReference.Match
def nm(o):
    if o is None:
        return "(none)"
    return o.expanded_name() if hasattr(o, "expanded_name") else o.name
for cp in x.each_circuit_pair():
    if cp.status() != ok:
        print("circuit %s vs %s: %s" % (nm(cp.first()), nm(cp.second()), cp.status()))
    for p in x.each_pin_pair(cp):
        a, b = p.first(), p.second()
        if p.status() != ok or a is None or b is None or nm(a).upper() != nm(b).upper():
            print("pin %s of the layout is pin %s of the schematic" % (nm(a), nm(b)))
    for p in x.each_device_pair(cp):
        a, b = p.first(), p.second()
        if p.status() == ok:
            continue
        if a is None or b is None:
            print("device %s / %s unmatched" % (nm(a), nm(b)))
            continue
        d = ["%s layout %.6g vs schematic %.6g" % (k, a.parameter(k), b.parameter(k))
             for k in ("W", "L") if a.parameter(k) != b.parameter(k)]
        print("device %s: %s" % (nm(b), ", ".join(d) or p.status()))
    for p in x.each_net_pair(cp):
        if p.status() != ok:
            print("net %s / %s: %s" % (nm(p.first()), nm(p.second()), p.status()))
}
if {[catch {exec [python_exe] -c $xref [lindex $dbs 0] 2>@1} items]} {
    regsub {\nchild process exited abnormally$} $items {} items
    verdict 0 "cannot read [lindex $dbs 0]: [lindex [split $items \n] end]"
}
set items [split [string trim $items] \n]
write_file $outdir/xref.txt [join $items \n]\n
if {$match && ![llength $items]} { verdict 1 "" }
# devices and pins first: they name the cause; circuits and nets follow from them
set items [concat [lsearch -all -inline -not -regexp $items {^(net|circuit) }] \
    [lsearch -all -inline -regexp $items {^circuit }] [lsearch -all -inline -regexp $items {^net }]]
set why [expr {$match ? "the log says match, but the cross-reference lists" : "netlists do not match"}]
if {[llength $items]} {
    append why ": [join [lrange $items 0 2] {; }]"
    if {[llength $items] > 3} { append why " (+[expr {[llength $items] - 3}] more)" }
}
verdict 0 "$why (see $outdir/xref.txt)"
