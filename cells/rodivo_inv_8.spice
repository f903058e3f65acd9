.subckt rodivo_inv_8 A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
.ends
