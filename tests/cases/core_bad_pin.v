// rodivo_core with a pin that the inverter does not have
module rodivo_core (clk_in, div_out);
 input clk_in;
 output div_out;
 rodivo_inv_1 clk_in_inv (.A(clk_in), .Z(div_out));
endmodule
