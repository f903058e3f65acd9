Cells
=====

The nineteen cells of the library are drawn on the 5.04 um template and signed off by ``signoff run signoff/rodivo.toml``.
The 7/8 core is built from rodivo_inv_4, rodivo_inv_16, rodivo_tspc_div34_4, rodivo_tspc_div23_1, rodivo_tielo, rodivo_nand2_1 and rodivo_buf_4,
and the block page lists the instances of the block with their cells.
Each cell has a schematic in ``cells/``, written from its circuit, a LEF view in ``lef/``, Liberty views at tt, ss and ff in ``lib/``
and a Verilog model in ``verilog/`` whose specify block is written from the typical Liberty view.
The layout generator takes every device width and length from the schematic, so the two cannot drift apart.
The characterisation is described in its own chapter.

=======================  ==========================================  ==========  ===========  =======
cell                     function                                    width (um)  area (um2)   devices
=======================  ==========================================  ==========  ===========  =======
rodivo_inv_1             Y = !A                                      1.44        7.2576       2
rodivo_inv_4             Y = !A, four fingers                        2.88        14.515       2
rodivo_inv_8             Y = !A, eight fingers, drives div_out       4.80        24.192       2
rodivo_buf_4             Y = A, inv_1 driving a four-finger stage    3.84        19.354       4
rodivo_nandor_1          Y = !(A & (B | C)), every NMOS 0.98 um      2.88        14.515       6
rodivo_nand2_1           Y = !(A & B)                                2.40        12.096       4
rodivo_nor2_1            Y = !(A | B)                                2.40        12.096       4
rodivo_xnor2_1           Y = !(A ^ B), a NAND2 and an OAI21          4.32        21.773       10
rodivo_tiehi             H = 1                                       1.92        9.6768       2
rodivo_tielo             L = 0                                       1.92        9.6768       2
rodivo_tspc_dff_1        Q, QN = D at the rising CLK, semi-static     7.20        36.288       17
rodivo_tspc_dff_2        Q, QN = D at the rising CLK, double         9.12        45.965       20
                         output drive, wider input stack,
                         clocked first-node keeper
rodivo_tspc_div23_1      divides CLK by 3 while MC is high, by 2      16.32       82.253       38
rodivo_tspc_div23_4      rodivo_tspc_div23_1 with CKO = !QD           19.68       99.187       40
rodivo_tspc_div34_4      divides CLK by 4 while MC is high, by 3      20.16       101.61       43
                         while it is low, CKO = !QD
rodivo_inv_16            Y = !A, sixteen fingers, stage 1's clock    9.12        45.965       2
rodivo_tap_1             substrate and well tap, row end cap         0.96        4.8384       0
rodivo_fill_1            filler                                      0.48        2.4192       0
rodivo_fill_2            filler                                      0.96        4.8384       0
=======================  ==========================================  ==========  ===========  =======

The areas are the figures of ``signoff run signoff/rodivo.toml`` on 2026-12-20 (``CELL.area_um2``), and the device counts those of its lvs check,
which counts a multi-finger device once.

Data sheet
----------

The figures below are read from the Liberty views that ``make lib`` wrote in its run of 2026-12-20 with the fourteen cells at three corners
(``python -m rodivo.characterize`` on 8 workers, 131 s), for rodivo_inv_8 and rodivo_nandor_1 from its run with the fifteen cells (4 workers, 322 s),
and for rodivo_tspc_div34_4 and rodivo_inv_16 from its run with the nineteen cells (4 workers, 485 s).
Delays are given at an input slew of 0.03 ns with 2 fF on every output, as the rise and fall of the output.

=======================  ===  ==================  ====================  ====================  ====================
cell                     pin  capacitance (fF)    delay, tt (ps)        delay, ss (ps)        delay, ff (ps)
                              tt / ss / ff
=======================  ===  ==================  ====================  ====================  ====================
rodivo_inv_1             A    3.24 / 3.12 / 3.37  A to Y: 27.2, 25.4    A to Y: 36.3, 33.7    A to Y: 20.4, 19.7
rodivo_inv_4             A    12.2 / 11.8 / 12.7  A to Y: 20.5, 19.4    A to Y: 26.9, 25.7    A to Y: 14.7, 14.6
rodivo_inv_8             A    24.3 / 23.4 / 25.3  A to Y: 19.3, 18.3    A to Y: 25.7, 24.6    A to Y: 13.7, 13.7
rodivo_inv_16            A    48.5 / 46.6 / 50.5  A to Y: 18.6, 17.8    A to Y: 25.0, 23.9    A to Y: 13.1, 13.2
rodivo_buf_4             A    3.25 / 3.13 / 3.38  A to Y: 65.2, 74.6    A to Y: 98.9, 110.7   A to Y: 47.0, 51.5
rodivo_nandor_1          A    3.61 / 3.47 / 3.75  A to Y: 28.7, 33.7    A to Y: 38.7, 48.7    A to Y: 21.7, 26.3
rodivo_nandor_1          B    3.21 / 3.07 / 3.37  B to Y: 90.0, 39.7    B to Y: 139.0, 58.3   B to Y: 57.8, 29.8
rodivo_nandor_1          C    2.36 / 2.26 / 2.47  C to Y: 86.7, 36.5    C to Y: 132.1, 52.9   C to Y: 57.8, 27.6
rodivo_nand2_1           A    3.29 / 3.18 / 3.41  A to Y: 30.6, 33.1    A to Y: 42.1, 47.8    A to Y: 23.1, 25.7
rodivo_nand2_1           B    3.24 / 3.10 / 3.39  B to Y: 33.9, 36.0    B to Y: 46.8, 52.7    B to Y: 25.4, 26.9
rodivo_tspc_dff_1        CLK  4.97 / 4.84 / 5.12  CLK to Q: 122.9,      CLK to Q: 191.4,      CLK to Q: 85.7,
                                                  172.3                 264.3                 118.8
rodivo_tspc_dff_1        D    2.00 / 1.93 / 2.08  CLK to QN: 205.5,     CLK to QN: 318.6,     CLK to QN: 139.8,
                                                  158.8                 250.8                 108.5
