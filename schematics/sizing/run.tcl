#!/usr/bin/env tclsh
# Keeper sizing runner for me_dand2_x1 (see schematics/me_dand2_x1.md).
#   tclsh schematics/sizing/run.tcl ?L ...?      (default: 0.13 0.26 0.39 0.50 0.65)
# Needs PDK_ROOT (kit at $PDK_ROOT/ihp-sg13g2), xschem, ngspice.  Everything it writes
# goes under run/sizing/ (one folder per simulation, each with a copy of the kit
# .spiceinit); the summary is run/sizing/summary.txt.
#
# Checks, on the schematic netlist (xschem, keeper L substituted):
#  fight: A=B=1 at tt, ss, sf, fs: D falls through VDD/2, X rises through VDD/2, D ends < 0.1 VDD
#  hold : 110 ns evaluate with A=0,B=1 and A=1,B=0 at ff (1.32 V, -40 C) and tt 125 C:
#         D stays >= 0.9 VDD and X <= 0.1 VDD
# and the DC keeper on-current / stack current ratio (currents deck) at every corner.
# A "none" variant (keeper removed) is run as reference.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tech params.tcl]
set cell me_dand2_x1
set ::env(PDK) $MC(pdk)
if {![info exists ::env(PDK_ROOT)] || ![file isdir $::env(PDK_ROOT)/$MC(pdk)/libs.tech/ngspice]} {
    puts stderr "error: nokit: no $MC(pdk) kit under PDK_ROOT"; exit 1
}
set kit $::env(PDK_ROOT)/$MC(pdk)/libs.tech
set Ls [expr {$argc ? $argv : {0.13 0.26 0.39 0.50 0.65}}]
set runroot [file join $root run sizing]
file mkdir $runroot

# ---- schematic netlist (simulation form: X-prefixed kit subcircuits) ------------------
set net [file join $runroot $cell.spice]
if {[catch {exec sh -c "cd '$root' && xschem -n -s -q -x --rcfile '$kit/xschem/xschemrc' \
        --tcl 'set lvs_netlist 0; set top_is_subckt 1' -o '$runroot' -N $cell.spice \
        schematics/$cell.sch" 2>@1} msg] || ![file exists $net]} {
    puts stderr "error: xschem netlisting failed: $msg"; exit 1
}
set fh [open $net]; set cellnet [read $fh]; close $fh
if {![regexp -line {^XMPK .*$} $cellnet]} { puts stderr "error: no XMPK in $net"; exit 1 }

proc cell_with_keeper {L} {
    global cellnet
    set out {}
    foreach l [split $cellnet "\n"] {
        if {[string match "XMPK *" $l]} {
            if {$L eq "none"} { set l "* keeper removed" } else {
                regsub {\ml=\S+} $l "l=${L}u" l
            }
        }
        lappend out $l
    }
    return [join $out "\n"]
}

proc corner_inc {c va vb} {
    global MC
    lassign $c lib vdd temp
    return ".lib cornerMOSlv.lib $lib\n.temp $temp\n.param vdd=$vdd va=$va vb=$vb\n"
}

# run one deck in its own folder; returns dict of measured values
proc sim {dir deck inc {cellsp ""}} {
    global here kit
    file mkdir $dir
    file copy -force $kit/ngspice/.spiceinit $dir/.spiceinit
    file copy -force [file join $here $deck] $dir/$deck
    set fh [open $dir/corner.inc w]; puts -nonewline $fh $inc; close $fh
    if {$cellsp ne ""} { set fh [open $dir/cell.spice w]; puts $fh $cellsp; close $fh }
    catch {exec sh -c "cd '$dir' && ngspice -b $deck > ngspice.log 2>&1"}
    set fh [open $dir/ngspice.log]; set log [read $fh]; close $fh
    set r {}
    foreach l [split $log "\n"] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)} $l -> k v]} { dict set r $k $v }
        if {[regexp {^RES (\S+) (\S+)} $l -> k v]} { dict set r $k $v }
    }
    return $r
}
proc get {r k} { expr {[dict exists $r $k] ? [dict get $r $k] : ""} }
proc fmt {v scale f} {
    if {$v eq ""} { return -- }
    return [format $f [expr {$v * $scale}]]
}

