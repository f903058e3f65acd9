// a bus port, an escaped net name and a block comment, as write_verilog gives them
module rodivo_core (clk_in, div_out, mc);
 input clk_in;
 output [1:0] div_out;
 input mc;
 wire \clk_n ;
 /* the divider's Q and the
    flip-flop's Q are the two bits */
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(\clk_n ));
 rodivo_tspc_div23_1 div23 (.CLK(\clk_n ), .MC(mc), .Q(div_out[1]));
 rodivo_tspc_dff_1 resample (.CLK(\clk_n ), .D(div_out[1]), .Q(div_out[0]));
endmodule
