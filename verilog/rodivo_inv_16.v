`timescale 1ns / 1ps

module rodivo_inv_16 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  // specify block written by rodivo.characterize.specify from rodivo_typ_1p20V_25C.lib
  // delays at 0.03 ns input slew and 2 fF load
  specify
    (A -=> Y) = (0.019, 0.018);
  endspecify
endmodule
