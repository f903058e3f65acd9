rodivo TSPC cells holding their state with the clock stopped
.param vdd=1.2
.param period=2n edge=50p hold=100u
.param tstop={4*period+hold+period}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clocks
* each case has its own clock, which stops after its last edge. A clock left running elsewhere in the
* deck would add a breakpoint at every edge and keep the step near 0.1 ns for the whole hold.
.param rise1={0.5*period} fall1={period} rise2={1.5*period} fall2={2*period} rise3={2.5*period} fall3={3*period}
.param rise4={3.5*period} fall4={4*period}
.param half={edge/2}
VCK1H ck1h 0 PWL(0 0 {rise1-half} 0 {rise1+half} {vdd})
VCK2H ck2h 0 PWL(0 0 {rise1-half} 0 {rise1+half} {vdd} {fall1-half} {vdd} {fall1+half} 0
+ {rise2-half} 0 {rise2+half} {vdd})
VCK3H ck3h 0 PWL(0 0 {rise1-half} 0 {rise1+half} {vdd} {fall1-half} {vdd} {fall1+half} 0
+ {rise2-half} 0 {rise2+half} {vdd} {fall2-half} {vdd} {fall2+half} 0 {rise3-half} 0 {rise3+half} {vdd})
VCK4H ck4h 0 PWL(0 0 {rise1-half} 0 {rise1+half} {vdd} {fall1-half} {vdd} {fall1+half} 0
+ {rise2-half} 0 {rise2+half} {vdd} {fall2-half} {vdd} {fall2+half} 0
+ {rise3-half} 0 {rise3+half} {vdd} {fall3-half} {vdd} {fall3+half} 0 {rise4-half} 0 {rise4+half} {vdd})
VCK1L ck1l 0 PWL(0 0 {rise1-half} 0 {rise1+half} {vdd} {fall1-half} {vdd} {fall1+half} 0)
VCK2L ck2l 0 PWL(0 0 {rise1-half} 0 {rise1+half} {vdd} {fall1-half} {vdd} {fall1+half} 0
+ {rise2-half} 0 {rise2+half} {vdd} {fall2-half} {vdd} {fall2+half} 0)
VCK3L ck3l 0 PWL(0 0 {rise1-half} 0 {rise1+half} {vdd} {fall1-half} {vdd} {fall1+half} 0
+ {rise2-half} 0 {rise2+half} {vdd} {fall2-half} {vdd} {fall2+half} 0
+ {rise3-half} 0 {rise3+half} {vdd} {fall3-half} {vdd} {fall3+half} 0)
VCK4L ck4l 0 PWL(0 0 {rise1-half} 0 {rise1+half} {vdd} {fall1-half} {vdd} {fall1+half} 0
+ {rise2-half} 0 {rise2+half} {vdd} {fall2-half} {vdd} {fall2+half} 0
+ {rise3-half} 0 {rise3+half} {vdd} {fall3-half} {vdd} {fall3+half} 0
+ {rise4-half} 0 {rise4+half} {vdd} {fall4-half} {vdd} {fall4+half} 0)

* flip-flop data
* D holds the opposite value at rising edge 1 and the stored one at rising edge 2, so every case
* reaches its state through a clocked change.
VD0 d0 0 PWL(0 {vdd} {fall1+period/4} {vdd} {fall1+period/4+edge} 0)
VD1 d1 0 PWL(0 0 {fall1+period/4} 0 {fall1+period/4+edge} {vdd})

* flip-flop cases
XDFF_0_LOW ck2l d0 q_0_low qn_0_low vdd vss rodivo_tspc_dff_1
XDFF_1_LOW ck2l d1 q_1_low qn_1_low vdd vss rodivo_tspc_dff_1
XDFF_0_HIGH ck2h d0 q_0_high qn_0_high vdd vss rodivo_tspc_dff_1
XDFF_1_HIGH ck2h d1 q_1_high qn_1_high vdd vss rodivo_tspc_dff_1

