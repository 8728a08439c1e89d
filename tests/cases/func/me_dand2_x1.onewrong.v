// me_dand2_x1 with one vector wrong (a test case of the post-extraction function check):
// this model fires on A alone, so the vector A=1 B=0 evaluates to 1, which the
// extracted cell must contradict.
`timescale 1ns/1ps
module me_dand2_x1 (A, B, CLK, X);
  input A, B, CLK;
  output X;
  reg X;
  always @(A or B or CLK) begin
    if (!CLK)
      X = 1'b0;
    else if (A)
      X = 1'b1;
  end
endmodule
