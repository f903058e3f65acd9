// rodivo_core with a port that has no direction
module rodivo_core (clk_in, div_out, mc);
 input clk_in;
 output div_out;
 wire clk_n;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(div_out));
endmodule
