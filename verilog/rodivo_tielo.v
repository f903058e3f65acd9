`timescale 1ns / 1ps

module rodivo_tielo (L);
  output L;

  assign L = 1'b0;
endmodule
