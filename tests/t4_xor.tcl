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
# in a wider cell, or nudged (tests/cases/xor/make_cases.py; an unrelated cell passes)
lassign [run [python_exe] tests/cases/xor/make_cases.py --dir run/tests/xor_cases --check] rc out
if {$rc} { bad "xor cases: [lastline $out]" } else { ok "xor cases: copied kit cells caught ([lastline $out])" }
finish "t4 no kit cell reproduced in $CELLS"
