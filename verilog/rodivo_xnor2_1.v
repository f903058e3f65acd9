`timescale 1ns / 1ps

module rodivo_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A ^ B);

  // specify block written by rodivo.characterize.specify from rodivo_typ_1p20V_25C.lib
  // delays at 0.03 ns input slew and 2 fF load
  specify
    (A => Y) = (0.081, 0.088);
    (B => Y) = (0.085, 0.099);
  endspecify
endmodule