rodivo_tspc_dff_2        CLK  7.30 / 7.13 / 7.49  CLK to Q: 141.5,      CLK to Q: 221.2,      CLK to Q: 98.4,
                                                  175.4                 266.8                 120.7
rodivo_tspc_dff_2        D    2.55 / 2.44 / 2.67  CLK to QN: 201.6,     CLK to QN: 309.6,     CLK to QN: 137.1,
                                                  171.2                 270.8                 117.1
rodivo_tspc_div23_1      CLK  19.1 / 18.5 / 19.8  CLK to Q: 150.6,      CLK to Q: 235.6,      CLK to Q: 102.1,
                                                  163.0                 258.1                 109.0
rodivo_tspc_div23_1      MC   3.38 / 3.24 / 3.53  CLK to QD: 221.8,     CLK to QD: 351.7,     CLK to QD: 146.7,
                                                  191.4                 304.0                 127.6
rodivo_tspc_div23_4      CLK  19.2 / 18.6 / 19.8  CLK to Q: 150.9,      CLK to Q: 236.2,      CLK to Q: 102.3,
                                                  163.8                 260.0                 109.4
rodivo_tspc_div23_4      MC   3.38 / 3.24 / 3.53  CLK to QD: 251.2,     CLK to QD: 399.6,     CLK to QD: 167.1,
                                                  206.6                 327.7                 137.4
rodivo_tspc_div23_4      CKO                      CLK to CKO: 155.6,    CLK to CKO: 245.4,    CLK to CKO: 105.4,
                                                  155.2                 241.8                 106.2
rodivo_tspc_div34_4      CLK  21.3 / 20.6 / 22.0  CLK to Q: 154.6,      CLK to Q: 241.6,      CLK to Q: 104.3,
                                                  153.3                 239.1                 104.8
rodivo_tspc_div34_4      MC   4.23 / 4.05 / 4.42  CLK to QD: 194.6,     CLK to QD: 305.2,     CLK to QD: 129.4,
                                                  204.1                 326.6                 137.7
rodivo_tspc_div34_4      CKO                      CLK to CKO: 167.0,    CLK to CKO: 264.3,    CLK to CKO: 113.8,
                                                  153.2                 238.3                 103.5
=======================  ===  ==================  ====================  ====================  ====================

Setup, hold and the minimum pulse widths are given where the cell still stores right (see the characterisation chapter),
here at 0.07 ns on both the clock and the data pin.

=======================  ======================  ===============  ===============  ===============
cell                     constraint              tt (ps)          ss (ps)          ff (ps)
=======================  ======================  ===============  ===============  ===============
rodivo_tspc_dff_1        setup, D rise / fall    -3.4 / 91.6      -3.1 / 121.7     -3.4 / 65.6
rodivo_tspc_dff_1        hold, D rise / fall     58.3 / -82.7     80.9 / -112.8    49.6 / -52.8
rodivo_tspc_dff_1        CLK high / low          134.8 / 122.7    191.5 / 142.9    122.7 / 122.7
rodivo_tspc_dff_2        setup, D rise / fall    3.0 / 71.3       4.7 / 94.4       3.8 / 47.5
rodivo_tspc_dff_2        hold, D rise / fall     54.6 / -63.5     76.1 / -85.4     45.7 / -39.7
rodivo_tspc_dff_2        CLK high / low          138.8 / 122.7    196.8 / 146.3    122.7 / 122.7
rodivo_tspc_div23_1      setup, MC rise / fall   -3.4 / 91.6      -7.3 / 122.5     1.1 / 65.0
rodivo_tspc_div23_1      hold, MC rise / fall    13.2 / -80.7     21.8 / -109.6    6.5 / -53.5
rodivo_tspc_div23_1      CLK high / low          122.7 / 122.7    127.2 / 135.1    122.7 / 122.7
rodivo_tspc_div23_4      setup, MC rise / fall   -3.4 / 91.6      -7.3 / 122.5     1.1 / 65.0
rodivo_tspc_div23_4      hold, MC rise / fall    13.2 / -80.7     19.6 / -109.6    6.5 / -53.5
rodivo_tspc_div23_4      CLK high / low          122.7 / 122.7    151.6 / 137.9    122.7 / 122.7
rodivo_tspc_div34_4      setup, MC rise / fall   5.5 / 105.3      4.7 / 144.3      7.2 / 75.3
rodivo_tspc_div34_4      hold, MC rise / fall    4.3 / -98.3      6.3 / -132.8     2.6 / -70.8
rodivo_tspc_div34_4      CLK high / low          122.7 / 122.7    134.8 / 122.7    122.7 / 122.7
=======================  ======================  ===============  ===============  ===============

At a clock slew of 0.3 ns every pulse width is that of the clock's own two edges (0.506 ns), because a pulse as short as its edges still stores.
At ff every pulse width at 0.07 ns is 122.7 ps, within one 3 ps search step of the clock's own two edges (116.7 ps), so the edges rather than the cell set it.

The TSPC cells draw a static current in some states, which the leakage tables carry state by state.
The flip-flops draw 17 uW (rodivo_tspc_dff_1) and 14 uW (rodivo_tspc_dff_2) at tt when D rises while CLK is high after they have stored a 0,
because the first-stage keeper then fights the D NMOS until CLK falls.
Their other states leak 0.2 to 0.55 nW, so the means in ``cell_leakage_power`` (2.1 and 1.8 uW) are set by that one state.
At ff the same state draws 30.3 and 26.0 uW.
The divider's figures are discussed with the characterisation.

Divide-by-2/3 cell
------------------

``rodivo_tspc_div23_1`` is a gated TSPC divider built from two positive-edge TSPC flip-flops.
The Q flip-flop computes ``Q+ = !(Q | (MC & QD))`` in its first stage, whose pull-up is a PMOS stack of CLK, Q and the parallel pair of MC and QD.
The QD flip-flop is a plain TSPC flip-flop with ``QD+ = Q``.
Storage is dynamic, for speed.

========  =========  ====================================================
port      direction  function
========  =========  ====================================================
CLK       input      input clock
MC        input      mode control, high divides by 3
Q         output     divider output
QN        output     complement of Q
QD        output     Q delayed by one CLK cycle
QDN       output     complement of QD
VDD, VSS  supply     1.2 V core supply
========  =========  ====================================================

