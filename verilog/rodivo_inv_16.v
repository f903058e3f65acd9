`timescale 1ns / 1ps

module rodivo_inv_16 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
