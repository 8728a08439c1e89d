# Test 1: every cell rebuilt from its .mag and schematic; kit DRC 0 on the cell and on its
# abutment array; netgen LVS match with no property error; the kit's KLayout LVS deck
# (strict top-level ports) matches.
source [file join [file dirname [info script]] lib.tcl]
cd $top
foreach c $CELLS {
    lassign [run make -s cell C=$c] rc out
    if {$rc} { bad "make cell C=$c: [lastline $out]"; continue }
    ok [lastline $out]
    lassign [run make -s check C=$c] rc out
    foreach l [split $out \n] { if {[regexp {^(DRC|LVS|KLVS) } $l]} { puts "     $l" } }
    if {$rc} { bad "make check C=$c: [lastline $out]" } else { ok "make check C=$c" }
}
finish "t1 cells rebuilt, DRC 0 (cell + abutment), LVS match (netgen and kit deck): $CELLS"