With MC high the state (Q, QD) runs 10, 01, 00. With MC low Q toggles on every CLK edge.
State 0 is (Q, QD) = 00, which the sign-off configuration gives as the start nets ``q_raw`` at 0 V and ``qdn_raw`` at VDD.

The critical loop is the first stage of the Q flip-flop.
Its pull-up sees three PMOS in series while CLK is low, so those devices are 2.0 to 2.6 um wide, drawn as two fingers.
The two CLK and Q series fingers are drawn as two parallel stacks, each with its own middle node (``q_pu2a``, ``q_pu2b``).
The precharge and output stages are drawn the same way.
The NMOS of the QD flip-flop's clocked evaluate stage (``XN9``) and of the feedback inverter (``XN12``) are 0.98 um, the widest single device that the NMOS band holds.

Speed
~~~~~

The locked rows judge the extracted cell alone on the bench ``benches/div23.sp``.
CLK has 20 ps edges, each output carries 2 fF, and MC is high for 12 CLK cycles and low for 8, moving 0.3 periods after a rising CLK edge.
The post script ``benches/div23_miscount.py`` counts the output cycles whose length in CLK cycles differs from the one MC asks for.
It fails the run when the simulated CLK period is off 1/fin by more than 1%.

=====================  ==========  ===========  ==========  =========  ======================================
row                    frequency   corner       miscount    status     run
=====================  ==========  ===========  ==========  =========  ======================================
div23_speed            3.52 GHz    tt           0           met        CI, ``signoff run signoff/rodivo.toml``
div23_speed            3.52 GHz    ss           0           met        CI, ``signoff run signoff/rodivo.toml``
div23_speed_margin     3.84 GHz    tt           0           met        CI, ``signoff run signoff/rodivo.toml``
div23_speed_margin     3.84 GHz    ss           0           met        CI, ``signoff run signoff/rodivo.toml``
div23_speed            3.52 GHz    ff           0           met        ``signoff run`` into ``build/dev/ff``
div23_speed_margin     3.84 GHz    ff           0           met        ``signoff run`` into ``build/dev/ff``
=====================  ==========  ===========  ==========  =========  ======================================

The ff rows come from the signoff run of 2026-12-20 into ``build/dev/ff``, which CI has not repeated yet.

The highest frequency with no miscount on the extracted cell is 3.875 GHz at ss (3.880 GHz gives 9) and 6.175 GHz at tt (6.200 GHz gives 9).
These figures come from two runs of ``make div23-fmax`` on one machine, one after the other, which run ``signoff sim`` on the bench at fixed frequencies in 5 MHz steps at ss and 25 MHz steps at tt.
The two runs gave the same miscount at every frequency, and the edge did not move between them.
The margin at ss is therefore 10% over the binding 3.52 GHz and 0.9% over the 3.84 GHz aim.
The highest frequency at ff has not been searched.

From 3.88 GHz at ss the delay from a rising CLK edge to the rising Q edge nears one period.
In a 3.90 GHz run of the same deck at ss, whose wave file was read record by record, it lay between 218 and 256 ps against a period of 256 ps.
The Q edge then falls on one side or the other of the next CLK edge, which the count by CLK edges reports as pairs of cycles one long and one short.
The unit test ``tests/test_div23_bench.py`` runs the same bench at 4.0 GHz at ss and requires a miscount, so the measure is shown to fail above the cell's limit.

MC setup
~~~~~~~~

The MC setup of the Liberty views is checked on the extracted cell by the command bench ``benches/div23_mc.py``.
At each corner the bench reads the setup_rising constraint of MC against CLK from that corner's Liberty view at the first point of the table,
where CLK and MC both have a 10 ps transition.
Four copies of the cell share one 1 GHz clock in one ngspice run, and each output carries 2 fF.
Each copy starts in state 00 and divides in its old mode (by 2 ahead of a rising MC, by 3 ahead of a falling MC)
until it reaches state 01 before the ninth rising CLK edge, the decision edge.
MC crosses VDD/2 either exactly the Liberty setup before that edge or 30% of the setup later.
The mode has changed when Q stays low after the decision edge for a rising MC, or rises for a falling MC.
Q and QD are read 0.85 periods after the edge against 20% and 80% of VDD, and a level between the two fails the run.

==================  ======  =========  ==========  ======  ======
row                 corner  setup      MC at       figure  status
==================  ======  =========  ==========  ======  ======
div23_mc_rise       tt      -0.4 ps    setup       1       met
div23_mc_rise_late  tt      -0.4 ps    30% later   1       missed
div23_mc_fall       tt      50.4 ps    setup       1       met
div23_mc_fall_late  tt      50.4 ps    30% later   0       met
div23_mc_rise       ss      -4.3 ps    setup       1       met
div23_mc_rise_late  ss      -4.3 ps    30% later   1       missed
div23_mc_fall       ss      75.8 ps    setup       1       met
div23_mc_fall_late  ss      75.8 ps    30% later   0       met
div23_mc_rise       ff      1.6 ps     setup       1       met
div23_mc_rise_late  ff      1.6 ps     30% later   1       missed
div23_mc_fall       ff      34.8 ps    setup       1       met
div23_mc_fall_late  ff      34.8 ps    30% later   1       missed
==================  ======  =========  ==========  ======  ======

The tt and ss figures come from the CI signoff run, and the ff figures from the signoff run of 2026-12-20 into ``build/dev/ff``.
For a rising MC the setup is set by QN, which must stand at VDD and first dips through VDD/2 when MC crosses 0.4 ps (tt) and 4.3 ps (ss) after the edge.
At ff the view gives MC 1.6 ps before the edge, and QN dips with MC between 0 and 1 ps after it.
The mode itself still changes with MC 3 ps (tt), 8 ps (ss) and 1 ps (ff) after the edge, in runs of the same deck with MC moved in 1 ps steps.
Because signoff's arcs check allows a standing output to move by half its swing at most, the setup cannot be placed where only the mode counts,
and div23_mc_rise_late stands in ``signoff/pending``.