* rodivo_tspc_dff_2 cases, whose first-node keeper is clocked
XDFF2_0_LOW ck2l d0 q2_0_low qn2_0_low vdd vss rodivo_tspc_dff_2
XDFF2_1_LOW ck2l d1 q2_1_low qn2_1_low vdd vss rodivo_tspc_dff_2
XDFF2_0_HIGH ck2h d0 q2_0_high qn2_0_high vdd vss rodivo_tspc_dff_2
XDFF2_1_HIGH ck2h d1 q2_1_high qn2_1_high vdd vss rodivo_tspc_dff_2

* divider cases
* every divider starts in state (Q, QD) = 00. With MC high rising edges 1, 2 and 3 give 10, 01
* and 00, and with MC low edges 1 and 2 give 10 and 01.
XDIV_MC1_10_LOW ck1l vdd dq1 dqn1 dqd1 dqdn1 vdd vss rodivo_tspc_div23_1
XDIV_MC1_01_LOW ck2l vdd dq2 dqn2 dqd2 dqdn2 vdd vss rodivo_tspc_div23_1
XDIV_MC1_00_LOW ck3l vdd dq3 dqn3 dqd3 dqdn3 vdd vss rodivo_tspc_div23_1
XDIV_MC1_10_HIGH ck1h vdd dq4 dqn4 dqd4 dqdn4 vdd vss rodivo_tspc_div23_1
XDIV_MC1_01_HIGH ck2h vdd dq5 dqn5 dqd5 dqdn5 vdd vss rodivo_tspc_div23_1
XDIV_MC1_00_HIGH ck3h vdd dq6 dqn6 dqd6 dqdn6 vdd vss rodivo_tspc_div23_1
XDIV_MC0_10_LOW ck1l vss dq7 dqn7 dqd7 dqdn7 vdd vss rodivo_tspc_div23_1
XDIV_MC0_01_LOW ck2l vss dq8 dqn8 dqd8 dqdn8 vdd vss rodivo_tspc_div23_1
XDIV_MC0_10_HIGH ck1h vss dq9 dqn9 dqd9 dqdn9 vdd vss rodivo_tspc_div23_1
XDIV_MC0_01_HIGH ck2h vss dq10 dqn10 dqd10 dqdn10 vdd vss rodivo_tspc_div23_1

* the same cases for the divider with CKO
XDIV23_4_MC1_10_LOW ck1l vdd cq1 cqn1 cqd1 cqdn1 ccko1 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC1_01_LOW ck2l vdd cq2 cqn2 cqd2 cqdn2 ccko2 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC1_00_LOW ck3l vdd cq3 cqn3 cqd3 cqdn3 ccko3 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC1_10_HIGH ck1h vdd cq4 cqn4 cqd4 cqdn4 ccko4 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC1_01_HIGH ck2h vdd cq5 cqn5 cqd5 cqdn5 ccko5 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC1_00_HIGH ck3h vdd cq6 cqn6 cqd6 cqdn6 ccko6 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC0_10_LOW ck1l vss cq7 cqn7 cqd7 cqdn7 ccko7 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC0_01_LOW ck2l vss cq8 cqn8 cqd8 cqdn8 ccko8 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC0_10_HIGH ck1h vss cq9 cqn9 cqd9 cqdn9 ccko9 vdd vss rodivo_tspc_div23_4
XDIV23_4_MC0_01_HIGH ck2h vss cq10 cqn10 cqd10 cqdn10 ccko10 vdd vss rodivo_tspc_div23_4

