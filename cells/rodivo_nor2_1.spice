.subckt rodivo_nor2_1 A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 pu A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP1 Y B pu VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends
