// rodivo_core with connections by position, which the converter does not read
module rodivo_core (clk_in, div_out);
 input clk_in;
 output div_out;
 rodivo_inv_1 clk_in_inv (clk_in, div_out);
endmodule
