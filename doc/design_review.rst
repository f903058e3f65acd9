Design review
=============

The first table carries the cases of the design review of the first plan, and the later tables the cases found by reading the plan and the specification
and by the studies of the 7/8 core that followed.
Each row below gives a failing case, its severity, the fix carried by the design and the test or run that covers it.
A covering item that is not built yet says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 25 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 1
     - A TSPC stage pulls up only while CLK is low and drives its output only while CLK is high, so stage 1 of the prescaler has T/2 (156 ps at 3.2 GHz), not T. The merged ÷3 gate with three PMOS in series needs about 140 ps at ss.
     - high
     - Timing is budgeted in half periods. The extracted ÷2/3 cell alone must divide by 3 with MC switching at 3.52 GHz at ss and is aimed at 3.84 GHz. Liberty carries min_pulse_width high and low.
     - spec rows div23_speed and div23_speed_margin (bench div23) at tt and ss; min_pulse_width in the arcs check
     - yes
   * - 2
     - The MC path at ss must arrive within 2T less the gate pull-up from the clk_in edge that raises stage-1 Q. Two clock-to-Q delays, an inverter and the NAND/OR leave no room for routed wire.
     - high
     - The ÷2/3 cell has QN and QDN outputs, so no inverter is on the path. The core cells are placed as a fixed group. The MC setup is measured by an own bench.
     - bench div23_mc at tt and ss; count rows ratio_101 and ratio_101_margin
     - no
   * - 3
     - For code 101 MC falls through the series NMOS of NAND/OR inputs A and B. A slow B turns every ÷8 into ÷9 (M = 72).
     - medium
     - Inputs A and B are both sized for speed. Only C (div_sel_n) is slow, because A masks it whenever it changes.
     - count rows ratio_000 to ratio_101 at ss
     - no
   * - 4
     - An off 0.5 um PMOS leaks 189 pA at ss, which moves a 4 fF node by 10% of the rail in about 2.3 us (case 19 corrects the first figure of 1 ns). Signoff steps logic vectors every 6 ns and the counters see clock phases of 2 ns.
     - high
     - The flip-flops are semi-static with weak keepers and hold for 100 us at either clock level. The ÷2/3 cell stays dynamic, its hold is measured (2.28 us at ss, at least 3 ns) and the logic check steps it every 2 ns.
     - bench hold with rows hold_dff and hold_div23 at tt and ss; signoff logic at ss
     - yes
   * - 5
     - A floating cut input settles at 0.7 V at the pin (m = 56) or 0.05 V behind an inverter (m = 64, which passes ratio_101). A dangling wire stops synthesis.
     - high
     - The cut_div_sel patch ties NAND/OR input C to rodivo_tiehi, which gives m = 56 for every code and corner.
     - [[fault]] cut_div_sel, failing spec:ratio_000
     - no
   * - 6
     - With no reset every counter flip-flop starts at X in four-state simulation, and one ngspice start state leaves the any-state claim untested.
     - medium
     - The Icarus bench deposits states from fixed seeds and from all ones and counts from the second fout edge. One ngspice count starts from stage 2 at 11 and S = 15.
     - own Icarus test; bench count_worst_start at tt
     - no
   * - 7
     - Two ff groups that name each other's internal state give OpenSTA warning 1130, and a statetable stops Yosys.
     - medium
     - The ÷2/3 Liberty holds two ff groups whose next_state refers to output pins.
     - signoff liberty
     - yes
   * - 8
     - Signoff does not simulate the constraints of a cell given vectors, so a wrong MC setup would reach the Verilog model unchallenged.
     - medium
     - An own bench changes the mode with MC at the Liberty setup and checks that it does not change 30% short of it.
     - bench div23_mc with its tests
     - yes; the rising MC misses its late row, which stands in ``signoff/pending``
   * - 9
     - The prescaler alone leaves rodivo_tspc_dff_2, rodivo_tielo and possibly the XNOR unused, which fails the routed check.
     - medium
     - The routed block rodivo_core holds a divider test path that uses every row cell.
     - signoff routed
     - yes for the five cells drawn so far; each later cell joins the test path when it is drawn
   * - 10
     - Count benches, an fmax bisection and unbatched characterisation add up to about 100 minutes on two cores.
     - high
     - fmax moves to the study, count runs start one output cycle before the count, and characterisation runs one sweep a process.
     - step times printed by ``.ci/run``
     - yes
   * - 11
     - The res and cap corner settings select device models only, so Magic's wire capacitance is the same at tt and ss.
     - low
     - The study repeats the slow-corner count with 30% more wiring capacitance.
     - study run, in the study document
     - no

