.subckt rodivo_buf_4 A Y VDD VSS
* input stage
XN0 middle A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 middle A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* output stage
XN1 Y middle VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XP1 Y middle VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ends
