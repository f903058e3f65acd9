// rodivo_core: the core block of the rodivo shuttle die, as placed and routed.
//
// Divider test path: clk_in through rodivo_inv_1 and rodivo_inv_4 clocks a standalone
// divide-by-2/3 cell, whose mode input MC is the block's pin mc, and two TSPC flip-flops that
// resample its Q. The NAND/OR cell between them has B and C held by the tie cells, so it
// inverts, and rodivo_buf_4 drives div_out. Every cell drawn so far is in the path; the flow
// adds the tap (end cap) and fill cells.

module rodivo_core (clk_in, mc, div_out);
  input clk_in;
  input mc;
  output div_out;

  wire clk_b;
  wire clk;
  wire div_q;
  wire sample;
  wire sample_n;
  wire retimed;
  wire one;
  wire zero;

  rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(clk_b));
  rodivo_inv_4 clk_buf (.A(clk_b), .Y(clk));
  rodivo_tspc_div23_1 div23 (.CLK(clk), .MC(mc), .Q(div_q), .QN(), .QD(), .QDN());
  rodivo_tspc_dff_1 resample (.CLK(clk), .D(div_q), .Q(sample), .QN());
  rodivo_tiehi tie_high (.H(one));
  rodivo_tielo tie_low (.L(zero));
  rodivo_nandor_1 invert (.A(sample), .B(one), .C(zero), .Y(sample_n));
  rodivo_tspc_dff_2 retime (.CLK(clk), .D(sample_n), .Q(retimed), .QN());
  rodivo_buf_4 out_buf (.A(retimed), .Y(div_out));
endmodule
