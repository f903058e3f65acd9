rodivo_tspc_div34_4 divide by 4 and by 3 with MC switching, clocked through the input buffer, CKO driving stage 2
.param vdd=1.2 fin=3.52e9
.param period={1/fin}
.param edge=20p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and mode
* MC goes through a copy of the input buffer, so that it moves 0.35 periods after a rising clk_in edge
* and 0.33 to 0.41 periods after the rising edge at the cell's CLK pin at every corner, in the clock-high
* half. The highest clean frequency depends on that timing: on the extracted cell at ss the bench counts
* right up to 3.650 GHz, while MC 0.1 periods earlier gives 3 wrong Q cycles at 3.625 GHz, and MC 0.1
* periods later, near the falling CLK edge, 5 at 3.525 GHz, with CKO right in both. In the core MC moves
* about two periods after the decision edge.
VCLK clk_in 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
VMC mc_in 0 PULSE(0 {vdd} {4.85*period-edge/2} {edge} {edge} {12*period-edge} {20*period})

* input buffer of the core, and its copy on MC
XINV4 clk_in clk_b vdd vss rodivo_inv_4
XINV16 clk_b clk vdd vss rodivo_inv_16
XMCINV4 mc_in mc_b vdd vss rodivo_inv_4
XMCINV16 mc_b mc vdd vss rodivo_inv_16

XDUT clk mc q qn qd cko vdd vss rodivo_tspc_div34_4

* stage 2, held in divide by 2
XSTAGE2 cko vss q2 qn2 qd2 qdn2 vdd vss rodivo_tspc_div23_1

* wiring between the cells, from the present routed rodivo_core: each net's extracted capacitance less
* that of its cells' pins (core_clk_b 0.9 fF, core_clk 2.3 fF, cko 1.96 fF). That cko also reaches the
* MC flip-flop, so 2 fF is high for a CKO that drives stage 2 alone.
CWIREB clk_b 0 0.9f
CWIRE clk 0 2.3f
CWIRECKO cko 0 2f

* output loads
CQ q 0 2f
CQN qn 0 2f
CQD qd 0 2f
CQ2 q2 0 2f

.tran 10p {170*period}

.control
set wr_singlescale
run
wrdata div34_wave.txt v(clk) v(q) v(cko) v(mc)
.endc

.end