set fight {tt ss sf fs}
set hold  [list ff [list mos_tt 1.20 125]]
set lines {}
lappend lines "me_dand2_x1 keeper sizing (keeper W=0.30, stack 3 x 0.30/0.13), schematic netlist"
lappend lines ""
lappend lines "DC currents (uA): keeper Vgs=-VDD at Vds=-VDD (full) and -VDD/2 (half); stack all gates VDD, D at VDD / VDD/2"
foreach c {sf tt ss fs ff} {
    set r [sim [file join $runroot currents_$c] me_dand2_x1_currents.spice [corner_inc $MC(corner,$c) 1 1]]
    set isf [get $r is_full]; set ish [get $r is_half]
    if {$isf eq ""} { lappend lines "$c: currents deck failed (see run/sizing/currents_$c/ngspice.log)"; continue }
    set row [format "%s (%s): stack %.1f/%.1f" $c $MC(corner,$c) [expr {$isf*1e6}] [expr {$ish*1e6}]]
    foreach k [lsort [dict keys $r ik_full_*]] {
        set L [string range $k 8 end]
        set ikf [dict get $r $k]; set ikh [get $r ik_half_$L]
        append row [format "\n    L=%-4s keeper %5.1f/%5.1f  ratio %3.0f%%/%3.0f%%  DC fight D=%.3f V" $L \
                        [expr {$ikf*1e6}] [expr {$ikh*1e6}] [expr {100*$ikf/$isf}] [expr {100*$ikh/$ish}] \
                        [get $r vf_$L]]
        set ratio($c,$L) [expr {$ikf/$isf}]
    }
    append row [format "\n    output inverter trip point %.3f V" [get $r vtrip]]
    lappend lines $row
}
lappend lines ""
set allok {}
foreach L [concat $Ls none] {
    set ok 1
    set row "L=$L"
    foreach c $fight {
        set cc $MC(corner,$c)
        set r [sim [file join $runroot L${L}_fight_$c] me_dand2_x1_keeper.spice \
                   [corner_inc $cc 1 1] [cell_with_keeper $L]]
        set vdd [lindex $cc 1]
        set td [get $r t_d]; set tx [get $r t_x]; set de [get $r d_end]
        set pass [expr {$td ne "" && $tx ne "" && $de ne "" && $de < 0.1*$vdd}]
        if {!$pass} { set ok 0 }
        append row [format "\n    %s: CLK->D %s ps, CLK->X %s ps %s" $c [fmt $td 1e12 %.0f] [fmt $tx 1e12 %.0f] \
                        [expr {$pass ? "ok" : "FAIL"}]]
    }
    lappend lines "fight (A=B=1) $row"
    set row "L=$L"
    foreach h $hold {
        if {[llength $h] == 1} { set cc $MC(corner,$h); set hn $h } else { set cc $h; set hn tt125 }
        set vdd [lindex $cc 1]
        foreach {va vb} {0 1 1 0} {
            set r [sim [file join $runroot L${L}_hold_${hn}_A${va}B${vb}] me_dand2_x1_keeper.spice \
                       [corner_inc $cc $va $vb] [cell_with_keeper $L]]
            set dm [get $r d_min]; set xm [get $r x_max]; set de [get $r d_end]
            set pass [expr {$dm ne "" && $xm ne "" && $dm >= 0.9*$vdd && $xm <= 0.1*$vdd}]
            if {!$pass} { set ok 0 }
            append row [format "\n    %-5s A=%s B=%s: Dmin %s Dend %s Xmax %s V %s" $hn $va $vb \
                            [fmt $dm 1 %.3f] [fmt $de 1 %.3f] [fmt $xm 1 %.3f] [expr {$pass ? "ok" : "FAIL"}]]
        }
    }
    lappend lines "hold  (110 ns evaluate) $row"
    if {$L ne "none"} { lappend allok $L $ok }
}
lappend lines ""
# choice: among the candidates that pass every check, the one whose sf ratio (full Vds)
# is in 10..25 %, or else nearest to that band
set best ""; set bestd 1e9
foreach {L ok} $allok {
    set rt [expr {[info exists ratio(sf,$L)] ? $ratio(sf,$L) : ""}]
    lappend lines [format "L=%-4s sf ratio %s: %s" $L [fmt $rt 100 %.0f%%] \
                       [expr {$ok ? {all checks pass} : {FAILS a check}}]]
    if {!$ok || $rt eq ""} continue
    set d [expr {$rt < 0.10 ? 0.10 - $rt : ($rt > 0.25 ? $rt - 0.25 : 0)}]
    if {$d < $bestd} { set bestd $d; set best $L }
}
if {$best eq ""} {
    lappend lines "no candidate passes"
} else {
    lappend lines [format "chosen keeper L=%s (sf ratio %.0f%%%s)" $best [expr {100*$ratio(sf,$best)}] \
                       [expr {$bestd > 0 ? ", outside the 10-25 % target: nearest candidate" : ""}]]
}
set fh [open [file join $runroot summary.txt] w]; puts $fh [join $lines "\n"]; close $fh
puts [join $lines "\n"]
