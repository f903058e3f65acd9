.subckt rodivo_tap_1 VDD VSS
.ends
