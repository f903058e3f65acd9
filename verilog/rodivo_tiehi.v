`timescale 1ns / 1ps

module rodivo_tiehi (H);
  output H;

  assign H = 1'b1;
endmodule
