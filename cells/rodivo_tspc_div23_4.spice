.subckt rodivo_tspc_div23_4 CLK MC Q QN QD QDN CKO VDD VSS
* gated input latch; the CLK and q_raw stack is drawn as two parallel stacks
XP0 q_pu1 MC VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 m=1
XP1 q_pu1 qd_int VDD VDD sg13_lv_pmos w=2.60u l=0.13u ng=2 m=1
XP2A q_pu2a q_raw q_pu1 VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP3A q_latch CLK q_pu2a VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP2B q_pu2b q_raw q_pu1 VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP3B q_latch CLK q_pu2b VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XN0 q_latch q_raw VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN1 q_latch MC q_pd1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN2 q_pd1 qd_int VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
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
* qd flip-flop
XP6 d_pu1 q_raw VDD VDD sg13_lv_pmos w=0.59u l=0.13u ng=1 m=1
XP7 d_latch CLK d_pu1 VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XN7 d_latch q_raw VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP8 d_eval CLK VDD VDD sg13_lv_pmos w=0.59u l=0.13u ng=1 m=1
XN8 d_eval d_latch d_pd2 VSS sg13_lv_nmos w=0.83u l=0.13u ng=1 m=1
XN9 d_pd2 CLK VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XP9 qdn_raw d_eval VDD VDD sg13_lv_pmos w=1.54u l=0.13u ng=2 m=1
XN10 qdn_raw d_eval d_pd3 VSS sg13_lv_nmos w=0.83u l=0.13u ng=1 m=1
XN11 d_pd3 CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* feedback inverter
XP10 qd_int qdn_raw VDD VDD sg13_lv_pmos w=0.59u l=0.13u ng=1 m=1
XN12 qd_int qdn_raw VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
* output buffers
XP11 QN q_raw VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN13 QN q_raw VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP12 Q QN VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XN14 Q QN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XP13 QDN qd_int VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN15 QDN qd_int VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP14 QD QDN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN16 QD QDN VSS VSS sg13_lv_nmos w=0.31u l=0.13u ng=1 m=1
* CKO taper: the complement of QD from qdn_raw, sized for the CLK pins of a divider and a flip-flop
XP15 cko_b qdn_raw VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XN17 cko_b qdn_raw VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP16 CKO cko_b VDD VDD sg13_lv_pmos w=3.20u l=0.13u ng=4 m=1
XN18 CKO cko_b VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=4 m=1
.ends