For a falling MC the setup is where QN's fall first comes later than twice its own delay, which at ff is 68 ps.
The fast view gives 34.8 ps, the upper end of the characteriser's last 3 ps bracket, and the same search run to 0.25 ps places that point at 33.1 ps.
With MC 30% later (24.3 ps before the edge) Q still rises, 465 ps after the edge against 112 ps at the setup, so the bench counts a mode change.
The change is lost between 24.0 and 24.3 ps, in runs of the same deck with MC moved in 2 ps steps and at the bench's own offset.
div23_mc_fall_late therefore misses at ff only, by less than 0.4 ps, and stands in ``signoff/pending``.

Hold with the clock stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold bench ``benches/hold.sp`` clocks each TSPC cell into a known state, stops its clock high or low and leaves it for 100 us.
Each flip-flop (rodivo_tspc_dff_1 and rodivo_tspc_dff_2) is tried storing 0 and storing 1 at each clock level.
Each divider starts in state 00 from its start nets.
rodivo_tspc_div23_1 and rodivo_tspc_div23_4 are stopped in states 10, 01 and 00 with MC high and in 10 and 01 with MC low,
and rodivo_tspc_div34_4 in states 10, 11, 01 and 00 with MC high and in 10, 11 and 01 with MC low.

A stored node counts as held while it stays within 30% of VDD of its own rail, above 0.7·VDD for a stored 1 and below 0.3·VDD for a stored 0.
The post script ``benches/hold_measure.py`` counts each flip-flop's cases whose Q leaves that band,
and gives each divider's hold as the time from the last clock edge until the first of ``q_raw``, ``qdn_raw``, ``q_latch``, ``q_eval``, ``d_latch`` and ``d_eval`` leaves it.
The band is judged from 1 ns after the edge, so that a glitch of the edge itself is left to the speed benches.
A node that is outside its band by then counts as lost from the time it last left it.
A case in which every node stays in its band is entered as 100 us, which is a lower bound.
The run fails when a wave is missing, garbled or shorter than the hold, or when a node never reaches its band after the last edge.
The transient step is capped at 20 ns, because with a 100 ns cap ngspice stopped with a timestep too small in some runs where a divider flipped after losing its state.

===================  =============  =========================  =========================  =========================
cell                 clock stopped  tt                         ss                         ff
===================  =============  =========================  =========================  =========================
rodivo_tspc_dff_1    low            kept for 100 us, 0 and 1   kept for 100 us, 0 and 1   kept for 100 us, 0 and 1
rodivo_tspc_dff_1    high           kept for 100 us, 0 and 1   kept for 100 us, 0 and 1   kept for 100 us, 0 and 1
rodivo_tspc_dff_2    low            kept for 100 us, 0 and 1   kept for 100 us, 0 and 1   kept for 100 us, 0 and 1
rodivo_tspc_dff_2    high           kept for 100 us, 0 and 1   kept for 100 us, 0 and 1   kept for 100 us, 0 and 1
rodivo_tspc_div23_1  low            28.1 us (qdn_raw, 01)      3.47 us (qdn_raw, 01)      26.5 us (qdn_raw, 01)
rodivo_tspc_div23_1  high           0.17 ns (q_eval, 01)       997 ns (q_eval, 01)        0.10 ns (q_eval, 01)
rodivo_tspc_div23_4  low            38.9 us (qdn_raw, 01)      5.06 us (qdn_raw, 01)      33.1 us (qdn_raw, 01)
rodivo_tspc_div23_4  high           0.17 ns (q_eval, 01)       998 ns (q_eval, 01)        0.10 ns (q_eval, 01)
rodivo_tspc_div34_4  low            36.4 us (qdn_raw, 11)      4.21 us (qdn_raw, 11)      33.1 us (qdn_raw, 11)
rodivo_tspc_div34_4  high           11.0 us (q_eval, 01)       1.75 us (q_eval, 01)       8.43 us (q_eval, 01)
===================  =============  =========================  =========================  =========================

Every figure comes from ``signoff sim signoff/rodivo.toml hold -j 2`` on the extracted cells of this layout, run on 2026-12-21.
Each divider figure is the least over the cases at that clock level, and the node and state (Q, QD) in brackets are those of the case that sets it.
The rows hold_div23 and hold_div23_4 therefore miss their 3 ns at tt and ff, and stand in ``signoff/pending``, while hold_div34_4 is met at every corner.

With CLK stopped high in state 01 of a divide-by-2/3 cell, the fall of ``q_raw`` couples ``q_eval`` down through the output stage within 0.2 ns of the edge.
``q_eval`` settles at 0.824 V at tt and 0.883 V at ff, 16 and 41 mV below its band, and stays there.
At ss it settles 9 mV inside its band (0.765 V) and leaks out of it about 1 us later.
A rule at VDD/2 would count these cases as held.
Because the node is lost at the edge and not by leakage, no step of the logic check is short enough, and the logic check steps these dividers every 2 ns (``step_ns``).
In rodivo_tspc_div34_4 the same nodes of the extracted cell stay at least 89 mV inside their bands at every corner,
and the least hold is set by ``q_eval`` of state 01 with MC low, which leaks out of its band after 1.75 us at ss.
Its logic check also steps it every 2 ns.

From the schematics, which have no wiring capacitance, the coupling is stronger.
``signoff sim signoff/rodivo.toml hold --schematic --corner ss`` on 2026-12-21 gives 0.12 ns for rodivo_tspc_div23_1, 0.16 ns for rodivo_tspc_div23_4 and 0.36 ns for rodivo_tspc_div34_4,
each set by ``d_eval``, which the fall of ``qdn_raw`` couples to 0.70 V in state 01 of the divide-by-2/3 cells and to 0.754 V in state 11 of the divide-by-3/4 cell.

With CLK stopped high, a first-stage node that floats at 0 (``q_latch`` in state 00 with MC high, ``d_latch`` in state 01) leaks up through the off CLK PMOS above it,
turns the evaluate NMOS on and discharges the precharged node, which sets the other clock-high figures.
With CLK stopped low, ``qdn_raw`` floats at 0 in state 01 (state 11 in rodivo_tspc_div34_4) and leaks up through the off PMOS of its output stage.

