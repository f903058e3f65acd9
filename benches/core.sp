7/8 core of rodivo_core: divide by 8, by 7 while div_sel_n is high, and by 8 again
* div_sel_n moves half a period after a rising clk_in edge, so a CKO edge that samples it is far
* from the move in all but a few cases, which the measure leaves out
.param vdd=1.2 fin=3.52e9
.param period={1/fin}
.param edge=20p
.param duty=0.5
.param periods=128
.param switch=43.5
.param back=86.5

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock, rail to rail, and the modulus pin
VCLK clk_in 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {duty*period-edge} {period})
VSEL div_sel_n 0 PWL(0 0 {switch*period} 0 {switch*period+edge} {vdd} {back*period} {vdd} {back*period+edge} 0)
* the test path's mode pin, held in divide by 3
VMC mc 0 {vdd}

XDUT clk_in core_out div_out div_sel_n mc vdd vss rodivo_core

* pads of the two test outputs
CCORE core_out 0 5f
CDIV div_out 0 5f

.tran 5p {periods*period}

.control
set wr_singlescale
run
wrdata core_wave.txt v(clk_in) v(xdut.core_clk) v(xdut.cko) v(xdut.mc_core) v(xdut.h) v(core_out) v(div_sel_n)
.endc

.end
