.subckt rodivo_fill_2 VDD VSS
.ends