The clock-low hold at ss was estimated by hand from the capacitance of ``qdn_raw`` in the extracted netlist (7.8 fF) and the leakage of its off PMOS
in a DC run at ss, 497 pA on average between 0 V and the band's limit, which gives 5.1 us against 3.5 us in the bench (``tests/test_hold_bench.py``).
The test holds the two within a factor of 2.
The same estimate of the first exit with CLK stopped high gives 308 us against 996 ns, because ``q_eval`` starts the hold 9 mV inside its band
and leaves it as ``q_latch`` rises, not by its own leakage from the rail, and it stands in ``signoff/pending``.

A copy of the flip-flop without its keepers, made by the patch ``tests/faults/dff_1_no_keepers.patch`` and simulated from its schematic at ss,
loses a stored 1 with CLK low 15.7 us after the edge, so the bench can fail.

Layout notes
~~~~~~~~~~~~

The cell is 34 sites wide.
CLK runs on channel track 5 and ``q_raw`` on track 6 over most of the cell, because both reach the QD flip-flop at the left end and the Q flip-flop on the right.
The extracted netlist holds 2.6 fF of coupling between them.
``q_raw`` floats while CLK is low, so each CLK edge moves it beyond the rail before it settles.
In a 2 GHz run of the bench deck at ss with ``q_raw`` written out, the rising CLK edge lifted it to 1.37 V and the falling edge pulled it to -0.24 V.
Toward the opposite rail it moved by about 0.2 V at most, so the stored level is kept.
The cell divides correctly at speed and in the logic check, but this coupling is a weakness of the present floor plan.

The Metal2 jumpers that join the NMOS and PMOS drains are covered by OBS in the LEF.
The Q and QN pins are stretched past the jumpers of their own nets to a Metal2 track that those jumpers leave free.

Divide-by-2/3 cell with CKO
---------------------------

``rodivo_tspc_div23_4`` is rodivo_tspc_div23_1 with the output CKO, the complement of QD, sized to clock a following rodivo_tspc_div23_1 and rodivo_tspc_dff_2.
In the block it runs in the divider test path beside rodivo_tspc_div23_1, on the same clock and mc, with its outputs open.
CKO is driven from the QD flip-flop's output node ``qdn_raw`` through a two-inverter taper:
the first inverter has an NMOS of 0.5 um and a PMOS of 0.8 um, and the second is four fingers, 2.0 um of NMOS and 3.2 um of PMOS in all.
The taper is drawn in fourteen columns at the cell's left end, and ``qdn_raw`` reaches it from the QD flip-flop on a Metal2 strap at the height of track 10,
which passes above the flip-flop's own jumpers.
The cell's other ports, its functions and its start nets are those of rodivo_tspc_div23_1, and its Liberty view gives CKO the function of QDN.

The taper and the strap load ``qdn_raw``, which lies in the ÷3 loop through the feedback inverter.
In the extracted netlist ``qdn_raw`` carries about 1.2 fF more wiring capacitance than in rodivo_tspc_div23_1, 0.37 fF of it to the taper's own first output.
CLK to QD is 251 ps against 222 ps at tt, and CLK to CKO is 155 ps at tt and 245 ps at ss.

The bench ``benches/div23_4.sp`` is the div23 bench with the CLK pins of an extracted rodivo_tspc_div23_1 (MC high) and rodivo_tspc_dff_2 on CKO,
and the same post script counts its miscounts.

======================  ==========  ======  ==========  ==========
row                     frequency   corner  miscount    status
======================  ==========  ======  ==========  ==========
div23_4_speed           3.52 GHz    tt      0           met
div23_4_speed           3.52 GHz    ss      0           met
div23_4_speed           3.52 GHz    ff      0           met
div23_4_speed_margin    3.84 GHz    tt      0           met
div23_4_speed_margin    3.84 GHz    ss      5           missed
div23_4_speed_margin    3.84 GHz    ff      0           met
======================  ==========  ======  ==========  ==========

The figures come from ``signoff run signoff/rodivo.toml`` on 2026-12-20.
The stretch row misses at ss and stands in ``signoff/pending``.
The highest frequency with no miscount at ss is 3.625 GHz (3.650 GHz gives 7), against 3.875 GHz for rodivo_tspc_div23_1,
from ``signoff sim`` runs of the bench on the same extracted cells at 25 MHz steps from 3.55 to 3.90 GHz.
The study that sized the taper lost 50 MHz with it, so most of the 250 MHz lost here is the wiring of the strap and the taper's input.
Its hold with the clock stopped is given with that of rodivo_tspc_div23_1 above.

Divide-by-3/4 cell
------------------

``rodivo_tspc_div34_4`` is stage 1 of the 7/8 core.
It is a gated TSPC divider with two flip-flops, next Q = !(QD & (Q | MC)) and next QD = Q at the rising CLK edge.
With MC high it divides by 4 through the states (Q, QD) = 00, 10, 11, 01, and with MC low by 3 through 10, 11, 01.
MC is read only in state 01, at the edge that leaves it (the decision edge), where QD falls and CKO rises.
CKO is the complement of QD, taken from the QD flip-flop's output node ``qdn_raw`` through a two-inverter taper
(NMOS 0.5 um and PMOS 0.8 um, then four fingers of 2.0 um and 3.2 um in all) sized for the CLK pin of rodivo_tspc_div23_1, which is stage 2.
QD is driven from CKO by a small inverter, so that no output load sits on the QD loop.

=========  =========  =================================================================
port       direction  function
=========  =========  =================================================================
CLK        input      clock, rising edge; driven through rodivo_inv_4 and rodivo_inv_16
MC         input      mode: high divides by 4, low by 3; read at the decision edge
Q          output     next Q = !(QD & (Q | MC))
QN         output     !Q
QD         output     Q one clock cycle later
CKO        output     !QD, rises at every decision edge; the clock of stage 2
VDD, VSS   supply     1.2 V core supply
=========  =========  =================================================================

The first node ``q_latch`` is charged while CLK is low through the CLK PMOS (2.6 um) from ``q_pu1``,
which the QD PMOS (2.6 um, two fingers) and two stacks of the MC and Q PMOS (1.3 um each) pull up.
It is discharged through the QD NMOS in series with Q (0.98 and 0.78 um) and, in a second stack, with MC (0.6 and 0.6 um).
The precharge stage, the output latch and the Q and QN inverters are those of rodivo_tspc_div23_4.
The QD flip-flop is sized for the four-state sequence at the input rate.
Its input latch has a 1.3 um Q PMOS, a 1.4 um CLK PMOS and a 0.98 um NMOS, its precharge PMOS is 1.3 um against 0.59 um in the ÷2/3 cell,
its evaluate NMOS are 0.98 um, its output PMOS is 2.6 um and its output NMOS are two stacks of 0.6 um.
The feedback inverter is 1.5 um PMOS and 1.2 um NMOS, each in two fingers.

