`timescale 1ns / 1ps

module rodivo_nor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A | B);

  // specify block written by rodivo.characterize.specify from rodivo_typ_1p20V_25C.lib
  // delays at 0.03 ns input slew and 2 fF load
  specify
    (A -=> Y) = (0.049, 0.030);
    (B -=> Y) = (0.045, 0.028);
  endspecify
endmodule
