Prescaler
=========

The prescaler is built in rodivo_core: the 7/8 core, and the P and S counters that set its modulus.
The count bench runs the extracted block in ngspice and gives its ratio, the margins of div_sel and the supply current, and the Icarus count gives the ratio of the post-route netlist from many power-up states.

=========  =========  ===================================================
port       direction  function
=========  =========  ===================================================
clk_in     input      prescaler input, 2.95 to 3.20 GHz, rail to rail
code[2:0]  input      channel code, static while counting
fout       output     f_in / M, the P counter's MSB
core_out   output     the 7/8 core's output, stage-2 QD, for test
div_sel    output     the modulus control, for test
mc         input      mode of the divider test path's ÷2/3 cell
div_out    output     the divider test path's output, for test
VDD, VSS   supply     1.2 V
=========  =========  ===================================================

7/8 core
--------

Stage 1 is rodivo_tspc_div23_4 at the input rate.
At its decision edge, the rising CLK edge that leaves state 01, its CKO output rises and clocks stage 2 and the MC flip-flop.
Stage 2 is rodivo_tspc_div23_1 held in ÷3 by rodivo_tiehi.
The MC flip-flop (rodivo_tspc_dff_2) registers h, the MC of the state after next, and drives stage 1's MC:

    h = !((Q2 | QD2) & (QN2 | div_sel_n))

h is formed by rodivo_nand2_1 from QN2 and QDN2 and by rodivo_nandor_1 with A from the NAND2, B = QN2 and C = div_sel_n.
core_out is stage-2 QD through rodivo_buf_4.
Each core cycle spans three stage-1 cycles, of 3, 2 and 3 input periods while div_sel_n is low (÷8) and of 2, 2 and 3 while it is high (÷7).

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - function
   * - core_in_inv, core_clk_buf
     - rodivo_inv_4, rodivo_inv_8
     - input buffer, clk_in to stage 1's CLK (core_clk)
   * - stage1
     - rodivo_tspc_div23_4
     - ÷2/3 at the input rate, CKO to stage 2 and the MC flip-flop
   * - stage2, core_tie
     - rodivo_tspc_div23_1, rodivo_tiehi
     - ÷3 on CKO
   * - h_nand, h_gate
     - rodivo_nand2_1, rodivo_nandor_1
     - h from QN2, QDN2 and div_sel_n
   * - mc_ff
     - rodivo_tspc_dff_2
     - MC flip-flop on CKO, h to stage 1's MC (mc_core)
   * - core_buf
     - rodivo_buf_4
     - stage-2 QD to core_out

The input buffer is rodivo_inv_4 and rodivo_inv_8, not rodivo_inv_1 and rodivo_inv_4.
With the smaller pair, stage 1's CLK had 53 to 57 ps edges (20 to 80%) at ss, its QD flip-flop pulled qdn_raw down only to about 0.25 V after the 10 to 01 edge, and CKO's low pulses shrank to runts of 119 to 174 ps that reached only 0.13 to 0.29 V.
The MC flip-flop then missed h, and ÷8 read 7 and 10 at ss at 2.95 GHz.
With rodivo_inv_4 and rodivo_inv_8 the edges are 31.8 ps at ss and the core counts right across the band at every corner (design review case 28).

The NAND/OR's C input has an NMOS of 0.98 um, like A and B, because h falls through A and C as stage 2 enters 10 with div_sel low, with two input periods to the sampling edge.

Counters
--------

The counters are written as RTL in ``block/core/counters.v`` and stepped by core_out, stage-2 QD through rodivo_buf_4.
P is a free-running 3-bit down counter, and fout is its MSB.
On the core_out edge at which P is zero, S loads code + 3, and otherwise it counts down and holds at zero.
div_sel is high while S is not zero, and div_sel_n, its complement, drives the NAND/OR's C input.
Each core cycle divides by 8 while div_sel is high, which gives M = 56 + code + 3 for codes 000 to 101 and 64 for 110 and 111, whose S never reaches zero within the eight P cycles.
There is no reset.

