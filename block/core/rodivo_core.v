// rodivo_core: the core block of the rodivo shuttle die, as placed and routed.
//
// Divider test path: clk_in through rodivo_inv_1 and rodivo_inv_4 clocks stage 1, a divide-by-2/3
// cell with CKO whose mode input MC is the block's pin mc, and two TSPC flip-flops that resample
// its Q into div_out. The NAND/OR cell between the flip-flops has B and C held by the tie cells,
// so it inverts. CKO clocks stage 2, a divide-by-2/3 cell held in divide by 3, as in the 7/8 core,
// whose QD reaches core_out through the NAND2 (B held high) and rodivo_buf_4. Every cell drawn so
// far is in the path; the flow adds the tap (end cap) and fill cells.

module rodivo_core (clk_in, mc, div_out, core_out);
  input clk_in;
  input mc;
  output div_out;
  output core_out;

  wire clk_b;
  wire clk;
  wire div_q;
  wire cko;
  wire sample;
  wire sample_n;
  wire stage2_qd;
  wire stage2_qdn;
  wire one;
  wire zero;

  rodivo_inv_1 clk_in_inv (.A(clk_in), .Y(clk_b));
  rodivo_inv_4 clk_buf (.A(clk_b), .Y(clk));
  rodivo_tspc_div23_4 stage1 (.CLK(clk), .MC(mc), .Q(div_q), .QN(), .QD(), .QDN(), .CKO(cko));
  rodivo_tspc_div23_1 stage2 (.CLK(cko), .MC(one), .Q(), .QN(), .QD(stage2_qd), .QDN());
  rodivo_tspc_dff_1 resample (.CLK(clk), .D(div_q), .Q(sample), .QN());
  rodivo_tiehi tie_high (.H(one));
  rodivo_tielo tie_low (.L(zero));
  rodivo_nandor_1 invert (.A(sample), .B(one), .C(zero), .Y(sample_n));
  rodivo_tspc_dff_2 retime (.CLK(clk), .D(sample_n), .Q(div_out), .QN());
  rodivo_nand2_1 gate (.A(stage2_qd), .B(one), .Y(stage2_qdn));
  rodivo_buf_4 core_buf (.A(stage2_qdn), .Y(core_out));
endmodule
