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
     - yes; the patched block reads m = 56 at tt, ss and ff
   * - 6
     - With no reset every counter flip-flop starts at X in four-state simulation, and one ngspice start state leaves the any-state claim untested.
     - medium
     - The Icarus bench deposits states from fixed seeds and from all ones and counts from the second fout edge. One ngspice count starts from stage 2 at 11 and S = 15.
     - own Icarus test; bench count_worst_start at tt
     - yes; from (Q, QD, Q2, QD2, MC, P, S) = (1, 1, 1, 1, 1, 7, 15) the block reads 59 between its second and third rising fout edges at tt at code 000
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
     - core bench (``core``) rows of both ratios at 2.95, 3.20 and 3.52 GHz at tt, ss and ff, and its MC margin rows; every count row at its own channel frequency (count bench)
     - core bench yes: both ratios exact at 2.95 and 3.20 GHz at every corner and at 3.52 GHz at tt and ff; at ss at 3.52 GHz stage 1 fails (case 29); count bench not built
   * - 14
     - A bench that doubled the clock period by mistake would pass every speed row, and the Icarus comparison cannot see it because m is the same at any working frequency. idd_ma has no comparison at all.
     - high
     - The speed bench measures the simulated CLK period and fails when it differs from 1/fin by over 1%. The count bench will do the same, and idd_ma is compared with a C·V·f estimate.
     - post script of bench div23 and its tests; ``tests/test_div23_bench.py``, which runs the bench at 4.0 GHz at ss and requires a miscount; the count bench's period check and ``tests/test_count_measure.py``; spec row count_supply_estimate
     - yes
   * - 15
     - rodivo_core has one VDD for the prescaler, the divider test path, the ring oscillators and the shift-register chain, so the supply pin cannot show the prescaler's current, and a stopped dynamic ÷2/3 cell may draw static current.
     - medium
     - idd_ma is the difference of a running and a stopped run of the same block, with every other clock still and the ring oscillators disabled, and the die is measured the same way. A second power domain was not taken, because it would split the block's rows and power grid.
     - count bench idd_ma; spec row supply_current
     - yes, with the test path's current inside it (case 55)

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
     - core bench; ``tests/test_core_measure.py`` moves the input buffer's delay by 100 ps and requires every margin to stay
     - yes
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
     - core bench rows core_mc_rise and core_mc_fall at ss at 3.52 GHz
     - yes; both miss at ss at 3.52 GHz with the rest of that point (case 29)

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
     - yes; the rising margin is 217 ps at tt at 3.52 GHz and 57.4 ps at ss at 3.20 GHz, and the ss row at 3.52 GHz misses (case 29)
   * - 22
     - Counters clocked on stage-2 Q move div_sel after the MC flip-flop's sampling edge at ss and before it at ff.
     - high
     - core_out is stage-2 QD, so div_sel moves about 850 ps after the sampling edge.
     - count bench div_sel margin rows at ss and ff
     - ff yes (setup 1736.9 ps, hold 574.5 ps at 2.95 GHz); ss at 3.52 GHz has no figure because stage 1 stops there (case 29); the ss hold across the band is 1299 to 1418 ps
   * - 23
     - h falls as stage 2 enters 10 with div_sel low and arrived 105 ps before the CKO edge with the first sizes, too late for the flip-flop's first stage.
     - high
     - The NAND2 and NAND/OR are sized for h's falling edge (the NAND/OR's C NMOS is 0.98 um, like A and B) and the flip-flop's input stack is widened.
     - core bench h margin row core_h
     - yes; the least h margin is a falling h, 131.5 ps at ss at 3.20 GHz and 260.5 ps at tt at 3.52 GHz; the ss row at 3.52 GHz misses (case 29)
   * - 24
     - 5 x 5 setup and hold tables for four sequential cells at three corners need about 1,200 bisections, 15 minutes on two cores.
     - high
     - Constraint tables are 3 x 3, and each bisection starts from a bracket predicted from the points found before it.
     - step ``lib`` printed by ``.ci/run`` (156 s for the five central cells at two corners on two cores)
     - yes
   * - 25
     - Once the counters drive div_sel, a core bench that forces a div_sel pin fights the counters or drives a port buffer.
     - medium
     - The core bench forced div_sel_n on a pin only before the counters existed, and now runs the whole block at code 000.
     - core bench at code 000
     - yes
   * - 26
     - The MC flip-flop samples div_sel one core cycle late, so the first full fout period after power-up is wrong from most states.
     - medium
     - Icarus counts between the second and third rising fout edges, count runs last M + 12 cycles, and one run starts from the slowest state.
     - Icarus bench (``make icarus``); bench count_worst_start
     - Icarus yes, every code right from 17 forced states each; the cycle model (``tests/test_cycle.py``) gives the M column from the second full period from all 4,096 states and the first wrong from 2,888 at code 000; count_worst_start reads 59 at tt
   * - 27
     - The h row needs rodivo_tspc_dff_2's falling-D setup at ss below 100 ps, but its first-node keeper fights the input stack.
     - medium
     - Both PMOS of the input stack are widened and the first-node keeper is clocked, off while CLK is low.
     - dff_2 setup in its Liberty view at ss; core bench h row
     - yes; the setup is 94.4 ps at ss at 0.07 ns slews in the slow view (``make lib``), and the core bench reads the setup from that view at the measured transitions

