# Test 4: no kit cell reproduced: a KLayout XOR of Activ, GatPoly and Metal1 of each
# half-row of every cell, both orientations, against every kit cell of the same or smaller
# width (scripts/xor_kit.py).
source [file join [file dirname [info script]] lib.tcl]
cd $top
foreach c $CELLS {
    lassign [run [python_exe] scripts/xor_kit.py run/$c/$c.gds $c --out run/$c/xor] rc out
    if {$rc} { bad "xor $c: [lastline $out]" } else { ok [lastline $out] }
}
finish "t4 no kit cell reproduced in $CELLS"