The binding steps were found in ngspice runs of the extracted cell at ss at 3.52 GHz, clocked through the extracted rodivo_inv_4 and rodivo_inv_16,
with the widths of single devices edited in copies of the netlist.
With the ÷2/3 cell's QD flip-flop the cell divided by 3 but not by 4.
Its precharge node ``d_eval`` reached only 0.87 V by the rising edge through the 0.59 um PMOS and sagged to 0.67 V while ``qdn_raw`` fell,
so ``qdn_raw`` stopped at 0.33 V and the step from 11 to 01 took two cycles.
With that PMOS at 1.3 um the cell divided by 5 in place of 4, because the step from 00 to 10 missed.
In that step the QD flip-flop's output must rise in the clock-high half, the feedback inverter must pull ``qd_int`` low,
and ``q_latch`` must charge through the QD and CLK PMOS in the clock-low half that follows, which the single 1.3 um QD PMOS could not do before the next edge.
With the wider QD PMOS, QD flip-flop output PMOS and input latch the edited netlist counted no cycle of 2 or 5 with MC switching at 3.70 GHz at ss.
The cell was drawn again with those widths, and the redrawn cell divides by 4 and by 3 with MC held at 3.52 GHz at ss and miscounts at 3.70 GHz.

Layout notes
~~~~~~~~~~~~

The cell is 42 sites wide (20.16 um).
From the left, it holds the CKO taper and the QD inverter, the QD flip-flop, the feedback inverter with the taper's first inverter beside it,
the merged gate, the precharge stage, the output latch, and the QN and Q inverters.
The QD loop is drawn in one run of columns, so ``qdn_raw`` needs no strap.
``cko_b`` returns to the taper on a Metal2 strap at the height of track 10, above the QD flip-flop's jumpers.
``qd_int`` reaches both merged-gate columns on track 4, and the two n contacts of ``q_latch`` under it are joined on Metal2 at the n landing,
from which ``q_latch`` continues on track 7 to the CLK PMOS and the precharge gates.
The wiring capacitance of the extracted netlist on the nodes of the QD loop is 2.33 fF on ``qdn_raw``, 2.89 fF on ``qd_int`` and 2.06 fF on ``q_latch``,
against 2.75, 2.73 and 2.13 fF in rodivo_tspc_div23_4, summed from ``build/extracted/rodivo_tspc_div34_4.spice`` of this layout.
That is four to six times the 0.5 fF a node of the plan's schematic study, and most of ``qd_int``'s share (0.93 fF) couples to CLK on the track beside it.

Speed
~~~~~

The bench ``benches/div34.sp`` drives CLK from an ideal clk_in with 20 ps edges through extracted rodivo_inv_4 and rodivo_inv_16, as the core does.
CKO drives the CLK pin of an extracted rodivo_tspc_div23_1 held in divide by 2, with 2 fF for its wire, and CLK carries 0.9 and 2.3 fF of wire after each inverter,
the wire capacitances of the routed block less its pins.
MC passes through a copy of the same buffer, so that it moves 0.33 to 0.41 periods after the cell's CLK edge at every corner,
and it is high for 12 and low for 8 periods, which gives both decisions many times.
The post script ``benches/div34_miscount.py`` counts the output cycles on Q and on CKO whose length differs from the one MC asks for,
and ``benches/clock_transition.py`` prints the CLK transition at the cell's pin (20 to 80%, the worse of rise and fall).

======================  ==========  ======  ===========  ============  ================  ========
row                     frequency   corner  miscount Q   miscount CKO  CLK edge (ps)     status
======================  ==========  ======  ===========  ============  ================  ========
div34_speed             3.52 GHz    tt      0            0             24.2              met
div34_speed             3.52 GHz    ss      0            0             36.9              met
div34_speed             3.52 GHz    ff      0            0             17.4              met
div34_speed_slow        3.20 GHz    tt      0            0                               met
div34_speed_slow        3.20 GHz    ss      0            0                               met
div34_speed_slow        3.20 GHz    ff      0            0                               met
div34_speed_margin      3.84 GHz    ss      30           24                              missed
======================  ==========  ======  ===========  ============  ================  ========

The figures come from ``signoff sim signoff/rodivo.toml div34`` on the extracted cells of this layout, run on 2026-12-20.
The run at 3.20 GHz is the bench's comparison 10% slower, and the stretch row stands in ``signoff/pending``.
The CLK edge at ss is 36.9 ps against the 25 ps that rodivo_inv_16 is meant to give (the row div34_clk_edge), and stands in ``signoff/pending`` with its reason.

The highest frequency with no miscount at ss is 3.650 GHz (3.675 GHz gives 16 on Q and 4 on CKO), from ``make div34-fmax`` in 25 MHz steps from 3.000 to 3.700 GHz.
On the same bench, with the same buffer and CKO load (``make div23_4-buffer-fmax``), rodivo_tspc_div23_4 is clean up to 3.275 GHz and gives 8 at 3.300 GHz.
The schematic of rodivo_tspc_div34_4 on the same bench is clean at 3.575 GHz and wrong from 3.600 GHz at ss.
Near the limit the figure depends on where MC moves within the period.
With MC moved 0.1 period earlier in copies of the deck the first wrong step at ss is 3.625 GHz, and with MC 0.1 period later it is 3.525 GHz.
So the cell meets 3.52 GHz at ss by about 4% in frequency, and the stretch aim of 3.84 GHz is not met.
What limits it is the four-stage path of the step from 00 to 10 (``d_eval``, ``qdn_raw``, ``qd_int`` and the charge of ``q_latch``)
together with a clock edge of 35 to 37 ps at ss, where the plan's study assumed 24 ps.

MC setup
~~~~~~~~

