.subckt rodivo_tspc_dff_2 CLK D Q QN VDD VSS
* input latch, its PMOS stack widened for the setup of a falling D
XP0 pu1 D VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP1 latch CLK pu1 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XN0 latch D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* precharge stage
XP2 eval CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN1 eval latch pd2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN2 pd2 CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* output latch
XP3 store eval VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XN3 store eval pd3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN4 pd3 CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* first-node keeper, off while CLK is low through clk_b from a local inverter
XP4 latch eval keep VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XP9 keep clk_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP10 clk_b CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN8 clk_b CLK VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
* other keepers
XP5 eval store VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XP6 store Q VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XN5 store Q VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
* output buffers
XP7 Q store VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XN6 Q store VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XP8 QN Q VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XN7 QN Q VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ends
