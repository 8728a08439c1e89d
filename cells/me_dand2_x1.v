// me_dand2_x1: footed domino AND2 with keeper (merit-carry).
// Functional model: precharge while CLK is low (X low); while CLK is high the gate
// evaluates and X rises once A&B is seen, and then holds high until CLK falls
// (a domino output can only rise during evaluate).
`timescale 1ns/1ps
module me_dand2_x1 (A, B, CLK, X);
  input A, B, CLK;
  output X;
  reg X;
  always @(A or B or CLK) begin
    if (!CLK)
      X = 1'b0;
    else if (A & B)
      X = 1'b1;
  end
endmodule
