.subckt rodivo_xnor2_1 A B Y VDD VSS
* nd = !(A & B)
XN0 nd A pd VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN1 pd B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP0 nd A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP1 nd B VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* Y = !((A | B) & nd)
XN2 x A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 x B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 Y nd x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 pu A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP3 Y B pu VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP4 Y nd VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ends