``make block`` maps the counters onto the library with Yosys (``block/core/map.tcl``) and flattens them into the structural netlist of the core before the flow.
Their flip-flops are rodivo_tspc_dff_1, and ABC chooses the gates among the library's combinational cells.
The mapping of this revision holds 7 flip-flops, 11 NOR2, 8 NAND2, 4 XNOR2, 7 NAND/OR and 10 inverters, besides the core's own cells (the Yosys statistics in ``build/block/rodivo_core_mapped.stat``).
OpenSTA times the counters with core_out as a clock of seven input periods, the shortest core cycle.

Icarus count
------------

``make icarus`` simulates the post-route netlist with the library's Verilog models and their specify delays, from the typical Liberty view, in Icarus Verilog.
A four-state simulation cannot start a counter that has no reset, so the testbench forces a power-up state onto every flip-flop and ÷2/3 register, from 16 fixed seeds and from all ones, and counts clk_in rising edges between the second and third rising fout edges after clk_in first rises.
The first full period can still be wrong, because the MC flip-flop samples div_sel one core cycle late (design review case 26).
Each code runs at its channel frequency, and codes 110 and 111 at 3.20 GHz.

Icarus moves a model's output behind an edge-sensitive path delay only when a clock edge changes its register.
The testbench therefore holds every register at the opposite of its start, then moves it to its start at a forced rising edge of every clock net of the block, and lets both go before clk_in first rises.
Without that edge the block stays unknown from every start.

==========  ==================  ====
code        M of the plan       read
==========  ==================  ====
000         59                  59
001         60                  60
010         61                  61
011         62                  62
100         63                  63
101         64                  64
110         64                  64
111         64                  64
==========  ==================  ====

Every one of the 17 states of every code read the plan's M (``make icarus`` on the block of this revision).
A first version that counted fout's settling to its start as its first rising edge read 60 for 59 from 5 of the 17 states, the first full period after power-up.

Cycle model
-----------

``rodivo/cycle.py`` steps the core, the MC flip-flop and the counters once per clk_in edge, as the register model does.
The counters move only at a decision edge where stage-2 QD rises (Q2 high and QD2 low before it), because core_out, their clock, is QD2 through rodivo_buf_4.
From every one of the 4,096 power-up states (2^5 register bits, 8 values of P, 16 of S) and for every code, the second full fout period is the plan's M (``tests/test_cycle.py``).
The first full period is wrong from 2,888 states at code 000, as in the design review's cycle model, and from all ones at code 000 it reads 60, then 59.

The Icarus count needs no such change.
Its testbench forces each register to its start and lets the models' own edge-triggered blocks step them from the first rising clk_in edge, so no register moves on a level.

Count bench
-----------

The count bench (``benches/count.py``, bench ``count`` of the signoff configuration) runs the extracted rodivo_core in ngspice at one code and input frequency.
clk_in comes from an ideal rail-to-rail source with 20 ps edges, the code pins and the test path's mc are tied to the rails, and each output port carries 5 fF.

A run starts from the state that the cycle model gives one core cycle before a rising fout edge.
``cycle.count_start`` takes the last settled state at least 8 input cycles before that edge in which stage-1 QD is high and stage-2 QD is low, so that CKO and core_out are low.
With clk_in low at the start every register of the core and the counters rests in its clock-low phase, and ``.ic`` sets its storage nodes.

===========================  =======================================  ==========================================
register                     clock low                                clock high
===========================  =======================================  ==========================================
÷2/3 cell                    q_raw = Q, qdn_raw = !QD, q_eval and     as with the clock low, and q_eval = !Q,
                             d_eval high                              q_latch = Q, d_eval = QD, d_latch = !QD
flip-flop                    store = !Q, eval high                    store = !Q, eval = Q, latch = !Q
===========================  =======================================  ==========================================