* divide-by-3/4 cases
* from state 00 rising edges 1, 2, 3 and 4 give 10, 11, 01 and 00 with MC high, and edges 1, 2
* and 3 give 10, 11 and 01 with MC low.
XDIV34_4_MC1_10_LOW ck1l vdd fq1 fqn1 fqd1 fcko1 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC1_11_LOW ck2l vdd fq2 fqn2 fqd2 fcko2 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC1_01_LOW ck3l vdd fq3 fqn3 fqd3 fcko3 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC1_00_LOW ck4l vdd fq4 fqn4 fqd4 fcko4 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC1_10_HIGH ck1h vdd fq5 fqn5 fqd5 fcko5 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC1_11_HIGH ck2h vdd fq6 fqn6 fqd6 fcko6 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC1_01_HIGH ck3h vdd fq7 fqn7 fqd7 fcko7 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC1_00_HIGH ck4h vdd fq8 fqn8 fqd8 fcko8 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC0_10_LOW ck1l vss fq9 fqn9 fqd9 fcko9 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC0_11_LOW ck2l vss fq10 fqn10 fqd10 fcko10 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC0_01_LOW ck3l vss fq11 fqn11 fqd11 fcko11 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC0_10_HIGH ck1h vss fq12 fqn12 fqd12 fcko12 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC0_11_HIGH ck2h vss fq13 fqn13 fqd13 fcko13 vdd vss rodivo_tspc_div34_4
XDIV34_4_MC0_01_HIGH ck3h vss fq14 fqn14 fqd14 fcko14 vdd vss rodivo_tspc_div34_4

* divider start state
.ic v(xdiv_mc1_10_low.q_raw)=0 v(xdiv_mc1_10_low.qdn_raw)={vdd}
.ic v(xdiv_mc1_01_low.q_raw)=0 v(xdiv_mc1_01_low.qdn_raw)={vdd}
.ic v(xdiv_mc1_00_low.q_raw)=0 v(xdiv_mc1_00_low.qdn_raw)={vdd}
.ic v(xdiv_mc1_10_high.q_raw)=0 v(xdiv_mc1_10_high.qdn_raw)={vdd}
.ic v(xdiv_mc1_01_high.q_raw)=0 v(xdiv_mc1_01_high.qdn_raw)={vdd}
.ic v(xdiv_mc1_00_high.q_raw)=0 v(xdiv_mc1_00_high.qdn_raw)={vdd}
.ic v(xdiv_mc0_10_low.q_raw)=0 v(xdiv_mc0_10_low.qdn_raw)={vdd}
.ic v(xdiv_mc0_01_low.q_raw)=0 v(xdiv_mc0_01_low.qdn_raw)={vdd}
.ic v(xdiv_mc0_10_high.q_raw)=0 v(xdiv_mc0_10_high.qdn_raw)={vdd}
.ic v(xdiv_mc0_01_high.q_raw)=0 v(xdiv_mc0_01_high.qdn_raw)={vdd}
.ic v(xdiv23_4_mc1_10_low.q_raw)=0 v(xdiv23_4_mc1_10_low.qdn_raw)={vdd}
.ic v(xdiv23_4_mc1_01_low.q_raw)=0 v(xdiv23_4_mc1_01_low.qdn_raw)={vdd}
.ic v(xdiv23_4_mc1_00_low.q_raw)=0 v(xdiv23_4_mc1_00_low.qdn_raw)={vdd}
.ic v(xdiv23_4_mc1_10_high.q_raw)=0 v(xdiv23_4_mc1_10_high.qdn_raw)={vdd}
.ic v(xdiv23_4_mc1_01_high.q_raw)=0 v(xdiv23_4_mc1_01_high.qdn_raw)={vdd}
.ic v(xdiv23_4_mc1_00_high.q_raw)=0 v(xdiv23_4_mc1_00_high.qdn_raw)={vdd}
.ic v(xdiv23_4_mc0_10_low.q_raw)=0 v(xdiv23_4_mc0_10_low.qdn_raw)={vdd}
.ic v(xdiv23_4_mc0_01_low.q_raw)=0 v(xdiv23_4_mc0_01_low.qdn_raw)={vdd}
.ic v(xdiv23_4_mc0_10_high.q_raw)=0 v(xdiv23_4_mc0_10_high.qdn_raw)={vdd}
.ic v(xdiv23_4_mc0_01_high.q_raw)=0 v(xdiv23_4_mc0_01_high.qdn_raw)={vdd}
.ic v(xdiv34_4_mc1_10_low.q_raw)=0 v(xdiv34_4_mc1_10_low.qdn_raw)={vdd}
.ic v(xdiv34_4_mc1_11_low.q_raw)=0 v(xdiv34_4_mc1_11_low.qdn_raw)={vdd}
.ic v(xdiv34_4_mc1_01_low.q_raw)=0 v(xdiv34_4_mc1_01_low.qdn_raw)={vdd}
.ic v(xdiv34_4_mc1_00_low.q_raw)=0 v(xdiv34_4_mc1_00_low.qdn_raw)={vdd}
.ic v(xdiv34_4_mc1_10_high.q_raw)=0 v(xdiv34_4_mc1_10_high.qdn_raw)={vdd}
.ic v(xdiv34_4_mc1_11_high.q_raw)=0 v(xdiv34_4_mc1_11_high.qdn_raw)={vdd}
.ic v(xdiv34_4_mc1_01_high.q_raw)=0 v(xdiv34_4_mc1_01_high.qdn_raw)={vdd}
.ic v(xdiv34_4_mc1_00_high.q_raw)=0 v(xdiv34_4_mc1_00_high.qdn_raw)={vdd}
.ic v(xdiv34_4_mc0_10_low.q_raw)=0 v(xdiv34_4_mc0_10_low.qdn_raw)={vdd}
.ic v(xdiv34_4_mc0_11_low.q_raw)=0 v(xdiv34_4_mc0_11_low.qdn_raw)={vdd}
.ic v(xdiv34_4_mc0_01_low.q_raw)=0 v(xdiv34_4_mc0_01_low.qdn_raw)={vdd}
.ic v(xdiv34_4_mc0_10_high.q_raw)=0 v(xdiv34_4_mc0_10_high.qdn_raw)={vdd}
.ic v(xdiv34_4_mc0_11_high.q_raw)=0 v(xdiv34_4_mc0_11_high.qdn_raw)={vdd}
.ic v(xdiv34_4_mc0_01_high.q_raw)=0 v(xdiv34_4_mc0_01_high.qdn_raw)={vdd}

