# Rule-group cases of the library DRC run (tests/t1_cell.tcl, tests/t6_faults.tcl), microns.
# The kit DRC call of scripts/drc.tcl runs, of run_drc.py's rule groups (its flags in
# brackets): the main deck's front end (FEOL: --no_feol), back end (BEOL: --no_beol),
# forbidden layers, pins, off-grid (--no_offgrid) and angle (--no_angle) checks, the
# recommended rules of both decks (--no_recommended), and the extra-rules deck
# sg13g2_maximal.drc (--disable_extra_rules); not density (--no_density) and not antenna
# (only with --antenna).  For each group one rule: a case just past it, which must fail
# naming that rule on the planted shapes and nothing else, and a case just inside it, which
# must give 0 errors.  So a call that loses a group fails the suite (t6 adds each flag to a
# patched copy of the call).
#
# Each case is a renamed copy (mc_case_<group>_<case>) of the first library cell
# (me_dand2_x1) with the shapes below added, in its own case group, alone; the shapes lie
# in that cell's empty upper half-row (between its VDD rail's Metal1, which ends at y 4.0,
# and its VSS rail's, from 7.34, it draws no Metal1, GatPoly or Metal2; its taps' Activ ends
# at 3.93 and starts at 7.41), or for TopMetal2, which it does not draw, over and above it.  Every size comes from the rule (tech/params.tcl, compared with the kit's
# value by t1) and MC(grid); every coordinate is on the grid but the off-grid case's one.
#
# drcg_cases returns one entry a case: {group case rule expect what shapes}; shapes: a list
# of {layer datatype x0 y0 x1 y1} (a rectangle) or {layer datatype x0 y0 x1 y1 x2 y2 ...}
# (a polygon), in the cell's coordinates.
proc drcg_f {args} { lmap v $args { format %.3f $v } }
proc drcg_cases {} {
    global MC
    set g $MC(grid)
    # the lower left of each case's shapes in the upper half-row
    lassign {0.50 4.50} ax ay
    set DRCG_CASES {}

    # FEOL (feol/5_8_gatpoly.drc) Gat.a: a GatPoly bar one grid step narrower than the rule,
    # and one exactly at it (1 um long: its area stays above Gat.e's 0.09 um^2)
    foreach {case w expect} [list gat_a_past [expr {$MC(gat_a) - $g}] FAIL gat_a_inside $MC(gat_a) PASS] {
        lappend DRCG_CASES [list feol $case Gat.a $expect "GatPoly bar [format %.3f $w] wide (Gat.a $MC(gat_a))" \
            [list [list 5 0 {*}[drcg_f $ax $ay [expr {$ax + $w}] [expr {$ay + 1.0}]]]]]
    }

    # BEOL (beol/5_17_metaln.drc) M2.b: two Metal2 bars MC(m2_a) wide, 1 um long, a gap one
    # grid step under the rule and one exactly at it
    foreach {case gap expect} [list m2_b_past [expr {$MC(m2_b) - $g}] FAIL m2_b_inside $MC(m2_b) PASS] {
        set x2 [expr {$ax + $MC(m2_a) + $gap}]
        lappend DRCG_CASES [list beol $case M2.b $expect "Metal2 gap [format %.3f $gap] (M2.b $MC(m2_b))" [list \
            [list 10 0 {*}[drcg_f $ax $ay [expr {$ax + $MC(m2_a)}] [expr {$ay + 1.0}]]] \
            [list 10 0 {*}[drcg_f $x2 $ay [expr {$x2 + $MC(m2_a)}] [expr {$ay + 1.0}]]]]]
    }

    # extra rules (rule_decks/sg13g2_maximal.drc) M2.d: a Metal2 box 2 x MC(m2_a) wide, as high
    # as the shortest on-grid box of area MC(m2_d) (inside), and one grid step lower (past)
    set w [expr {2 * $MC(m2_a)}]
    set h [expr {ceil($MC(m2_d) / $w / $g - 1e-9) * $g}]
    foreach {case hh expect} [list m2_d_past [expr {$h - $g}] FAIL m2_d_inside $h PASS] {
        lappend DRCG_CASES [list extra $case M2.d $expect \
            "Metal2 box [format %.3f $w] x [format %.3f $hh] = [format %.5f [expr {$w * $hh}]] um^2 (M2.d $MC(m2_d))" \
            [list [list 10 0 {*}[drcg_f $ax $ay [expr {$ax + $w}] [expr {$ay + $hh}]]]]]
    }

    # recommended (beol/5_25_topmetal2.drc, "if RECOMMENDED") TM2.bR: a TopMetal2 line 1 um
    # wider than MC(tm2_br_w) and a line MC(tm2_a) wide beside it, both 1 um longer than
    # MC(tm2_br_cr), the gap one grid step under MC(tm2_br) and exactly at it (both above TM2.b)
    set wl [expr {$MC(tm2_br_w) + 1.0}]
    set ll [expr {$MC(tm2_br_cr) + 1.0}]
    foreach {case gap expect} [list tm2_br_past [expr {$MC(tm2_br) - $g}] FAIL tm2_br_inside $MC(tm2_br) PASS] {
        set y2 [expr {$wl + $gap}]
        lappend DRCG_CASES [list recommended $case TM2.bR $expect \
            "TopMetal2 lines [format %.3f $wl] and $MC(tm2_a) wide, [format %.3f $ll] long, gap [format %.3f $gap] (TM2.bR $MC(tm2_br))" [list \
            [list 134 0 {*}[drcg_f $ax 0 [expr {$ax + $ll}] $wl]] \
            [list 134 0 {*}[drcg_f $ax $y2 [expr {$ax + $ll}] [expr {$y2 + $MC(tm2_a)}]]]]]
    }

    # off-grid (geometry/3_1_offgrid.drc): a Metal2 box whose right edge lies one database unit
    # (MC(gds_dbu)) off the grid, and the same box on the grid
    set w [expr {2 * $MC(m2_a)}]
    foreach {case d expect} [list m2_past $MC(gds_dbu) FAIL m2_inside 0 PASS] {
        lappend DRCG_CASES [list offgrid $case metal2_drw_Offgrid $expect \
            "Metal2 box, right edge [format %.3f $d] um off the $g grid" \
            [list [list 10 0 {*}[drcg_f $ax $ay [expr {$ax + $w + $d}] [expr {$ay + 1.0}]]]]]
    }

    # angle (geometry/3_2_angle.drc, Metal2 edges 0/45/90 degrees only): a 1 um Metal2 square
    # with its upper right corner cut off, the cut c by c (45 degrees, inside) or c wide and
    # one grid step higher (past); every corner stays obtuse, the cut shorter than M2.g's 0.5
    set c 0.20
    set x1 [expr {$ax + 1.0}]
    set y1 [expr {$ay + 1.0}]
    foreach {case d expect} [list m2_past $g FAIL m2_inside 0 PASS] {
        lappend DRCG_CASES [list angle $case metal2_drw_Angle45 $expect \
            "Metal2 corner cut [format %.3f $c] x [format %.3f [expr {$c + $d}]] ([format %.2f [expr {atan2($c + $d, $c) * 45 / atan(1)}]] degrees)" \
            [list [list 10 0 {*}[drcg_f $ax $ay $x1 $ay $x1 [expr {$y1 - $c - $d}] [expr {$x1 - $c}] $y1 $ax $y1]]]]
    }

    # pin (pin/7_4_pin.drc) Pin.e: a Metal1 box with a Metal1 pin (8/2) box one grid step higher
    # than it (past) and the same as it (inside)
    set w [expr {2 * $MC(m2_a)}]
    foreach {case d expect} [list m1_past $g FAIL m1_inside 0 PASS] {
        lappend DRCG_CASES [list pin $case Pin.e $expect \
            "Metal1 pin [format %.3f $d] um past its Metal1 (Pin.e: enclosure 0)" [list \
            [list 8 0 {*}[drcg_f $ax $ay [expr {$ax + $w}] [expr {$ay + 0.6}]]] \
            [list 8 2 {*}[drcg_f $ax $ay [expr {$ax + $w}] [expr {$ay + 0.6 + $d}]]]]]
    }

    # forbidden layers (forbidden/3_2_forbidden.drc): a presence rule, with no distance to sit
    # on: a 0.5 um BasPoly (13/0) square fails, the same square on GatPoly, the poly the kit's
    # devices use, passes
    foreach {case l expect} [list baspoly_past 13 FAIL baspoly_inside 5 PASS] {
        lappend DRCG_CASES [list forbidden $case forbidden.baspoly $expect \
            "0.5 um square on [expr {$l == 13 ? {BasPoly (13/0)} : {GatPoly (5/0)}}]" \
            [list [list $l 0 {*}[drcg_f $ax $ay [expr {$ax + 0.5}] [expr {$ay + 0.5}]]]]]
    }
    return $DRCG_CASES
}
