.subckt rodivo_tiehi H VDD VSS
* the gates see only the internal node, never a rail
XN0 lo H VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 H lo VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
.ends
