# Mapping cases of the library DRC run for tests/t1_cell.tcl (microns).  They go into the
# GDS of the library's one kit DRC run as case groups (scripts/check.tcl -lib -cases), so
# they cost no DRC start-up of their own and their errors do not fail the library.
#
# m1b  a renamed copy (LIBMAP_COPY) of the first library cell with one more Metal1 bar,
#      LIBMAP_BAR {width length bottom-y}, in the cell's upper half, its right edge
#      LIBMAP_EDGE inside the cell's right edge; the group holds the copy alone and in the
#      region pairs (beside itself in every orientation).  Alone the copy is clean; beside
#      its own mirror image (R0 | MY, or the same turned round, MX | R180; the region
#      places one of the two) the two bars face each other 2 x LIBMAP_EDGE =
#      MC(m1_b) - 2 x MC(grid) apart.  Want: M1.b at exactly the pairs so placed, no other
#      error in the group.
# ctl  the kit-only control region alone, with a Metal2 square (no standard cell draws
#      Metal2) LIBMAP_SQ {x y side}, side under M2.a, its lower left x, y from the region's,
#      so in the first kit cell.  Want: a control failure, every error in the control
#      region, on that kit cell.
# in   a renamed copy (mc_case_in) of the first library cell with a Metal1 square LIBMAP_IN
#      {x y side} (cell coordinates, the cell's upper half; side under M1.a), alone.  The
#      kit deck reports its errors inside the copy.  Want: every error of the group named
#      "mc_case_in (inside)", on Metal1 rules only.
set LIBMAP_COPY mc_case_m1b
set LIBMAP_BAR  {0.20 1.00 5.00}
set LIBMAP_EDGE [expr {($MC(m1_b) - 2 * $MC(grid)) / 2}]
set LIBMAP_SQ   {0.20 1.00 0.10}
set LIBMAP_IN   {1.00 5.00 0.10}
