// ref/me_g1new_x1.v: the static CMOS reference of me_g1new_x1 (merit-carry), the same
// function as equations (1)-(2) of Perri & Corsonello, written as the radix-4 prefix
// tree itself (8 inputs, 2 outputs):
//   p = a | b, g = a & b per bit;
//   (G10, P10) = (g1 | p1 g0, p1 p0), (G32, P32) = (g3 | p3 g2, p3 p2);
//   GG = G32 | P32 G10, GP = P32 P10.
// ref/synth.tcl maps it onto the kit's sg13g2_stdcell with a delay-oriented ABC run,
// so the tree stays a tree; ref/sta.tcl times it with OpenSTA on the kit's Liberty.
module me_g1new_x1_static (A0, A1, A2, A3, B0, B1, B2, B3, GG, GP);
  input  A0, A1, A2, A3, B0, B1, B2, B3;
  output GG, GP;
  wire p0 = A0 | B0, p1 = A1 | B1, p2 = A2 | B2, p3 = A3 | B3;
  wire g0 = A0 & B0, g1 = A1 & B1, g2 = A2 & B2, g3 = A3 & B3;
  wire G10 = g1 | (p1 & g0), P10 = p1 & p0;
  wire G32 = g3 | (p3 & g2), P32 = p3 & p2;
  assign GG = G32 | (P32 & G10);
  assign GP = P32 & P10;
endmodule
