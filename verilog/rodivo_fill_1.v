`timescale 1ns / 1ps

module rodivo_fill_1 ();
endmodule
