.subckt rodivo_nandor_1 A B C Y VDD VSS
* Y = !(A & (B | C)); every input sized for the falling output of h in the 7/8 core
XN0 Y A pd VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XN1 pd B VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XN2 pd C VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP1 pu B VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1
XP2 Y C pu VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ends
