.subckt rodivo_fill_1 VDD VSS
.ends
