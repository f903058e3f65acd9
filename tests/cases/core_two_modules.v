// two modules: a routed netlist has one
module rodivo_core (clk_in, div_out);
 input clk_in;
 output div_out;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(div_out));
endmodule
module spare (a, y);
 input a;
 output y;
 rodivo_inv_1 i (.A(a), .Y(y));
endmodule
