.subckt rodivo_tielo L VDD VSS
* the gates see only the internal node, never a rail
XN0 L hi VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 hi L VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
.ends
