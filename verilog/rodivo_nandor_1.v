`timescale 1ns / 1ps

module rodivo_nandor_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = ~(A & (B | C));

  // specify block written by rodivo.characterize.specify from rodivo_typ_1p20V_25C.lib
  // delays at 0.03 ns input slew and 2 fF load
  specify
    (B -=> Y) = (0.090, 0.040);
    (C -=> Y) = (0.087, 0.037);
    (A -=> Y) = (0.029, 0.034);
  endspecify
endmodule
