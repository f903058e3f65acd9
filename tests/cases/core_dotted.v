// an escaped net name with a dot, which netgen would merge with another
module rodivo_core (clk_in, div_out);
 input clk_in;
 output div_out;
 wire \clk.n ;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(\clk.n ));
 rodivo_inv_1 out_inv (.A(\clk.n ), .Y(div_out));
endmodule
