// rodivo_core: the core block of the rodivo shuttle die, as placed and routed.
//
// Divider test path: clk_in through rodivo_inv_1 clocks a standalone divide-by-2/3 cell,
// whose mode input MC is the block's pin mc, and a TSPC flip-flop that resamples the
// divider's Q on the next clock edge and drives div_out. Every cell drawn so far is in the
// path; the flow adds the tap (end cap) and fill cells.

module rodivo_core (clk_in, mc, div_out);
  input clk_in;
  input mc;
  output div_out;

  wire clk_n;
  wire div_q;

  rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(clk_n));
  rodivo_tspc_div23_1 div23 (.CLK(clk_n), .MC(mc), .Q(div_q), .QN(), .QD(), .QDN());
  rodivo_tspc_dff_1 resample (.CLK(clk_n), .D(div_q), .Q(div_out), .QN());
endmodule
