`timescale 1ns / 1ps

module rodivo_tap_1 ();
endmodule
