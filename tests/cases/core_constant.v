// rodivo_core with the divider's mode tied to a constant, which needs a tie cell
module rodivo_core (clk_in, div_out);
 input clk_in;
 output div_out;
 wire clk_n;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(clk_n));
 rodivo_tspc_div23_1 div23 (.CLK(clk_n), .MC(1'b1), .Q(div_out));
endmodule
