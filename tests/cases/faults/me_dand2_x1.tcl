# Where the planted faults of me_dand2_x1 go (microns, cell coordinates).
# m1space: a Metal1 bar 0.10 above the VDD rail (M1.b asks 0.18), added to the GDS
set FAULT(m1space)  {metal1 1.00 4.10 1.60 4.40}
# contact: the poly contact of input A, the only contact of A's gate node
set FAULT(contact)  {pc 1.84 0.97 2.00 1.13}
# inner: the Activ between the gates of A and B (node n1) cut across
set FAULT(inner)    {ndiff 1.58 0.40 1.78 0.86}
# lefpin: LEF pin A moved by this much in x, off its Metal1 shape
set FAULT(lefpin)   {A 1.00}