The bench ``benches/div34_mc.py`` checks the Liberty MC setup as the ÷2/3 cell's bench does, with the shared code in ``rodivo/mc_setup.py``.
Each copy of the cell starts in 00 and divides in its old mode until it reaches state 01 before the fifteenth rising CLK edge, the decision edge,
where a rising MC must send it to 00 (divide by 4) and a falling MC to 10 (divide by 3).

==================  ======  =========  ==========  ======  ======
row                 corner  setup      MC at       figure  status
==================  ======  =========  ==========  ======  ======
div34_mc_rise       tt      5.5 ps     setup       1       met
div34_mc_rise_late  tt      5.5 ps     30% later   0       met
div34_mc_fall       tt      64.1 ps    setup       1       met
div34_mc_fall_late  tt      64.1 ps    30% later   0       met
div34_mc_rise       ss      7.4 ps     setup       1       met
div34_mc_rise_late  ss      7.4 ps     30% later   1       missed
div34_mc_fall       ss      97.3 ps    setup       1       met
div34_mc_fall_late  ss      97.3 ps    30% later   0       met
div34_mc_rise       ff      7.4 ps     setup       1       met
div34_mc_rise_late  ff      7.4 ps     30% later   0       met
div34_mc_fall       ff      42.6 ps    setup       1       met
div34_mc_fall_late  ff      42.6 ps    30% later   0       met
==================  ======  =========  ==========  ======  ======

The setups are the Liberty figures at 10 ps on CLK and MC, and the figures come from ``signoff sim signoff/rodivo.toml div34_mc`` at each corner on 2026-12-20.
At ss the mode still changes with MC 2.2 ps before the decision edge and is kept with 1.8 ps, from a search of the MC time on the extracted cell
(``rodivo.mc_setup.search_limit``), so MC 30% after the 7.4 ps setup still changes it.
The row stands in ``signoff/pending``.
At tt the same search places the change between 3.75 and 4.53 ps for a rising MC and between 54.5 and 55.3 ps for a falling MC,
within 30% of the Liberty setups, and the unit test ``tests/test_div34_mc.py`` repeats that comparison.

Flip-flop
---------

``rodivo_tspc_dff_1`` is a positive-edge TSPC flip-flop with buffered Q and QN outputs.
It is semi-static: weak keepers (0.15 um wide, 0.5 um long) hold the first-stage node and the precharge node while CLK is high,
and a weak inverter fed from Q holds the output latch while CLK is low.

========  =========  ===========================
port      direction  function
========  =========  ===========================
CLK       input      clock, rising edge active
D         input      data
Q         output     D sampled at the rising CLK
QN        output     complement of Q
VDD, VSS  supply     1.2 V core supply
========  =========  ===========================

Its hold with the clock stopped is given with the divider's hold bench above.

