// rodivo_core with the resampling flip-flop left out: rodivo_tspc_dff_1 is not used
module rodivo_core (clk_in, div_out, mc);
 input clk_in;
 output div_out;
 input mc;
 wire clk_n;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(clk_n));
 rodivo_tspc_div23_1 div23 (.CLK(clk_n), .MC(mc), .Q(div_out));
endmodule
