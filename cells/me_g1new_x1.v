// me_g1new_x1: CDL Group1_new of Perri & Corsonello (merit-carry), equations (1)-(2):
//   p = a + b, g = a b;  GP = p3 p2 p1 p0;  GG = g3 + p3 g2 + p3 p2 g1 + p3 p2 p1 g0.
// Functional model: precharge while CLK is low (GG = GP = 0); while CLK is high the cell
// evaluates: an output rises once its function of the inputs is seen and then holds high
// until CLK falls (a domino output can only rise during evaluate).
`timescale 1ns/1ps
module me_g1new_x1 (A0, A1, A2, A3, B0, B1, B2, B3, CLK, GG, GP);
  input A0, A1, A2, A3, B0, B1, B2, B3, CLK;
  output GG, GP;
  reg GG, GP;
  wire p0 = A0 | B0, p1 = A1 | B1, p2 = A2 | B2, p3 = A3 | B3;
  wire g0 = A0 & B0, g1 = A1 & B1, g2 = A2 & B2, g3 = A3 & B3;
  always @(p0 or p1 or p2 or p3 or g0 or g1 or g2 or g3 or CLK) begin
    if (!CLK) begin
      GG = 1'b0;
      GP = 1'b0;
    end else begin
      if (g3 | p3 & g2 | p3 & p2 & g1 | p3 & p2 & p1 & g0) GG = 1'b1;
      if (p3 & p2 & p1 & p0) GP = 1'b1;
    end
  end
endmodule
