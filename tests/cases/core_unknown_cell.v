// rodivo_core with an instance of a cell that is not in the library
module rodivo_core (clk_in, div_out, mc);
 input clk_in;
 output div_out;
 input mc;
 wire clk_n;
 wire div_q;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(clk_n));
 nokit_div23_1 div23 (.CLK(clk_n), .MC(mc), .Q(div_q));
 rodivo_tspc_dff_1 resample (.CLK(clk_n), .D(div_q), .Q(div_out));
endmodule
