.subckt rodivo_tspc_div34_4 CLK MC Q QN QD CKO VDD VSS
* gated input latch, next Q = !(QD & (Q | MC)): the QD PMOS in parallel with two MC and Q stacks,
* then the CLK PMOS; the QD NMOS in series with Q in one stack and with MC in the other
XP1 q_pu1 qd_int VDD VDD sg13_lv_pmos w=2.60u l=0.13u ng=2 m=1
XP0A q_pu2a MC VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP2A q_pu1 q_raw q_pu2a VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP0B q_pu2b MC VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP2B q_pu1 q_raw q_pu2b VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP3 q_latch CLK q_pu1 VDD sg13_lv_pmos w=2.60u l=0.13u ng=2 m=1
XN0A q_latch qd_int q_pd1a VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XN1 q_pd1a q_raw VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XN0B q_latch qd_int q_pd1b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN2 q_pd1b MC VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* precharge stage
XP4 q_eval CLK VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XN3A q_eval q_latch q_pd2a VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XN4A q_pd2a CLK VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XN3B q_eval q_latch q_pd2b VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XN4B q_pd2b CLK VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
* output latch
XP5 q_raw q_eval VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 m=1
XN5A q_raw q_eval q_pd3a VSS sg13_lv_nmos w=0.59u l=0.13u ng=1 m=1
XN6A q_pd3a CLK VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XN5B q_raw q_eval q_pd3b VSS sg13_lv_nmos w=0.59u l=0.13u ng=1 m=1
XN6B q_pd3b CLK VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
* qd flip-flop; its output stage is two parallel stacks
XP6 d_pu1 q_raw VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP7 d_latch CLK d_pu1 VDD sg13_lv_pmos w=1.40u l=0.13u ng=1 m=1
XN7 d_latch q_raw VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XP8 d_eval CLK VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XN8 d_eval d_latch d_pd2 VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XN9 d_pd2 CLK VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XP9 qdn_raw d_eval VDD VDD sg13_lv_pmos w=2.60u l=0.13u ng=2 m=1
XN10A qdn_raw d_eval d_pd3a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN11A d_pd3a CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN10B qdn_raw d_eval d_pd3b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN11B d_pd3b CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* feedback inverter
XP10 qd_int qdn_raw VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2 m=1
XN12 qd_int qdn_raw VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1
* Q and QN buffers
XP11 QN q_raw VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN13 QN q_raw VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP12 Q QN VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XN14 Q QN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
* CKO taper, the complement of QD from qdn_raw, sized for the CLK pin of rodivo_tspc_div23_1
XP15 cko_b qdn_raw VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XN17 cko_b qdn_raw VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP16 CKO cko_b VDD VDD sg13_lv_pmos w=3.20u l=0.13u ng=4 m=1
XN18 CKO cko_b VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=4 m=1
* QD from CKO, so that no output load sits on the QD loop
XP13 QD CKO VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN15 QD CKO VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ends
