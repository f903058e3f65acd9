// 7/8 core: clk_in through rodivo_inv_4 and rodivo_inv_8 clocks stage 1, whose CKO clocks stage 2
// (held in divide by 3) and the MC flip-flop at stage 1's decision edge; the MC flip-flop registers
// h = !((Q2 | QD2) & (QN2 | div_sel_n)) and drives stage 1's MC. place_core.tcl fixes these cells.
// counters: P and S on core_out give fout and div_sel (counters.v, mapped by block/core/map.tcl)
// divider test path: its own buffer (rodivo_inv_4, rodivo_inv_16), a divide-by-2/3 cell on mc and two
// flip-flops into div_out; the divide-by-3/4 cell beside it runs on the same clock and mc with its
// outputs open (kept by name through the mapping) until the core in the reference's order takes it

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
  wire one;
  wire qn2;
  wire qd2;
  wire qdn2;
  wire h_a;
  wire h;
  // kept by name through the mapping, because the core bench probes it
  (* keep *) wire div_sel_n;

  rodivo_inv_4 core_in_inv (.A(clk_in), .Y(core_clk_b));
  rodivo_inv_8 core_clk_buf (.A(core_clk_b), .Y(core_clk));
  rodivo_tspc_div23_4 stage1 (.CLK(core_clk), .MC(mc_core), .Q(), .QN(), .QD(), .QDN(), .CKO(cko));
  rodivo_tspc_div23_1 stage2 (.CLK(cko), .MC(one), .Q(), .QN(qn2), .QD(qd2), .QDN(qdn2));
  rodivo_tspc_dff_2 mc_ff (.CLK(cko), .D(h), .Q(mc_core), .QN());
  rodivo_nand2_1 h_nand (.A(qn2), .B(qdn2), .Y(h_a));
  rodivo_nandor_1 h_gate (.A(h_a), .B(qn2), .C(div_sel_n), .Y(h));
  rodivo_tiehi core_tie (.H(one));
  rodivo_buf_4 core_buf (.A(qd2), .Y(core_out));

  // the counters
  rodivo_counters counters (.core_out(core_out), .code(code), .fout(fout), .div_sel(div_sel), .div_sel_n(div_sel_n));

  // the divider test path
  wire clk_b;
  wire clk;
  wire div_q;
  wire sample;
  wire sample_n;
  wire tp_one;
  wire zero;

  rodivo_inv_4 clk_in_inv (.A(clk_in), .Y(clk_b));
  rodivo_inv_16 clk_buf (.A(clk_b), .Y(clk));
  rodivo_tspc_div23_1 divider (.CLK(clk), .MC(mc), .Q(div_q), .QN(), .QD(), .QDN());
  (* keep *) rodivo_tspc_div34_4 divider34 (.CLK(clk), .MC(mc), .Q(), .QN(), .QD(), .CKO());
  rodivo_tspc_dff_1 resample (.CLK(clk), .D(div_q), .Q(sample), .QN());
  rodivo_tiehi tie_high (.H(tp_one));
  rodivo_tielo tie_low (.L(zero));
  rodivo_nandor_1 invert (.A(sample), .B(tp_one), .C(zero), .Y(sample_n));
  rodivo_tspc_dff_2 retime (.CLK(clk), .D(sample_n), .Q(div_out), .QN());
endmodule