Second review
-------------

These cases were found by reading the plan and the specification.
Case 13 was then simulated, and the prescaler page holds the run and the rules that follow from all four.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 25 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 12
     - Nothing on the shuttle die brings a rail-to-rail clock of 2.95 to 3.20 GHz to clk_in. The count bench drives the extracted core with an ideal source, so every row can pass while the die cannot be clocked at its channel frequencies.
     - high
     - The die gains a tunable on-chip oscillator multiplexed into clk_in, with a divided monitor output, and one 3.20 GHz count at tt and ss is run through that path.
     - count through the oscillator path at tt and ss
     - no (die not built)
   * - 13
     - At 3.52 GHz and ss, 2T is 568 ps. Less the 140 ps gate pull-up, MC has 428 ps against an estimate of 376 to 496 ps, so the margin rows may miscount through the MC loop, which the ÷2/3 cell's own row does not contain.
     - high
     - Confirmed by a study run of two extracted ÷2/3 cells and a NAND/OR stand-in: with stage 2 clocked from stage-1 Q the core reads 9 for ÷8 and 8 for ÷7 at ss from 2.8 to 3.1 GHz, yet counts right at 3.52 GHz, because MC arrives 616 to 676 ps after launch against a 568 ps window and both edges are taken a cycle late. Clocking from QN fails ÷8 at 3.52 GHz because the cell's QN inverter cannot drive a second CLK pin. Stage 2 must be clocked by a driver sized for a ÷2/3 CLK load and the MC path budgeted with it, for both edges (prescaler rules).
     - every count row at ss, each at its own channel frequency as well as at 3.52 GHz; bench div23_mc
     - no (core not built)
   * - 14
     - A bench that doubled the clock period by mistake would pass every speed row, and the Icarus comparison cannot see it because m is the same at any working frequency. idd_ma has no comparison at all.
     - high
     - The speed bench measures the simulated CLK period and fails when it differs from 1/fin by over 1%. The count bench will do the same, and idd_ma is compared with a C·V·f estimate.
     - post script of bench div23 and its tests; ``tests/test_div23_bench.py``, which runs the bench at 4.0 GHz at ss and requires a miscount; count bench (not built)
     - div23 yes
   * - 15
     - rodivo_core has one VDD for the prescaler, the divider test path, the ring oscillators and the shift-register chain, so the supply pin cannot show the prescaler's current, and a stopped dynamic ÷2/3 cell may draw static current.
     - medium
     - idd_ma is the difference of a running and a stopped run of the same block, with every other clock still and the ring oscillators disabled, and the die is measured the same way. A second power domain was not taken, because it would split the block's rows and power grid.
     - count bench idd_ma
     - no (core not built)

Third review
------------

