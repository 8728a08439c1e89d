# M1.b boundary cases for tests/t6_faults.tcl (microns, cell coordinates).  They are added
# to the same copy of the cell's GDS as the m1space fault, far right of the cell, so one kit
# DRC run checks them all and each error maps back to its case by x.
# Each case: two Metal1 bars BAR_W wide and BAR_L long, side by side in x with the gap
#   MC(m1_b) + k * MC(grid)      (tech/params.tcl: M1.b of the kit deck, the kit's grid)
# BAR_W is below the 0.30 wide-line limit of M1.e, so M1.b is the only spacing rule that
# applies; BAR_L x BAR_W is well above the Metal1 minimum area.
set DRC_BAR {0.20 1.00}
#   case        k   left edge x  bottom y  verdict
set DRC_CASES {
    m1b_under  -1   20.0         1.0       FAIL
    m1b_at      0   30.0         1.0       PASS
}
