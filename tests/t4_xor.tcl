# Test 4: no kit cell reproduced: a KLayout XOR of Activ, GatPoly and Metal1 of each
# half-row of every cell, both orientations, against every kit cell of the same or smaller
# width (scripts/xor_kit.py).
source [file join [file dirname [info script]] lib.tcl]
cd $top
foreach c $CELLS {
    lassign [run [python_exe] scripts/xor_kit.py run/$c/$c.gds $c --out run/$c/xor] rc out
    if {$rc} { bad "xor $c: [lastline $out]" } else { ok [lastline $out] }
}
# the check itself must catch copies: kit cells placed in either half, mirrored, embedded
# in a wider cell, or nudged (tests/cases/xor/make_cases.py; an unrelated cell passes); and
# its threshold MC(xor_thresh) is where it should be: a copy whose Metal1 differs by 0.99 x
# the threshold is caught, one that differs by 1.01 x passes
lassign [run [python_exe] tests/cases/xor/make_cases.py --dir run/tests/xor_cases --check] rc out
foreach l [split $out \n] { if {[regexp {^(  ok|  BAD)|Metal1 XOR} $l]} { puts "     [string trim $l]" } }
if {$rc} { bad "xor cases: [lastline $out]" } else { ok "xor cases: copied kit cells caught ([lastline $out])" }
finish "t4 no kit cell reproduced in $CELLS"
