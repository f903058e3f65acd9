.subckt rodivo_nand2_1 A B Y VDD VSS
XN0 Y A pd VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XN1 pd B VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends
