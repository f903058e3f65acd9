7/8 core of rodivo_core at code 000, its modulus from the counters
* every output period holds three divide-by-8 and five divide-by-7 core cycles, so both MC edges
* come in each; div_sel_n is the counters' net at the input B of the NAND2 that drives stage 1's MC
.param vdd=1.2 fin=3.52e9
.param period={1/fin}
.param edge=20p
.param duty=0.5
.param periods=128

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock, rail to rail, the code and the test path's mode pin (divide by 3)
VCLK clk_in 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {duty*period-edge} {period})
VMC mc 0 {vdd}

XDUT clk_in core_out div_out div_sel fout mc vss vss vss vdd vss rodivo_core

* pads of the test outputs
CCORE core_out 0 5f
CDIV div_out 0 5f
CSEL div_sel 0 5f
CFOUT fout 0 5f

.tran 10p {periods*period}

* the measure finds each decision edge from stage 1's xstage1_qdn_raw (QD inverted), because CKO can lag
* it by more than a period at ss
.control
set wr_singlescale
run
wrdata core_wave.txt v(clk_in) v(xdut.core_clk) v(xdut.cko) v(xdut.xstage1_qdn_raw) v(xdut.mc_core) v(core_out) v(xdut.div_sel_n)
.endc

.end