The table compares it with the kit's sg13g2_dfrbpq_1, a static flip-flop with reset, at one point of the kit's own table
(CLK slew 0.0966 ns, load 23.4 fF, read from the kit's typical, slow and fast Liberty files, the last ``sg13g2_stdcell_fast_1p32V_m40C.lib``).
The rodivo figures at that point are interpolated bilinearly in its own Liberty views.

=======================  ===========  =============================  =============================  =============================
cell                     area (um2)   CLK to Q rise / fall, tt (ps)  CLK to Q rise / fall, ss (ps)  CLK to Q rise / fall, ff (ps)
=======================  ===========  =============================  =============================  =============================
rodivo_tspc_dff_1        36.29        219.4 / 259.4                  331.3 / 392.8                  151.5 / 179.5
sg13g2_dfrbpq_1          48.99        259.7 / 246.9                  387.9 / 375.0                  177.5 / 172.0
=======================  ===========  =============================  =============================  =============================

Flip-flop with double drive
---------------------------

``rodivo_tspc_dff_2`` is the retime flip-flop of the divider test path, whose QN drives div_out through rodivo_inv_8.
It differs from rodivo_tspc_dff_1 in three ways.
Its Q and QN buffers are two fingers each (NMOS 1.48 um, PMOS 2.24 um), for twice the output drive.
Both PMOS of the input stack are 1.2 um wide instead of 0.6 um, because a falling D charges the first-stage node through that stack while CLK is low.
The first-stage keeper has a series PMOS on clk_b, the complement of CLK from a local inverter (NMOS 0.2 um, PMOS 0.3 um),
so the keeper is off while CLK is low, when the input stage drives the node itself.
Its other keepers are those of rodivo_tspc_dff_1.

The cell is meant to keep the falling-D setup at ss below 100 ps.
It is 94.4 ps at 0.07 ns on clock and data in the slow view (121.7 ps for rodivo_tspc_dff_1).
The table of that constraint in the slow view runs from 50.4 ps (0.01 ns on both pins) to 185.0 ps (0.3 ns on both),
so D must arrive with an edge of about 0.07 ns or faster for the setup to stay below 100 ps.
The wider stack and the clock inverter raise the CLK capacitance from 4.97 to 7.30 fF and the D capacitance from 2.00 to 2.55 fF at tt.

The QN pin lies on channel track 7, because the rail column of the second finger closes track 10.
The columns of the keeper's series device and the clock inverter sit between the input latch and the precharge stage, six columns in all.
The hold bench runs this flip-flop beside rodivo_tspc_dff_1 (row ``hold_dff_2``), and its keeperless copy,
made by the patch ``tests/faults/dff_2_no_keepers.patch`` and simulated from its schematic, must lose a state in ``tests/test_hold_bench.py``.

Inverters and buffer
--------------------

``rodivo_inv_1`` has a 0.74 um NMOS and a 1.12 um PMOS.
``rodivo_inv_4`` is four such fingers (NMOS 2.96 um, PMOS 4.48 um), and ``rodivo_inv_8`` eight (NMOS 5.92 um, PMOS 8.96 um).
Their output contacts are joined by Metal2 jumpers, which leaves the channel free for A.
rodivo_inv_8 drives div_out from the QN of the test path's retime flip-flop.
rodivo_inv_4 followed by rodivo_inv_16 is the 7/8 core's input buffer, because stage 1 needs a sharper clock than rodivo_inv_1 and rodivo_inv_4 give it (see the prescaler page),
and the divider test path has its own copy of that buffer.
``rodivo_inv_16`` is sixteen fingers (NMOS 11.84 um, PMOS 17.92 um).
Its input presents 46.6 fF at ss, which rodivo_inv_4 drove with a 64 ps fall and a 103 ps rise in a study run at ss at 3.52 GHz on the extracted cells, so the last stage's edge follows its input.
With rodivo_tspc_div34_4's CLK load it gives 34.9 ps rising and 36.9 ps falling at ss (the div34 bench), against the 25 ps it is meant to give.
In study runs with its widths scaled in copies of the extracted netlist, 0.5 to 1.3 times its width gave 34.6 to 39.4 ps, so no size of the last stage alone reaches 25 ps behind rodivo_inv_4.

=========  =========  ===============================================================
port       direction  function
=========  =========  ===============================================================
A          input      input, 46.6 to 50.5 fF (ss to ff), driven by rodivo_inv_4
Y          output     !A, stage 1's CLK (core_clk) or the test path's clock
VDD, VSS   supply     1.2 V core supply
=========  =========  ===============================================================

``rodivo_buf_4`` is an inverter of rodivo_inv_1's size driving the four-finger stage.
It drives core_out, the counters' clock, from stage 2's Q.
Its input capacitance is that of rodivo_inv_1, and the first stage runs at a fan-out of 4.

NAND/OR cell
------------

``rodivo_nandor_1`` gives Y = !(A & (B | C)).
It is sized for a fast fall of Y through A and C in series.
Every NMOS is therefore 0.98 um, the widest single device that the NMOS band holds, and A and B have 1.3 um PMOS.
C is meant for a slowly changing select input, so its PMOS, in series with B's, stays at 0.5 um.
The cell is six sites wide, so that A and B reach Metal2 on tracks of their own.
With five sites, the router left two Metal2 spacing errors beside the cell in a routed build of the block.
In the block it is the inverter between the test path's two flip-flops (B held high, C held low), and Yosys also maps part of the counters onto it.

=====  ========  ==========================  ==========================  ==========================
input  cap (fF)  tt rise / fall (ps)         ss rise / fall (ps)         ff rise / fall (ps)
=====  ========  ==========================  ==========================  ==========================
A      3.61      28.7 / 33.7                 38.7 / 48.7                 21.7 / 26.3
B      3.21      90.0 / 39.7                 139.0 / 58.3                57.8 / 29.8
C      2.36      86.7 / 36.5                 132.1 / 52.9                57.8 / 27.6
=====  ========  ==========================  ==========================  ==========================

The delays are those of Y from each input at an input slew of 0.03 ns and 2 fF, from the Liberty views of the run with the fifteen cells, and the capacitance is that of the typical view.
Y falls from C (36.5 ps at tt) through A's NMOS in series as fast as from B, because their NMOS are equal.
Y rises slowly from B and C (87 to 90 ps at tt), because that pull-up is the B and C PMOS in series and C's PMOS is the narrow one.
A rising Y from A alone takes 29 ps.

NAND2
-----

``rodivo_nand2_1`` gives Y = !(A & B).
In the 7/8 core it forms stage 1's MC from QN2 on A and div_sel_n on B, and Yosys also maps part of the counters onto it.
Its NMOS are 0.98 um each in series, A next to Y, and its PMOS 1.2 um each in parallel.
Y's NMOS contact is joined to the output wire by a Metal2 jumper at the cell's left end, and the cell is five sites wide,
so that Y keeps a Metal2 track of its own beside the one A needs.

NOR2 and XNOR2
--------------

``rodivo_nor2_1`` and ``rodivo_xnor2_1`` are drawn for the counters, which Yosys maps onto the library.
ABC does not map onto the inverters and the NAND/OR alone, so the library carries a NAND2, a NOR2 and an XNOR2 as well.
The NOR2 has 0.74 um NMOS in parallel and 1.2 um PMOS in series, the widest single PMOS that the p band holds with its implant enclosure (1.5 um breaks pSD.i).
Its Y joins the two NMOS contacts on track 4 and the PMOS contact by a Metal2 jumper.

The XNOR2 is a NAND2 of A and B (nd) followed by an OAI21, Y = !((A | B) & nd), ten devices in all, static and restoring.
nd runs on track 6 between the two, and A and B lie on tracks 5 and 7, two tracks apart, so that their Via1 landings do not compete for a Metal2 track.
Y runs on past its last contact to a Metal2 track of its own.
Both timing arcs are non-unate, and the Liberty views give each output edge the slower of the two states of the other input.

Tie cells
---------

``rodivo_tiehi`` and ``rodivo_tielo`` are the same pair of devices, with the output taken from the other node.
The output drives the gate of the device that holds the internal node, and the internal node drives the gate of the output device, so no gate is tied to a rail.
Both devices are on in the held state, so the cell leaks only through its gates, 19.7 pW at tt, 4.4 pW at ss and 80.6 pW at ff.
signoff's arcs check has no arc to simulate in a tie cell.
``tests/test_tie_cells.py`` therefore ramps VDD from 0 V in an ngspice DC sweep of the extracted cell and requires the output within 1% of its rail and the leakage within 10% of the Liberty views.

Tap and fill
------------

``rodivo_tap_1`` carries the guard bands and their contacts, and its NWell and pSD reach past its left edge to close the row (see the template).
``rodivo_fill_1`` and ``rodivo_fill_2`` are one and two sites of rails and guard bands.
signoff notes that these cells have no output and runs no logic on them.

Pin access
----------

Every signal pin holds at least one Via1 landing centred on a Metal2 track that a router can reach, and two are the goal.
The pin access report, generated from the LEF views by ``rodivo.access`` (``make access``), lists each pin with its Metal2 tracks and is checked in CI against the committed copy.
All 52 signal pins of the nineteen cells have an access point, and 38 have only one, which the report lists as weak and ``signoff/pending`` carries against the goal.
The cells' own Metal2 jumpers sit between the routing tracks, so each one closes two tracks, which is why most pins are weak.

OpenROAD's own pin access on the flip-flop of the first routed block (instance ``resample``) was read from its database by ``rodivo/access_points.py``
and is compared with the report in ``tests/test_access.py``.
Every access point that OpenROAD placed on a Metal2 track of CLK, D and Q lies on a track that the report lists for that pin.
QN had no net in that block, so OpenROAD gave it no access point, and it is not compared.
