// rodivo_core with a feed-through assign
module rodivo_core (clk_in, div_out, mc);
 input clk_in;
 output div_out;
 input mc;
 wire clk_n;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(clk_n));
 assign div_out = clk_n;
endmodule