These cases come from a reading of the revised 7/8 core, in which stage 2 is clocked by CKO from stage 1, with a cycle model of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 25 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 16
     - The CI table summed to 65 minutes on two cores, left out the stopped supply-current runs and the worst-state run, and counted 130 input cycles a count run.
     - high
     - Count runs start one core cycle before a fout rise, one stopped run a corner, and the table is rebuilt to about 55 minutes.
     - step times printed by ``.ci/run``
     - yes
   * - 17
     - The CKO taper loads the QD flip-flop, which lies in stage 1's ÷3 loop, so the speed of rodivo_tspc_div23_1 does not carry over to the cell with CKO.
     - medium
     - rodivo_tspc_div23_4 is held to the ÷2/3 speed rows itself, with CKO loaded by the CLK pins it drives.
     - div23 rows on rodivo_tspc_div23_4 at tt and ss
     - yes (bench ``div23_4``); the 3.52 GHz row is met at every corner, and the cell's highest clean frequency at ss is 3.625 GHz, so the 3.84 GHz stretch row misses at ss
   * - 18
     - MC margins taken from clk_in include the input buffer, about 100 ps at ss, and read the margin low at ss and the hold high at ff.
     - medium
     - Every MC time is taken at stage 1's CLK pin.
     - core bench, with a test that compares both references
     - no (core not built)
   * - 19
     - 190 pA moves a 4 fF node by a tenth of the rail in 2.3 us, so a 1 us hold bench passes a flip-flop without keepers.
     - medium
     - The hold bench stops the clock for 100 us at ss, and a copy of the flip-flop without keepers must lose its state.
     - bench hold; the keeperless copy in ``tests/test_hold_bench.py`` (17.7 us at ss)
     - yes
   * - 20
     - The rising-MC margin row (50 ps) was looser than its own window (66 ps).
     - low
     - The rising row asks for 66 ps and the falling one for 200 ps.
     - core bench rows
     - no (core not built)

MC flip-flop
------------

A study of the CKO taper showed that the taper alone does not close the MC loop, and the plan moved MC into a flip-flop on CKO that registers h.
Cases 21 to 23 come from that study, and cases 24 to 27 from a reading of the plan with the MC flip-flop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 25 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 21
     - With the CKO taper and MC from the NAND/OR, the rising MC has 29 to 33 ps at ss 3.52 GHz, short of its 66 ps row, and a stronger taper breaks stage 1 above 3.45 GHz.
     - high
     - MC comes from a flip-flop on CKO that registers h, the MC of the state after next.
     - core bench rows; div23 rows on rodivo_tspc_div23_4
     - no (core not built)
   * - 22
     - Counters clocked on stage-2 Q move div_sel after the MC flip-flop's sampling edge at ss and before it at ff.
     - high
     - core_out is stage-2 QD, so div_sel moves about 850 ps after the sampling edge.
     - count bench div_sel margin rows at ss and ff
     - no (counters not built)
   * - 23
     - h falls as stage 2 enters 10 with div_sel low and arrived 105 ps before the CKO edge with the first sizes, too late for the flip-flop's first stage.
     - high
     - The NAND2 and NAND/OR are sized for h's falling edge and the flip-flop's input stack is widened.
     - core bench h margin row
     - no (core not built)
   * - 24
     - 5 x 5 setup and hold tables for four sequential cells at three corners need about 1,200 bisections, 15 minutes on two cores.
     - high
     - Constraint tables are 3 x 3, and each bisection starts from a bracket predicted from the points found before it.
     - step ``lib`` printed by ``.ci/run`` (156 s for the five central cells at two corners on two cores)
     - yes
   * - 25
     - Once the counters drive div_sel, a core bench that forces a div_sel pin fights the counters or drives a port buffer.
     - medium
     - The core bench forces div_sel only before the counters exist, and afterwards runs the whole block at code 000.
     - core bench at code 000
     - no (counters not built)
   * - 26
     - The MC flip-flop samples div_sel one core cycle late, so the first full fout period after power-up is wrong from most states.
     - medium
     - Icarus counts between the second and third rising fout edges, count runs last M + 12 cycles, and one run starts from the slowest state.
     - Icarus bench; bench count_worst_start
     - no (counters not built)
   * - 27
     - The h row needs rodivo_tspc_dff_2's falling-D setup at ss below 100 ps, but its first-node keeper fights the input stack.
     - medium
     - Both PMOS of the input stack are widened and the first-node keeper is clocked, off while CLK is low.
     - dff_2 setup in its Liberty view at ss; core bench h row
     - the setup is 94.4 ps at ss at 0.07 ns slews in the slow view (``make lib``); the core bench is not built
