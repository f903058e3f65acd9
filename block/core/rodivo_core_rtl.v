// register model of rodivo_core, the block's Verilog view in the sign-off configuration
// stage 1 runs (q, qd) through 10, 01, 00 while mc_core is high and 10, 01 while it is low

module rodivo_core (clk_in, mc, div_sel_n, div_out, core_out);
  input clk_in;
  input mc;
  input div_sel_n;
  output div_out;
  output core_out;

  reg q = 1'b0;
  reg qd = 1'b0;
  reg q2 = 1'b0;
  reg qd2 = 1'b0;
  reg mc_core = 1'b0;
  reg tq = 1'b0;
  reg tqd = 1'b0;
  reg sample = 1'b0;
  reg retimed = 1'b0;

  wire h = ~((q2 | qd2) & (~q2 | div_sel_n));

  // stage 2 and the MC flip-flop step at the clk_in edge where stage 1's qd falls and CKO rises;
  // written here rather than on CKO, whose first value at time zero would count as an edge
  always @(posedge clk_in) begin
    q <= ~(q | (mc_core & qd));
    qd <= q;
    if (qd && !q) begin
      q2 <= ~(q2 | qd2);
      qd2 <= q2;
      mc_core <= h;
    end
    tq <= ~(tq | (mc & tqd));
    tqd <= tq;
    sample <= tq;
    retimed <= ~sample;
  end

  // the XNOR2 passes retimed and the NOR2 inverts it
  assign div_out = ~retimed;
  assign core_out = qd2;
endmodule
