// spine: two-level domino AND tree (merit-carry block test).
// 8 inputs -> 4 x me_dand2_x1 (level 1) -> 2 x me_dand2_x1 (level 2) -> 2 outputs.
// Every domino gate is clocked by clk: precharge while clk is low, evaluate while high.
// Inputs are launched and domino outputs captured on the FALLING edge of clk, so the
// domino inputs are stable through precharge and evaluate, and the outputs are sampled
// at the end of evaluate.  The kit has no negative-edge flop: synthesis maps these to
// sg13g2_dfrbp_1 with an inverted clock.
// me_dand2_x1 is instantiated by hand; synthesis sees it only through its Liberty
// (a black box), so it cannot be optimised away or remapped.
module spine (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [7:0] d,
  output reg  [1:0] q
);
  reg  [7:0] d_r;
  wire [3:0] l1;
  wire [1:0] l2;

  always @(negedge clk or negedge rst_n)
    if (!rst_n) d_r <= 8'b0;
    else        d_r <= d;

  me_dand2_x1 u_l1_0 (.A(d_r[0]), .B(d_r[1]), .CLK(clk), .X(l1[0]));
  me_dand2_x1 u_l1_1 (.A(d_r[2]), .B(d_r[3]), .CLK(clk), .X(l1[1]));
  me_dand2_x1 u_l1_2 (.A(d_r[4]), .B(d_r[5]), .CLK(clk), .X(l1[2]));
  me_dand2_x1 u_l1_3 (.A(d_r[6]), .B(d_r[7]), .CLK(clk), .X(l1[3]));
  me_dand2_x1 u_l2_0 (.A(l1[0]),  .B(l1[1]),  .CLK(clk), .X(l2[0]));
  me_dand2_x1 u_l2_1 (.A(l1[2]),  .B(l1[3]),  .CLK(clk), .X(l2[1]));

  always @(negedge clk or negedge rst_n)
    if (!rst_n) q <= 2'b0;
    else        q <= l2;
endmodule
