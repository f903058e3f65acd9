`timescale 1ns / 1ps

module rodivo_tspc_dff_1 (CLK, D, Q, QN);
  input CLK;
  input D;
  output Q;
  output QN;

  reg state;

  always @(posedge CLK)
    state <= D;

  assign Q = state;
  assign QN = ~state;
endmodule
