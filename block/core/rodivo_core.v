// 7/8 core: clk_in through rodivo_inv_4 and rodivo_inv_16 clocks stage 1 (divide by 3/4), whose CKO
// clocks stage 2 (divide by 2, MC tied low); MC = !(QN2 & div_sel_n) and core_out is stage-2 Q through
// rodivo_buf_4. place_core.tcl fixes these cells.
// counters: P and S on core_out give fout and div_sel (counters.v, mapped by block/core/map.tcl)
// divider test path: its own buffer (rodivo_inv_4, rodivo_inv_16), a divide-by-2/3 cell on mc and two
// flip-flops into div_out through rodivo_inv_8; rodivo_tspc_div23_4 runs beside it on the
// same clock and mc with its outputs open (kept by name through the mapping)

module rodivo_core (clk_in, code, mc, fout, core_out, div_sel, div_out);
  input clk_in;
  input [2:0] code;
  input mc;
  output fout;
  output core_out;
  output div_sel;
  output div_out;

  // the 7/8 core
  wire core_clk_b;
  wire core_clk;
  wire mc_core;
  wire cko;
  wire zero_core;
  wire q2;
  wire qn2;
  // kept by name through the mapping, because the core bench probes it
  (* keep *) wire div_sel_n;

  rodivo_inv_4 core_in_inv (.A(clk_in), .Y(core_clk_b));
  rodivo_inv_16 core_clk_buf (.A(core_clk_b), .Y(core_clk));
  rodivo_tspc_div34_4 stage1 (.CLK(core_clk), .MC(mc_core), .Q(), .QN(), .QD(), .CKO(cko));
  rodivo_tspc_div23_1 stage2 (.CLK(cko), .MC(zero_core), .Q(q2), .QN(qn2), .QD(), .QDN());
  rodivo_tielo core_tie (.L(zero_core));
  rodivo_nand2_1 mc_nand (.A(qn2), .B(div_sel_n), .Y(mc_core));
  rodivo_buf_4 core_buf (.A(q2), .Y(core_out));

  // the counters
  rodivo_counters counters (.core_out(core_out), .code(code), .fout(fout), .div_sel(div_sel), .div_sel_n(div_sel_n));

  // the divider test path
  wire clk_b;
  wire clk;
  wire div_q;
  wire sample;
  wire sample_n;
  wire retimed_n;
  wire tp_one;
  wire zero;

  rodivo_inv_4 clk_in_inv (.A(clk_in), .Y(clk_b));
  rodivo_inv_16 clk_buf (.A(clk_b), .Y(clk));
  rodivo_tspc_div23_1 divider (.CLK(clk), .MC(mc), .Q(div_q), .QN(), .QD(), .QDN());
  (* keep *) rodivo_tspc_div23_4 divider23_4 (.CLK(clk), .MC(mc), .Q(), .QN(), .QD(), .QDN(), .CKO());
  rodivo_tspc_dff_1 resample (.CLK(clk), .D(div_q), .Q(sample), .QN());
  rodivo_tiehi tie_high (.H(tp_one));
  rodivo_tielo tie_low (.L(zero));
  rodivo_nandor_1 invert (.A(sample), .B(tp_one), .C(zero), .Y(sample_n));
  rodivo_tspc_dff_2 retime (.CLK(clk), .D(sample_n), .Q(), .QN(retimed_n));
  rodivo_inv_8 out_drive (.A(retimed_n), .Y(div_out));
endmodule
