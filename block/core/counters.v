// the prescaler's P and S counters, mapped by Yosys onto the library; there is no reset, because P
// runs free and S is loaded once per output period
module rodivo_counters (core_out, code, fout, div_sel, div_sel_n);
  input core_out;
  input [2:0] code;
  output fout;
  output div_sel;
  output div_sel_n;

  reg [2:0] p;
  reg [3:0] s;

  always @(posedge core_out) begin
    p <= p - 3'd1;
    if (p == 3'd0)
      s <= {1'b0, code} + 4'd3;
    else if (s != 4'd0)
      s <= s - 4'd1;
  end

  assign fout = p[2];
  assign div_sel = s != 4'd0;
  assign div_sel_n = s == 4'd0;
endmodule
