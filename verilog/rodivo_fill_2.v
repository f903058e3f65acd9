`timescale 1ns / 1ps

module rodivo_fill_2 ();
endmodule
