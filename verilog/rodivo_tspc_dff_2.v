`timescale 1ns / 1ps

module rodivo_tspc_dff_2 (CLK, D, Q, QN);
  input CLK;
  input D;
  output Q;
  output QN;

  reg state;

  always @(posedge CLK)
    state <= D;

  assign Q = state;
  assign QN = ~state;

  // specify block written by rodivo.characterize.specify from rodivo_typ_1p20V_25C.lib
  // delays at 0.03 ns input slew and 2 fF load, checks at 0.07 ns clock and data slew
  specify
    (posedge CLK => (Q : D)) = (0.141, 0.175);
    (posedge CLK => (QN : D)) = (0.202, 0.171);
    $setuphold(posedge CLK, posedge D, 0.003, 0.055);
    $setuphold(posedge CLK, negedge D, 0.071, -0.063);
    $width(posedge CLK, 0.139);
    $width(negedge CLK, 0.123);
  endspecify
endmodule
