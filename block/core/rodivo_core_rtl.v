// rodivo_core, register-transfer model of the divider test path: the function that the
// structural netlist rodivo_core.v builds from the library's cells, and the block's Verilog
// view in the sign-off configuration. Stage 1 counts on the rising edge of clk_in, (q, qd)
// running 10, 01, 00 while mc is high and 10, 01 while it is low; div_out is the complement of q
// two clock edges later. Stage 2 counts on the rising edge of CKO (the complement of stage 1's qd)
// in divide by 3, and core_out is the complement of its qd.

module rodivo_core (clk_in, mc, div_out, core_out);
  input clk_in;
  input mc;
  output div_out;
  output core_out;

  reg q = 1'b0;
  reg qd = 1'b0;
  reg sample = 1'b0;
  reg retimed = 1'b0;
  reg q2 = 1'b0;
  reg qd2 = 1'b0;

  // stage 2 steps at the clk_in edge where stage 1's qd falls and CKO rises; written here rather
  // than on CKO, whose first value at time zero would count as an edge
  always @(posedge clk_in) begin
    q <= ~(q | (mc & qd));
    qd <= q;
    sample <= q;
    retimed <= ~sample;
    if (qd && !q) begin
      q2 <= ~(q2 | qd2);
      qd2 <= q2;
    end
  end

  assign div_out = retimed;
  assign core_out = ~qd2;
endmodule