The test path's registers start at zero.
A run lasts until the model's second rising fout edge and six input periods more, which is M + 14 or M + 15 input periods, because fout rises after the clk_in edge at which the model raises it by the delay through stage 1, stage 2, core_out's buffer and the P counter, which was 0.54 ns at ff and 1.31 ns at ss in the runs of the table below.
The bench counts the clk_in rising edges after the first rising fout edge up to the second and prints that number as ``m``.
It fails when clk_in's measured period is more than 1% off 1/fin or when fout rises fewer than twice.

The div_sel margins are taken at the CKO edges at which stage 2 leaves 10, because h then equals div_sel and the MC flip-flop takes it.
The setup runs from div_sel_n's last VDD/2 crossing before such an edge to that edge less the largest D setup of rodivo_tspc_dff_2 in the Liberty view of the corner (119.8 ps at tt, 185.0 ps at ss and 61.2 ps at ff), and the hold from the edge to div_sel_n's next crossing.
The delay of the NAND/OR from div_sel_n to h lies inside the setup.
div_sel_n moves at codes 000 to 100 only, because from code 101 up S is reloaded before it reaches zero (design review case 56), so the margin rows are taken at code 000.
The counters move div_sel_n right after the very edge that samples it, so the hold is the delay through core_out and the counters, and the hold, the setup and the flip-flop's setup add up to a core cycle, which ``tests/test_count_bench.py`` checks on a run at tt.

The figures below come from ``signoff run signoff/rodivo.toml`` in ``.ci/run`` on a clean clone of 2026-12-20 (commit "Count bench at a 25 ps step, count step time after signoff, pending rows for the count results and the cells of the core in the reference's order").

====  =========  ====  ===========  ===========  ===========
code  f_in       M     m at tt      m at ss      m at ff
====  =========  ====  ===========  ===========  ===========
000   2.95 GHz   59    59           59           59
001   3.00 GHz   60    60           60           60
010   3.05 GHz   61    61           61           61
011   3.10 GHz   62    62           62           62
100   3.15 GHz   63    63           63           63
101   3.20 GHz   64    64           64           64
000   3.52 GHz   59    59           no result    59
101   3.52 GHz   64    64           no result    64
====  =========  ====  ===========  ===========  ===========

At ss at 3.52 GHz stage 1 stops after two CKO edges, so fout rises once (code 101) or never (code 000) in the run, and both margin rows stand in ``signoff/pending`` (design review case 29).
The Icarus count of the same codes reads the same m, and ``tests/test_count_bench.py`` compares the two at code 000 at tt.

========  =========  ==============  =============
corner    f_in       div_sel setup   div_sel hold
========  =========  ==============  =============
tt        2.95 GHz   1371.6 ps       881.0 ps
tt        3.52 GHz   984.4 ps        882.7 ps
ss        2.95 GHz   738.0 ps        1417.6 ps
ss        3.15 GHz   540.1 ps        1299.2 ps
ss        3.52 GHz   no result       no result
ff        2.95 GHz   1736.9 ps       574.5 ps
========  =========  ==============  =============

The margins at ss at 3.00 to 3.10 GHz lie between the 2.95 and 3.15 GHz figures (689.4, 644.1 and 599.6 ps of setup).

The slowest state to settle, (Q, QD, Q2, QD2, MC, P, S) = (1, 1, 1, 1, 1, 7, 15), is counted by the bench ``count_worst_start`` at tt at code 000.
It runs to the model's third rising fout edge at cycle 185 and six periods more, and reads 59 between its second and third rising fout edges.

Supply current
--------------

The prescaler's supply current ``idd_ma`` is the mean current from VDD over the counted fout period, less the mean current of a run from the same start with clk_in held low, taken from 1 to 3 ns.
The stopped run is made once a corner, at code 101 at 3.20 GHz, where the stretch row supply_current reads it.
At that point the bench also gives a C·V·f estimate (``rodivo/supply.py``).
Every net that the supply charges contributes its capacitance times its upward voltage travel over the counted period.
The capacitance is the extracted wiring capacitance, the oxide capacitance of the gates on the net, and the zero-bias junction capacitance of the drains and sources on it, from the kit's PSP model cards.
clk_in, mc and the code pins are left out, because the deck's sources charge them, and the 5 fF on each output is added.
The spec row count_supply_estimate holds the ratio of the two between 1/1.5 and 1.5 at tt.

