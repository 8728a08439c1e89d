# lvs.tcl: netgen batch LVS of one cell, layout netlist against schematic CDL.
#
#   LVS_LAYOUT=lay.spice LVS_SCHEM=cell.cdl LVS_CELL=cell LVS_OUTDIR=dir \
#     netgen -batch source scripts/lvs.tcl
# (or scripts/lvs.sh LAYOUT_SPICE SCHEM_CDL CELL OUTDIR)
#
# Both netlists are first normalised into OUTDIR (layout.spice, schematic.spice): MOS
# M-lines of kit models become subcircuit calls (X...), the form Magic `ext2spice lvs`
# writes, so that netgen sees the same placeholder device class on both sides and the
# kit setup (permute 1 3, parallel w add, w/l tolerance 1 %) applies to both.  Mixing
# M- and X-forms makes netgen fail pin matching.
#
# Writes OUTDIR/lvs.report (netgen) and exits 0 only if the top cell matches uniquely
# with no property errors, no device/net count mismatch and no pin mismatch.
# Before netgen: the port order of the .subckt CELL line of both netlists against the
# cell's interface in cells/LIST (scripts/common.tcl cell_ports, port_order_problem);
# netgen matches pins by name, so without this two ports exchanged in a .subckt line pass.
# Last line printed: "LVS PASS CELL" or "LVS FAIL CELL: <reason>".
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc lvs_result {cell ok reason} {
    if {$ok} {
        puts "LVS PASS $cell"
        exit 0
    }
    puts "LVS FAIL $cell: $reason"
    exit 1
}

set lvscell [expr {[info exists env(LVS_CELL)] ? $env(LVS_CELL) : "?"}]
foreach v {LVS_LAYOUT LVS_SCHEM LVS_CELL LVS_OUTDIR} {
    if {![info exists env($v)] || $env($v) eq ""} {
        lvs_result $lvscell 0 "environment variable $v not set"
    }
}
if {![info exists env(PDK_ROOT)]} { lvs_result $lvscell 0 "nokit: PDK_ROOT not set" }
set setup [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
if {![file readable $setup]} { lvs_result $lvscell 0 "nokit: no $setup" }
set layout $env(LVS_LAYOUT)
set schem  $env(LVS_SCHEM)
set outdir $env(LVS_OUTDIR)
foreach f [list $layout $schem] {
    if {![file readable $f]} { lvs_result $lvscell 0 "cannot read $f" }
}
file mkdir $outdir

# the interface: the order of the .subckt line in the layout and the schematic netlist
set order {}
foreach f [list $layout $schem] {
    set p [port_order_problem $f $lvscell]
    if {$p ne ""} { lappend order $p }
}
if {[llength $order]} { lvs_result $lvscell 0 [join $order {; }] }

# MOS models that are written as M-lines in CDL and as X-lines by Magic
set mosmodels {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

# Join '+' continuations, turn M-lines of kit MOS models into X-lines, lowercase
# key=value parameters.  Returns the number of devices seen in the wanted subckt.
proc normalise {src dst cell} {
    global mosmodels
    set fh [open $src r]
    set raw [split [read $fh] "\n"]
    close $fh
    set lines {}
    foreach l $raw {
        set l [string trimright $l "\r"]
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set out {}
    set found 0
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {[llength $t] == 0} { lappend out $l; continue }
        set c [string tolower [string index [lindex $t 0] 0]]
        if {[string tolower [lindex $t 0]] eq ".subckt" && [lindex $t 1] eq $cell} { set found 1 }
        if {$c eq "m" && [llength $t] >= 6 && [lsearch -exact $mosmodels [string tolower [lindex $t 5]]] >= 0} {
            set params {}
            foreach p [lrange $t 6 end] {
                lappend params [string tolower $p]
            }
            set l [join [concat "X[lindex $t 0]" [lrange $t 1 4] [string tolower [lindex $t 5]] $params] " "]
        } elseif {$c eq "x"} {
            set nt {}
            foreach p $t {
                if {[string first = $p] > 0} { set p [string tolower $p] }
                lappend nt $p
            }
            set l [join $nt " "]
        }
        lappend out $l
    }
    set fh [open $dst w]
    puts $fh [join $out "\n"]
    close $fh
    return $found
}

set nlay [file join $outdir layout.spice]
set nsch [file join $outdir schematic.spice]
if {![normalise $layout $nlay $lvscell]} { lvs_result $lvscell 0 "no .subckt $lvscell in $layout" }
if {![normalise $schem  $nsch $lvscell]} { lvs_result $lvscell 0 "no .subckt $lvscell in $schem" }

set report [file join $outdir lvs.report]
file delete -force $report
if {[catch {lvs "$nlay $lvscell" "$nsch $lvscell" $setup $report} err]} {
    lvs_result $lvscell 0 "netgen error: $err"
}
if {![file readable $report]} { lvs_result $lvscell 0 "netgen wrote no $report" }

# ---- judge the report ------------------------------------------------------------
set fh [open $report r]
set rep [read $fh]
close $fh
# the top cell is compared last: judge from its "Subcircuit summary:" onwards
set i [string last "Subcircuit summary:" $rep]
if {$i < 0} { lvs_result $lvscell 0 "no subcircuit summary in $report" }
set top [string range $rep $i end]

set reasons {}
foreach what {devices nets} {
    if {[regexp "Number of $what: *(\\d+)\[^\\n\]*\\|Number of $what: *(\\d+)" $top -> n1 n2] && $n1 != $n2} {
        lappend reasons "$what count layout $n1 vs schematic $n2"
    }
}
# per-class device count lines like "sg13_lv_nmos (4)   |sg13_lv_nmos (3) **Mismatch**"
foreach l [split $top "\n"] {
    if {[regexp {^(\S+) \((\d+)\)\s*\|(\S+) \((\d+)\)\s*\*\*Mismatch\*\*} $l -> c1 n1 c2 n2]} {
        lappend reasons "$c1 count $n1 vs $c2 $n2"
    }
}
if {[regexp {failed pin matching} $top] || [regexp {Subcircuit pins:.*?\*\*Mismatch\*\*.*?-{20,}} $top]} {
    lappend reasons "pin mismatch"
}
if {[regexp -nocase {property errors} $top]} {
    # first offending device and property, e.g.
    #   sg13_lv_nmos:2 vs. sg13_lv_nmos:MMNB:
    #    w circuit1: 4.5e-07   circuit2: 3e-07   (delta=40%, cutoff=1%)
    if {[regexp {\n(\S+) vs\. (\S+):\n\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $top -> d1 d2 p v1 v2]} {
        set n [regexp -all {\(delta=} $top]
        lappend reasons "property mismatch: $p layout $d1 $v1 vs schematic [string trimright $d2 :] $v2 ($n in all)"
    } else {
        lappend reasons "property mismatch"
    }
}
if {[regexp {Netlists do not match} $top]} { lappend reasons "netlists do not match" }
if {![regexp {Final result: Circuits match uniquely} $top] && ![llength $reasons]} {
    lappend reasons "no unique match"
}
if {[llength $reasons]} {
    lvs_result $lvscell 0 "[join $reasons {; }] (see $report)"
}
lvs_result $lvscell 1 ""
