// spine: the block that uses every cell of the library (merit-carry block test).
// 16 inputs launched by flops; 8 of them -> 4 x me_dand2_x1 (level 1) -> 2 x me_dand2_x1
// (level 2) -> 2 outputs; the other 8 -> me_g1new_x1 (A0..A3, B0..B3) -> GG and GP, each
// captured, and GG with GP -> me_dand2_x1 (a CDL output driving a domino input) -> 1 output.
// Every domino gate is clocked by clk: precharge while clk is low, evaluate while high.
// Inputs are launched and domino outputs captured on the FALLING edge of clk, so the
// domino inputs are stable through precharge and evaluate, and the outputs are sampled
// at the end of evaluate.  The kit has no negative-edge flop: synthesis maps these to
// sg13g2_dfrbp_1 with an inverted clock.
// Our cells are instantiated by hand; synthesis sees them only through their Liberty
// (black boxes), so they cannot be optimised away or remapped.
module spine (
  input  wire        clk,
  input  wire        rst_n,
  input  wire [15:0] d,
  output reg  [4:0]  q
);
  reg  [15:0] d_r;
  wire [3:0]  l1;
  wire [1:0]  l2;
  wire        gg, gp, ggp;

  always @(negedge clk or negedge rst_n)
    if (!rst_n) d_r <= 16'b0;
    else        d_r <= d;

  me_dand2_x1 u_l1_0 (.A(d_r[0]), .B(d_r[1]), .CLK(clk), .X(l1[0]));
  me_dand2_x1 u_l1_1 (.A(d_r[2]), .B(d_r[3]), .CLK(clk), .X(l1[1]));
  me_dand2_x1 u_l1_2 (.A(d_r[4]), .B(d_r[5]), .CLK(clk), .X(l1[2]));
  me_dand2_x1 u_l1_3 (.A(d_r[6]), .B(d_r[7]), .CLK(clk), .X(l1[3]));
  me_dand2_x1 u_l2_0 (.A(l1[0]),  .B(l1[1]),  .CLK(clk), .X(l2[0]));
  me_dand2_x1 u_l2_1 (.A(l1[2]),  .B(l1[3]),  .CLK(clk), .X(l2[1]));

  // Group1_new: bits i..i+3 of a (d_r[11:8]) and b (d_r[15:12])
  me_g1new_x1 u_g1 (.A0(d_r[8]),  .A1(d_r[9]),  .A2(d_r[10]), .A3(d_r[11]),
                    .B0(d_r[12]), .B1(d_r[13]), .B2(d_r[14]), .B3(d_r[15]),
                    .CLK(clk), .GG(gg), .GP(gp));
  // a CDL output into a domino input
  me_dand2_x1 u_gg   (.A(gg), .B(gp), .CLK(clk), .X(ggp));

  always @(negedge clk or negedge rst_n)
    if (!rst_n) q <= 5'b0;
    else        q <= {ggp, gp, gg, l2};
endmodule
