.subckt rodivo_inv_16 A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=17.92u l=0.13u ng=16 m=1
.ends
