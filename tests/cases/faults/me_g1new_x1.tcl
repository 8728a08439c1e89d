# Where the planted faults of me_g1new_x1 go (microns, cell coordinates; tests/fault_mag.tcl
# applies them to a copy of cells/me_g1new_x1.mag).
#
# swap: the user's fault (issue 7, item 4): g_{i+3} and g_i swapped.  The a3 b3 branch of
# the ~G32 stack (MG32C3 gate A3 at x 9.94, MG32D3 gate B3 at x 10.37, top half row) is cut
# from A3/B3 and wired to A0/B0, and the a0 b0 branch of ~G10 (MG10C0 gate A0 at x 9.43,
# MG10D0 gate B0 at x 9.00, bottom half row) is cut from A0/B0 and wired to A3/B3:
#   MG10D0 (x 9.00): the L1 arch (B0) cut left of its riser; poly contact + Via1 on the
#     riser; Metal2 up to y 4.20 and across to the B3 hop (its Metal1 stretched to x 10.925)
#   MG10C0 (x 9.43): the L2 arch (A0) cut left of its riser; contact + Via1; Metal2 up to
#     y 3.70, across to x 11.965 and up to a contact + Via1 on the A3 riser of MG32A3 (x 11.90)
#   MG32C3 (x 9.94): its riser cut from the L4 arch (A3); contact + Via1 on the stub;
#     Metal2 at y 5.51 across to x 5.92 and down to a Via1 on the A0 pin
#   MG32D3 (x 10.37): its riser cut below the B3 hop contact; contact + Via1 on the stub;
#     Metal2 at y 5.10 across to x 7.20 and down to a Via1 on the B0 pin
# The copy is clean in Magic DRC (euclidean, drc(full)).  What it breaks: netgen LVS
# against the schematic fails (the four gates sit on other nets), and the function: with
# A3 = B3 = 1 and every other input 0 the good cell gives GG = 1 (g3), the swapped one
# GG = 0 (its ~G32 now holds a0 b0 in place of a3 b3, and the a3 b3 it gained sits in ~G10,
# behind p3 p2 p1 = 1 0 0); GP is unchanged (the P stacks are untouched).
set FAULT(swap) {
    {erase poly 8.65 2.035 9.00 2.165}
    {paint poly 8.85 1.90 9.15 2.20}
    {paint polycont 8.92 1.97 9.08 2.13}
    {paint metal1 8.855 1.945 9.145 2.265}
    {paint via1 8.90 1.95 9.10 2.15}
    {paint metal2 8.90 1.905 9.10 4.30}
    {paint metal2 8.90 4.10 10.88 4.30}
    {paint metal2 10.68 4.10 10.88 4.765}
    {paint metal1 10.57 4.56 10.925 4.77}
    {paint via1 10.68 4.565 10.88 4.765}
    {paint metal2 10.635 4.565 10.925 4.765}
    {erase poly 9.15 2.455 9.43 2.585}
    {paint poly 9.345 2.29 9.645 2.59}
    {paint polycont 9.415 2.36 9.575 2.52}
    {paint metal1 9.35 2.335 9.64 2.655}
    {paint via1 9.395 2.34 9.595 2.54}
    {paint metal2 9.395 2.295 9.595 3.80}
    {paint metal2 9.395 3.60 12.065 3.80}
    {paint metal2 11.865 3.60 12.065 5.655}
    {paint poly 11.815 5.36 12.115 5.66}
    {paint polycont 11.885 5.43 12.045 5.59}
    {paint metal1 11.82 5.295 12.11 5.615}
    {paint via1 11.865 5.41 12.065 5.61}
    {erase poly 9.94 4.265 10.07 5.18}
    {paint poly 9.75 5.36 10.05 5.66}
    {paint polycont 9.82 5.43 9.98 5.59}
    {paint metal1 9.70 5.385 10.10 5.615}
    {paint via1 9.80 5.41 10.00 5.61}
    {paint metal2 5.82 5.41 10.045 5.61}
    {paint metal2 5.82 2.045 6.02 5.61}
    {paint via1 5.82 2.09 6.02 2.29}
    {erase poly 10.37 4.79 10.50 5.18}
    {paint poly 10.285 5.36 10.585 5.66}
    {paint polycont 10.355 5.43 10.515 5.59}
    {paint metal1 10.29 5.385 10.69 5.615}
    {paint via1 10.335 5.41 10.535 5.61}
    {paint metal2 10.335 5.00 10.535 5.655}
    {paint metal2 7.105 5.00 10.535 5.20}
    {paint metal2 7.105 2.005 7.305 5.20}
    {paint via1 7.105 2.05 7.305 2.25}
}

# The single-box faults of me_dand2_x1's kind, for this cell:
# m1space: a Metal1 bar 0.10 above the VDD rail (M1.b asks 0.18), added to the GDS; at
#   x 11.60..12.20 nothing else of Metal1 lies within 0.18 (the ng32 lane ends at x 11.28)
set FAULT(m1space)  {metal1 11.60 4.10 12.20 4.40}
# contact: the poly contact of input A0, the only contact of A0's gates (the risers of
#   MP10A0 and MG10C0, joined by the L2 arch)
set FAULT(contact)  {pc 5.685 2.02 5.845 2.18}
# inner: the Activ of node g10c (between the gates of MG10D0 and MG10C0, no contact) cut
#   across: g0 = a0 b0 is lost from ~G10 (GG wrong where only p3 p2 p1 g0 raises it)
set FAULT(inner)    {ndiff 9.18 0.70 9.38 1.50}
# lefpin: LEF pin A0 moved by this much in x, off its Metal1 shape (onto bare space)
set FAULT(lefpin)   {A0 -1.00}
