// rodivo_core, register-transfer model of the divider test path: the function that the
// structural netlist rodivo_core.v builds from the library's cells, and the block's Verilog
// view in the sign-off configuration. The divide-by-2/3 cell counts on the rising edge of
// clk_in, (q, qd) running 10, 01, 00 while mc is high and 10, 01 while it is low; div_out is
// the complement of q two clock edges later.

module rodivo_core (clk_in, mc, div_out);
  input clk_in;
  input mc;
  output div_out;

  reg q = 1'b0;
  reg qd = 1'b0;
  reg sample = 1'b0;
  reg retimed = 1'b0;

  always @(posedge clk_in) begin
    q <= ~(q | (mc & qd));
    qd <= q;
    sample <= q;
    retimed <= ~sample;
  end

  assign div_out = retimed;
endmodule
