// rodivo_core cut off before its end
module rodivo_core (clk_in, div_out, mc);
 input clk_in;
 output div_out;
 input mc;
 wire clk_n;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(clk_n));
 rodivo_tspc_div23_1 div23 (.CLK(clk_n),
