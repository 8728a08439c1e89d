# func/equations.tcl: the paper's equations, one Tcl proc per module, and the one table
# that maps each cell of cells/LIST to its proc.  func/run.tcl computes every expected
# output from these procs alone: not from the registry's `function` nor from the Verilog
# model (both are written by the same hands as the cell; the equations are the paper's).
# scripts/vmodel.tcl judges the delivered Verilog model (verilog/CELL.v) by the same procs.
#
# A proc takes a dict input pin -> 0/1 and returns a dict output pin -> 0/1, one entry
# for each output of the cell.  Reference: ../shared/refs/perri-corsonello-radix4-prefix-trees.txt
# (bit i+3 is pin 3, bit i is pin 0).

namespace eval eq {}

# the per-cell mapping, the one place a cell meets its equation: cell -> proc
# (Group2_new equation (3), Group3_new and Group4 equation (4) add their lines here)
set eq::CELLS {
    me_dand2_x1  eq::and2
    me_g1new_x1  eq::group1
}

# footed domino AND2 (the library's first cell): X = A B
proc eq::and2 {in} {
    dict with in {}
    return [dict create X [expr {$A & $B}]]
}

# Group1_new, equations (1)-(2): p = a + b, g = a b for each bit;
#   GP = p3 p2 p1 p0
#   GG = g3 + p3 g2 + p3 p2 g1 + p3 p2 p1 g0
proc eq::group1 {in} {
    foreach i {0 1 2 3} {
        set a [dict get $in A$i]
        set b [dict get $in B$i]
        set p($i) [expr {$a | $b}]
        set g($i) [expr {$a & $b}]
    }
    set GP [expr {$p(3) & $p(2) & $p(1) & $p(0)}]
    set GG [expr {$g(3) | ($p(3) & $g(2)) | ($p(3) & $p(2) & $g(1)) | ($p(3) & $p(2) & $p(1) & $g(0))}]
    return [dict create GG $GG GP $GP]
}