Core in the block
-----------------

Case 28 was found by the core bench on the first build of the core, and cases 29 to 36 by a review of that build and of the input buffer that replaced the planned one, given the plan, the requirement and the bench's figures.
Case 29 was then studied on the extracted ÷2/3 cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 25 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 28
     - With the planned input buffer (rodivo_inv_1, rodivo_inv_4), stage 1's CLK has 53 to 57 ps edges (20 to 80%) at ss. qdn_raw then falls only to about 0.25 V after the 10 to 01 edge, CKO gives runt low pulses of 119 to 174 ps that reach 0.13 to 0.29 V, the MC flip-flop misses h, and ÷8 reads 7 and 10 at ss at 2.95 GHz.
     - high
     - The core's input buffer is rodivo_inv_4 and the new rodivo_inv_8, which give 31.8 ps edges at ss.
     - core bench ratio rows at 2.95 and 3.20 GHz at ss
     - yes; both ratios are exact at 2.95 and 3.20 GHz at every corner
   * - 29
     - Stage 1 sets the core's limit through its clock edge. The extracted rodivo_tspc_div23_4 on its own bench divides right at ss at 3.52 GHz only with 20 ps clock edges (0 to 100%), miscounts 4 cycles with 40 ps and 13 to 19 with 55 to 90 ps, and the block cannot give it a 20 ps edge. At ss at 3.52 GHz the core does not count, and every core row at that point fails. The cell's speed rows use ideal edges, so they pass at the same point.
     - high
     - Not fixed. Stronger buffers did not help: with the devices of the extracted block's buffer multiplied to drive 4 then 16, and 6 then 24, the core still failed at ss at 3.52 GHz. In the cell, the QD stage's pull-down (XN10, XN11) widened to 0.98 um raised the extracted cell's clean limit at ss from 3.52 to 3.76 GHz with 20 ps edges and from about 3.3 to 3.44 GHz with 60 ps edges, which is not enough, and was not taken. The core bench prints stage 1's CLK transition (``clock_transition_ps``).
     - core bench rows at ss at 3.52 GHz, in ``signoff/pending``; a max_transition on the ÷2/3 CLK pins and a speed bench at the block's edge are not built
     - no
   * - 30
     - The rising MC loop takes about 565 ps at ss from the decision edge (274 to 287 ps to CKO, 281 to 283 ps through the MC flip-flop), against 444 to 459 ps in the study. Even with a working stage 1 the rising margin at ss at 3.52 GHz would be about 3 ps against its 66 ps row, and at 3.20 GHz it is 57.4 ps.
     - high
     - Not fixed. The loop's parts are to be compared with the study's, beginning with the MC flip-flop's keepers, which the study's dynamic flip-flop did not have.
     - core bench rising margin at ss; a keeperless copy of rodivo_tspc_dff_2 in the core bench is not built
     - no
   * - 31
     - clk_in now drives rodivo_inv_4's input, about four times rodivo_inv_1's, and the benches drive it from an ideal source at 50% duty, so no row sees the source's load, edge or duty.
     - medium
     - The core bench takes the duty as a parameter. At ss at 3.20 GHz, with clk_in high for 45% and for 55% of the period, both ratios were exact and the rising MC margin was 64.7 and 55.4 ps (``signoff sim signoff/rodivo.toml core --corner ss --at fin=3.2e9 --at duty=0.45``, and 0.55, on the block before the counters joined it, with div_sel_n on a pin). The on-chip source of case 12 must still be sized for rodivo_inv_4's input.
     - core bench at other duty (run by hand); a run through the clock source's driver (second release)
     - duty yes, source no
   * - 32
     - Timings taken at VDD/2 read CKO's runt pulses of case 28 as full edges, so only the ratio rows caught that failure.
     - medium
     - The core bench prints CKO's least low width at VDD/2 (``cko_low_ps``) and the highest level its low pulses reach (``cko_low_v``) at every point. The specification gives no limit for them, so they carry no row.
     - core bench figures; ``tests/test_core_measure.py`` checks both against the waves
     - printed only
   * - 33
     - The measure first judged only the cycles from 16 periods after the single switch, so a wrong cycle just after a change of div_sel_n passed, only one direction of change was run, and an h still on its old side at the sampling edge was timed from its earlier crossing.
     - medium
     - Every settled cycle is judged by the level of div_sel_n at the CKO edge that starts it, except within one input period of a move, and div_sel_n now moves both ways twice in every output period, driven by the counters at code 000. An h that has not reached the level the MC flip-flop took is timed from the crossing that brings it there, which gives a negative margin, or fails the run if it never comes.
     - ``tests/test_core_measure.py``: a wrong cycle right after each move, and h past the sampling edge
     - yes
   * - 34
     - The test path's ÷2/3 cell keeps rodivo_inv_1 and rodivo_inv_4, the buffer of case 28, so on the die it would show the buffer's limit rather than the cell's.
     - medium
     - Not fixed. Its edge at ss is to be taken from the extracted block and the path run at ss at 3.20 and 3.52 GHz.
     - a speed run of the test path in the block
     - no
   * - 35
     - Nothing checks h's hold at the MC flip-flop, which steps on the same CKO edge as stage 2, and the h margin was not measured with C's NMOS at its old 0.42 um.
     - low
     - The core bench prints h's hold margin against the D hold of rodivo_tspc_dff_2 in the same corner's Liberty (``h_hold_ps``). The specification gives no row for it.
     - core bench figure; ``tests/test_core_measure.py`` against a hand calculation
     - printed only
   * - 36
     - The count bench inherits case 29 in its 3.52 GHz margin rows at ss, core_out now comes later than the 850 ps estimate of case 22, and rodivo_inv_8 adds to the supply current and the characterisation time.
     - low
     - The count rows at ss at 3.52 GHz stand in ``signoff/pending``, the div_sel margin rows are measured on the built block (div_sel_n moves 1.30 to 1.42 ns after the sampling edge at ss), and the C·V·f estimate takes every net of the block, the buffer's among them.
     - count bench; step ``lib`` printed by ``.ci/run``
     - yes

Count bench
-----------

These cases were found while the count bench was built and run on the block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 25 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 55
     - The divider test path is clocked from clk_in through its own buffer, so the run with clk_in stopped stops it too, and idd_ma holds its current beside the prescaler's. The C·V·f estimate of the count bench gives the test path 0.62 of its 1.53 mA at tt at 3.2 GHz.
     - medium
     - Not fixed. The test path needs a clock that the difference run can hold still, such as a port of its own, which changes the block's ports and so waits for a change of the plan and its review. Until then idd_ma is quoted with the test path in it.
     - count bench idd_ma and idd_estimate_ma; pending row review:prescaler_supply
     - no
   * - 56
     - From code 101 up, S is loaded with 8 or more and reloaded before it reaches zero, so div_sel never moves and a div_sel margin at code 101 has nothing to measure.
     - low
     - The div_sel margin rows are taken at code 000, where div_sel_n moves twice in every output period. The bench prints no margin where div_sel_n does not move on that side of a sampling edge, so a row at such a point fails as not measured.
     - spec rows count_div_sel_setup, count_div_sel_hold and their fast-corner rows; ``tests/test_count_measure.py``
     - yes
