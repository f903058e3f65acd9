rodivo_tspc_div23_4 divide by 3 and by 2 with MC switching, CKO driving the CLK pins of a divider and a flip-flop
.param vdd=1.2 fin=3.52e9
.param period={1/fin}
.param edge=20p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and mode
* MC moves 0.3 periods after a rising CLK edge, after the precharge stage has evaluated and before
* the merged gate samples it, so it is safe in every state and needs no alignment with the output.
VCLK clk 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
VMC mc 0 PULSE(0 {vdd} {4.8*period-edge/2} {edge} {edge} {12*period-edge} {20*period})

XDUT clk mc q qn qd qdn cko vdd vss rodivo_tspc_div23_4

* CKO loads: the CLK pins of stage 2 (held in divide by 3) and of the MC flip-flop
XSTAGE2 cko vdd q2 qn2 qd2 qdn2 vdd vss rodivo_tspc_div23_1
XMCFF cko vss mc_q mc_qn vdd vss rodivo_tspc_dff_2

* output loads
CQ q 0 2f
CQN qn 0 2f
CQD qd 0 2f
CQDN qdn 0 2f

.tran 10p {110*period}

.control
set wr_singlescale
run
wrdata div23_wave.txt v(clk) v(q) v(mc)
.endc

.end