======  ==========  ===========  ================  ==========
corner  idd_ma      stopped      C·V·f estimate    ratio
======  ==========  ===========  ================  ==========
tt      1.187 mA    7.9 nA       1.530 mA          0.776
ss      0.884 mA    46.6 nA      1.186 mA          0.745
ff      1.360 mA    14.0 nA      1.700 mA          0.800
======  ==========  ===========  ================  ==========

The estimate counts each coupling capacitance on both of its nets and takes the junctions at zero bias, which both overstate the charge, and it lies 25 to 34% above the simulated current.
The reference's ECL prescaler draws 70 mA from 1.8 V in a 0.18 um SiGe BiCMOS process ("A SiGe 6 Modulus Prescaler for a 60 GHz Frequency Synthesizer", Section 5), 59 times the 1.19 mA from 1.2 V here at 3.20 GHz at tt, and the stretch row asks for 7 mA or less.
Note that idd_ma holds the divider test path's current too, because its clock runs from clk_in and stops with it.
Of the estimate's 1.53 mA at tt, 0.62 mA is on the test path's nets (design review case 55), which leaves about 0.9 mA of estimate, or about 0.7 mA at the ratio of 0.78, for the prescaler alone.

Placement
---------

The nine cells of the core are placed as one fixed, abutted group at the lower left of the core area, just inside the end caps, by ``block/core/place_core.tcl`` before global placement.
Row 0 holds the input buffer and stage 1, whose CKO is at its left end.
Row 1 holds stage 2, mirrored so that QN2 is at its left above CKO, and its tie cell.
Row 2 holds the NAND2, the NAND/OR, the MC flip-flop (D beside h, Q above stage 1's MC) and core_out's buffer.
The counters, the divider test path and its own input buffer are placed by the flow.

Loop timing
-----------

The core bench (``benches/core.sp`` and ``benches/core_measure.py``) runs the extracted rodivo_core at code 000 for 128 input periods.
It replaces the study decks behind the plan's table of arrangements, which were kept outside the repository.
At code 000 every output period holds three ÷8 and five ÷7 core cycles, so both MC edges and h's hardest case come in each, with div_sel_n driven by the counters (design review case 25).
The block starts from its DC operating point, from which the counters give eleven ÷8 cycles before S is first loaded.
The measure counts stage-1 CLK edges between rising core_out edges from 16 periods after the start.
Each cycle is judged against the modulus that div_sel_n gave it at the CKO edge that starts it (÷8 while low, ÷7 while high), because the MC flip-flop takes div_sel for the whole core cycle at that edge.
A cycle whose CKO edge lies within one input period of a move of div_sel_n is left out.
Every MC time is taken at stage 1's CLK pin (core_clk).
The rising and falling MC margins run from MC's VDD/2 crossing to the next decision edge, and the MC hold from the decision edge before it.
The h margin runs from h's last VDD/2 crossing before each sampling CKO edge to that edge less the D setup of rodivo_tspc_dff_2 in the Liberty view of the same corner, interpolated at the measured CKO and h transitions.
An h that has not reached the level the MC flip-flop took by the sampling edge is timed from the crossing that brings it there, so its margin is negative.
A clk_in period more than 1% off 1/fin, fewer than four settled cycles in either mode, an h that never reaches that level, or a transition outside the Liberty index fails the run.
The bench also prints stage 1's worst CLK transition (20 to 80%), CKO's least low width at VDD/2 and the highest level its low pulses reach, and h's hold margin against the D hold in the same Liberty view. The specification gives no limit for these, so they carry no row.

The figures below come from the core bench in ``signoff run signoff/rodivo.toml`` on the block of this revision (run of 2026-12-20 with the counters in the block); ``make core-sim`` prints the same.

.. list-table::
   :header-rows: 1

   * - corner
     - f_in (GHz)
     - ÷8, ÷7 read
     - rising MC margin (ps)
     - falling MC margin (ps)
     - MC hold (ps)
     - h margin (ps)
   * - ss
     - 2.95
     - 8, 7
     - 114.6
     - 420.8
     - 562.0
     - 182.3
   * - ss
     - 3.20
     - 8, 7
     - 57.4
     - 336.6
     - 558.0
     - 131.5
   * - ss
     - 3.52
     - no result
     -
     -
     -
     -
   * - tt
     - 2.95
     - 8, 7
     - 326.5
     - 637.4
     - 351.2
     - 368.7
   * - tt
     - 3.20
     - 8, 7
     - 273.1
     - 558.2
     - 351.8
     - 316.5
   * - tt
     - 3.52
     - 8, 7
     - 216.7
     - 473.9
     - 351.3
     - 260.5
   * - ff
     - 2.95
     - 8, 7
     - 445.9
     - 765.4
     - 231.9
     - 478.5
   * - ff
     - 3.20
     - 8, 7
     - 392.5
     - 686.1
     - 232.3
     - 425.8
   * - ff
     - 3.52
     - 8, 7
     - 335.7
     - 601.3
     - 232.3
     - 368.4

CKO's low pulses reach within 0.03 V of VSS at every point, and the transitions are 20 to 80% of the rising edge.

.. list-table::
   :header-rows: 1

   * - corner
     - f_in (GHz)
     - core_clk after clk_in (ps)
     - core_clk transition (ps)
     - CKO low width (ps)
     - h hold margin (ps)
   * - ss
     - 2.95
     - 71.3
     - 31.8
     - 317.7
     - 353.4
   * - ss
     - 3.20
     - 71.0
     - 31.7
     - 256.3
     - 352.6
   * - tt
     - 2.95
     - 46.5
     - 21.6
     - 336.7
     - 216.8
   * - tt
     - 3.20
     - 46.5
     - 21.6
     - 310.6
     - 217.0
   * - tt
     - 3.52
     - 46.5
     - 21.6
     - 281.9
     - 217.3
   * - ff
     - 2.95
     - 32.7
     - 15.7
     - 337.8
     - 139.8
   * - ff
     - 3.20
     - 32.7
     - 15.7
     - 311.0
     - 140.1
   * - ff
     - 3.52
     - 32.7
     - 15.7
     - 282.4
     - 140.5

At ss at 3.20 GHz (in the run before the counters joined the block), the decision edge reaches CKO after 274 to 287 ps and CKO reaches MC after 281 to 283 ps (rising) or 308 to 311 ps (falling), so a rising MC arrives about 565 ps after the edge that launched it.
Its window is two input periods, 678 ps at 2.95 GHz, 625 ps at 3.20 GHz and 568 ps at 3.52 GHz.
The least h margin is always a falling h, with two periods to the edge that samples it.

Misses at the slow corner
-------------------------

At 3.52 GHz at ss the core does not count: core_out gives fewer than four settled cycles in one of the two moduli, so the run gives no figure and every row at that point fails.
The cause is stage 1 itself.
The extracted rodivo_tspc_div23_4 on its own bench divides correctly at ss at 3.52 GHz only with ideal clock edges of 20 ps (0 to 100%).
It miscounts 4 output cycles with 40 ps edges and 18 to 19 with 55 to 90 ps edges, while at 2.95 GHz it is right with 90 ps edges.
With rodivo_inv_8 the block's clock has 31.8 ps edges (20 to 80%) at ss, about 50 ps from 0 to 100%, and stronger buffers tried on the extracted block did not make stage 1 count at that point.
The rising MC margin at ss at 3.20 GHz (57.4 ps) is also below the 66 ps that the row asks at 3.52 GHz, so the loop itself is about 70 ps short at the margin frequency.
These rows stand in ``signoff/pending`` (design review case 29).
