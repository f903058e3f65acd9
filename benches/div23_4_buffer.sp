rodivo_tspc_div23_4 divide by 3 and by 2 with MC switching, clocked through the input buffer of the divide-by-3/4 bench
.param vdd=1.2 fin=3.52e9
.param period={1/fin}
.param edge=20p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and mode
* MC goes through a copy of the input buffer, so that it moves 0.35 periods after a rising clk_in edge,
* in the clock-high half at the cell's CLK pin at every corner, as in the divide-by-3/4 bench.
VCLK clk_in 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
VMC mc_in 0 PULSE(0 {vdd} {4.85*period-edge/2} {edge} {edge} {12*period-edge} {20*period})

* input buffer of the core, and its copy on MC
XINV4 clk_in clk_b vdd vss rodivo_inv_4
XINV16 clk_b clk vdd vss rodivo_inv_16
XMCINV4 mc_in mc_b vdd vss rodivo_inv_4
XMCINV16 mc_b mc vdd vss rodivo_inv_16

XDUT clk mc q qn qd qdn cko vdd vss rodivo_tspc_div23_4

* stage 2, held in divide by 2
XSTAGE2 cko vss q2 qn2 qd2 qdn2 vdd vss rodivo_tspc_div23_1

* wiring as in the divide-by-3/4 bench
CWIREB clk_b 0 0.9f
CWIRE clk 0 2.3f
CWIRECKO cko 0 2f

* output loads
CQ q 0 2f
CQN qn 0 2f
CQD qd 0 2f
CQDN qdn 0 2f
CQ2 q2 0 2f

.tran 10p {110*period}

.control
set wr_singlescale
run
wrdata div23_wave.txt v(clk) v(q) v(mc)
.endc

.end