* the nodes drift for 100 us after the last edge, and truncation error control keeps the step short
* around the edges. The step is capped at 20 ns, because a divider that loses its state flips within
* a 100 ns step, and ngspice then stopped with a timestep too small in some runs.
.tran 10p {tstop} 0 20n

.control
set wr_singlescale
run
wrdata hold_dff.txt v(ck2l) v(q_0_low) v(ck2l) v(q_1_low) v(ck2h) v(q_0_high) v(ck2h) v(q_1_high)
wrdata hold_dff_2.txt v(ck2l) v(q2_0_low) v(ck2l) v(q2_1_low) v(ck2h) v(q2_0_high) v(ck2h) v(q2_1_high)
wrdata hold_div23.txt
+ v(ck1l) v(xdiv_mc1_10_low.q_raw) v(xdiv_mc1_10_low.qdn_raw) v(xdiv_mc1_10_low.q_latch) v(xdiv_mc1_10_low.q_eval) v(xdiv_mc1_10_low.d_latch) v(xdiv_mc1_10_low.d_eval)
+ v(ck2l) v(xdiv_mc1_01_low.q_raw) v(xdiv_mc1_01_low.qdn_raw) v(xdiv_mc1_01_low.q_latch) v(xdiv_mc1_01_low.q_eval) v(xdiv_mc1_01_low.d_latch) v(xdiv_mc1_01_low.d_eval)
+ v(ck3l) v(xdiv_mc1_00_low.q_raw) v(xdiv_mc1_00_low.qdn_raw) v(xdiv_mc1_00_low.q_latch) v(xdiv_mc1_00_low.q_eval) v(xdiv_mc1_00_low.d_latch) v(xdiv_mc1_00_low.d_eval)
+ v(ck1h) v(xdiv_mc1_10_high.q_raw) v(xdiv_mc1_10_high.qdn_raw) v(xdiv_mc1_10_high.q_latch) v(xdiv_mc1_10_high.q_eval) v(xdiv_mc1_10_high.d_latch) v(xdiv_mc1_10_high.d_eval)
+ v(ck2h) v(xdiv_mc1_01_high.q_raw) v(xdiv_mc1_01_high.qdn_raw) v(xdiv_mc1_01_high.q_latch) v(xdiv_mc1_01_high.q_eval) v(xdiv_mc1_01_high.d_latch) v(xdiv_mc1_01_high.d_eval)
+ v(ck3h) v(xdiv_mc1_00_high.q_raw) v(xdiv_mc1_00_high.qdn_raw) v(xdiv_mc1_00_high.q_latch) v(xdiv_mc1_00_high.q_eval) v(xdiv_mc1_00_high.d_latch) v(xdiv_mc1_00_high.d_eval)
+ v(ck1l) v(xdiv_mc0_10_low.q_raw) v(xdiv_mc0_10_low.qdn_raw) v(xdiv_mc0_10_low.q_latch) v(xdiv_mc0_10_low.q_eval) v(xdiv_mc0_10_low.d_latch) v(xdiv_mc0_10_low.d_eval)
+ v(ck2l) v(xdiv_mc0_01_low.q_raw) v(xdiv_mc0_01_low.qdn_raw) v(xdiv_mc0_01_low.q_latch) v(xdiv_mc0_01_low.q_eval) v(xdiv_mc0_01_low.d_latch) v(xdiv_mc0_01_low.d_eval)
+ v(ck1h) v(xdiv_mc0_10_high.q_raw) v(xdiv_mc0_10_high.qdn_raw) v(xdiv_mc0_10_high.q_latch) v(xdiv_mc0_10_high.q_eval) v(xdiv_mc0_10_high.d_latch) v(xdiv_mc0_10_high.d_eval)
+ v(ck2h) v(xdiv_mc0_01_high.q_raw) v(xdiv_mc0_01_high.qdn_raw) v(xdiv_mc0_01_high.q_latch) v(xdiv_mc0_01_high.q_eval) v(xdiv_mc0_01_high.d_latch) v(xdiv_mc0_01_high.d_eval)
wrdata hold_div23_4.txt
+ v(ck1l) v(xdiv23_4_mc1_10_low.q_raw) v(xdiv23_4_mc1_10_low.qdn_raw) v(xdiv23_4_mc1_10_low.q_latch) v(xdiv23_4_mc1_10_low.q_eval) v(xdiv23_4_mc1_10_low.d_latch) v(xdiv23_4_mc1_10_low.d_eval)
+ v(ck2l) v(xdiv23_4_mc1_01_low.q_raw) v(xdiv23_4_mc1_01_low.qdn_raw) v(xdiv23_4_mc1_01_low.q_latch) v(xdiv23_4_mc1_01_low.q_eval) v(xdiv23_4_mc1_01_low.d_latch) v(xdiv23_4_mc1_01_low.d_eval)
+ v(ck3l) v(xdiv23_4_mc1_00_low.q_raw) v(xdiv23_4_mc1_00_low.qdn_raw) v(xdiv23_4_mc1_00_low.q_latch) v(xdiv23_4_mc1_00_low.q_eval) v(xdiv23_4_mc1_00_low.d_latch) v(xdiv23_4_mc1_00_low.d_eval)
+ v(ck1h) v(xdiv23_4_mc1_10_high.q_raw) v(xdiv23_4_mc1_10_high.qdn_raw) v(xdiv23_4_mc1_10_high.q_latch) v(xdiv23_4_mc1_10_high.q_eval) v(xdiv23_4_mc1_10_high.d_latch) v(xdiv23_4_mc1_10_high.d_eval)
+ v(ck2h) v(xdiv23_4_mc1_01_high.q_raw) v(xdiv23_4_mc1_01_high.qdn_raw) v(xdiv23_4_mc1_01_high.q_latch) v(xdiv23_4_mc1_01_high.q_eval) v(xdiv23_4_mc1_01_high.d_latch) v(xdiv23_4_mc1_01_high.d_eval)
+ v(ck3h) v(xdiv23_4_mc1_00_high.q_raw) v(xdiv23_4_mc1_00_high.qdn_raw) v(xdiv23_4_mc1_00_high.q_latch) v(xdiv23_4_mc1_00_high.q_eval) v(xdiv23_4_mc1_00_high.d_latch) v(xdiv23_4_mc1_00_high.d_eval)
+ v(ck1l) v(xdiv23_4_mc0_10_low.q_raw) v(xdiv23_4_mc0_10_low.qdn_raw) v(xdiv23_4_mc0_10_low.q_latch) v(xdiv23_4_mc0_10_low.q_eval) v(xdiv23_4_mc0_10_low.d_latch) v(xdiv23_4_mc0_10_low.d_eval)
+ v(ck2l) v(xdiv23_4_mc0_01_low.q_raw) v(xdiv23_4_mc0_01_low.qdn_raw) v(xdiv23_4_mc0_01_low.q_latch) v(xdiv23_4_mc0_01_low.q_eval) v(xdiv23_4_mc0_01_low.d_latch) v(xdiv23_4_mc0_01_low.d_eval)
+ v(ck1h) v(xdiv23_4_mc0_10_high.q_raw) v(xdiv23_4_mc0_10_high.qdn_raw) v(xdiv23_4_mc0_10_high.q_latch) v(xdiv23_4_mc0_10_high.q_eval) v(xdiv23_4_mc0_10_high.d_latch) v(xdiv23_4_mc0_10_high.d_eval)
+ v(ck2h) v(xdiv23_4_mc0_01_high.q_raw) v(xdiv23_4_mc0_01_high.qdn_raw) v(xdiv23_4_mc0_01_high.q_latch) v(xdiv23_4_mc0_01_high.q_eval) v(xdiv23_4_mc0_01_high.d_latch) v(xdiv23_4_mc0_01_high.d_eval)
wrdata hold_div34_4.txt
+ v(ck1l) v(xdiv34_4_mc1_10_low.q_raw) v(xdiv34_4_mc1_10_low.qdn_raw) v(xdiv34_4_mc1_10_low.q_latch) v(xdiv34_4_mc1_10_low.q_eval) v(xdiv34_4_mc1_10_low.d_latch) v(xdiv34_4_mc1_10_low.d_eval)
+ v(ck2l) v(xdiv34_4_mc1_11_low.q_raw) v(xdiv34_4_mc1_11_low.qdn_raw) v(xdiv34_4_mc1_11_low.q_latch) v(xdiv34_4_mc1_11_low.q_eval) v(xdiv34_4_mc1_11_low.d_latch) v(xdiv34_4_mc1_11_low.d_eval)
+ v(ck3l) v(xdiv34_4_mc1_01_low.q_raw) v(xdiv34_4_mc1_01_low.qdn_raw) v(xdiv34_4_mc1_01_low.q_latch) v(xdiv34_4_mc1_01_low.q_eval) v(xdiv34_4_mc1_01_low.d_latch) v(xdiv34_4_mc1_01_low.d_eval)
+ v(ck4l) v(xdiv34_4_mc1_00_low.q_raw) v(xdiv34_4_mc1_00_low.qdn_raw) v(xdiv34_4_mc1_00_low.q_latch) v(xdiv34_4_mc1_00_low.q_eval) v(xdiv34_4_mc1_00_low.d_latch) v(xdiv34_4_mc1_00_low.d_eval)
+ v(ck1h) v(xdiv34_4_mc1_10_high.q_raw) v(xdiv34_4_mc1_10_high.qdn_raw) v(xdiv34_4_mc1_10_high.q_latch) v(xdiv34_4_mc1_10_high.q_eval) v(xdiv34_4_mc1_10_high.d_latch) v(xdiv34_4_mc1_10_high.d_eval)
+ v(ck2h) v(xdiv34_4_mc1_11_high.q_raw) v(xdiv34_4_mc1_11_high.qdn_raw) v(xdiv34_4_mc1_11_high.q_latch) v(xdiv34_4_mc1_11_high.q_eval) v(xdiv34_4_mc1_11_high.d_latch) v(xdiv34_4_mc1_11_high.d_eval)
+ v(ck3h) v(xdiv34_4_mc1_01_high.q_raw) v(xdiv34_4_mc1_01_high.qdn_raw) v(xdiv34_4_mc1_01_high.q_latch) v(xdiv34_4_mc1_01_high.q_eval) v(xdiv34_4_mc1_01_high.d_latch) v(xdiv34_4_mc1_01_high.d_eval)
+ v(ck4h) v(xdiv34_4_mc1_00_high.q_raw) v(xdiv34_4_mc1_00_high.qdn_raw) v(xdiv34_4_mc1_00_high.q_latch) v(xdiv34_4_mc1_00_high.q_eval) v(xdiv34_4_mc1_00_high.d_latch) v(xdiv34_4_mc1_00_high.d_eval)
+ v(ck1l) v(xdiv34_4_mc0_10_low.q_raw) v(xdiv34_4_mc0_10_low.qdn_raw) v(xdiv34_4_mc0_10_low.q_latch) v(xdiv34_4_mc0_10_low.q_eval) v(xdiv34_4_mc0_10_low.d_latch) v(xdiv34_4_mc0_10_low.d_eval)
+ v(ck2l) v(xdiv34_4_mc0_11_low.q_raw) v(xdiv34_4_mc0_11_low.qdn_raw) v(xdiv34_4_mc0_11_low.q_latch) v(xdiv34_4_mc0_11_low.q_eval) v(xdiv34_4_mc0_11_low.d_latch) v(xdiv34_4_mc0_11_low.d_eval)
+ v(ck3l) v(xdiv34_4_mc0_01_low.q_raw) v(xdiv34_4_mc0_01_low.qdn_raw) v(xdiv34_4_mc0_01_low.q_latch) v(xdiv34_4_mc0_01_low.q_eval) v(xdiv34_4_mc0_01_low.d_latch) v(xdiv34_4_mc0_01_low.d_eval)
+ v(ck1h) v(xdiv34_4_mc0_10_high.q_raw) v(xdiv34_4_mc0_10_high.qdn_raw) v(xdiv34_4_mc0_10_high.q_latch) v(xdiv34_4_mc0_10_high.q_eval) v(xdiv34_4_mc0_10_high.d_latch) v(xdiv34_4_mc0_10_high.d_eval)
+ v(ck2h) v(xdiv34_4_mc0_11_high.q_raw) v(xdiv34_4_mc0_11_high.qdn_raw) v(xdiv34_4_mc0_11_high.q_latch) v(xdiv34_4_mc0_11_high.q_eval) v(xdiv34_4_mc0_11_high.d_latch) v(xdiv34_4_mc0_11_high.d_eval)
+ v(ck3h) v(xdiv34_4_mc0_01_high.q_raw) v(xdiv34_4_mc0_01_high.qdn_raw) v(xdiv34_4_mc0_01_high.q_latch) v(xdiv34_4_mc0_01_high.q_eval) v(xdiv34_4_mc0_01_high.d_latch) v(xdiv34_4_mc0_01_high.d_eval)
.endc

.end
