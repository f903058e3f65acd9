// register model of rodivo_core, the block's Verilog view in the sign-off configuration
// stage 1 runs (q, qd) through 00, 10, 11, 01 while mc_core is high and 10, 11, 01 while it is low

module rodivo_core (clk_in, code, mc, fout, core_out, div_sel, div_out);
  input clk_in;
  input [2:0] code;
  input mc;
  output fout;
  output core_out;
  output div_sel;
  output div_out;

  reg q = 1'b0;
  reg qd = 1'b0;
  reg q2 = 1'b0;
  reg [2:0] p = 3'd0;
  reg [3:0] s = 4'd0;
  reg tq = 1'b0;
  reg tqd = 1'b0;
  reg sample = 1'b0;
  reg retimed = 1'b0;

  wire div_sel_n = s == 4'd0;
  wire mc_core = q2 | ~div_sel_n;

  // stage 2 toggles at the clk_in edge where stage 1's qd falls and CKO rises, and the counters
  // step where q2 rises with it, after stage 1 has taken mc_core; written here rather than on CKO
  // and core_out, whose first values at time zero would count as edges
  always @(posedge clk_in) begin
    q <= ~(qd & (q | mc_core));
    qd <= q;
    if (qd && !q) begin
      q2 <= ~q2;
      if (!q2) begin
        p <= p - 3'd1;
        if (p == 3'd0)
          s <= {1'b0, code} + 4'd3;
        else if (s != 4'd0)
          s <= s - 4'd1;
      end
    end
    tq <= ~(tq | (mc & tqd));
    tqd <= tq;
    sample <= tq;
    retimed <= ~sample;
  end

  assign fout = p[2];
  assign core_out = q2;
  assign div_sel = ~div_sel_n;
  assign div_out = retimed;
endmodule
