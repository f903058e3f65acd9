Design review
=============

This page carries the cases of the plan's design review (Design review of the first plan) with their status in this repository, under the review's own numbers 1 to 27 and 37 to 54.
Cases 28 to 36 and 55 to 57 come from this project's build of the 7/8 core and its count bench.
Each row gives a failing case, its severity, the fix carried by the design and the test or run that covers it, and its last column gives the status here.
A covering test or run that is not built yet says so, and a row of the sign-off configuration that is not met stands in ``signoff/pending``.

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
     - Superseded by case 57. The rising MC has three input periods, and ratio_101 and ratio_101_margin read 64 at tt, ss and ff in the CI run of 2026-12-21.
   * - 3
     - For code 101 MC falls through the series NMOS of NAND/OR inputs A and B. A slow B turns every ÷8 into ÷9 (M = 72).
     - medium
     - Inputs A and B are both sized for speed. Only C (div_sel_n) is slow, because A masks it whenever it changes.
     - count rows ratio_000 to ratio_101 at ss
     - Superseded. MC is formed by rodivo_nand2_1 from QN2 and div_sel_n, and ratio_000 to ratio_101 read the M column at ss in the CI run of 2026-12-21.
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
     - Yes. The patch ties the NAND2's B input to rodivo_tiehi, so that MC follows Q2 and every core cycle divides by 7, and the patched block reads m = 56 at code 000 at tt, ss and ff, which fails ratio_000 (``signoff run signoff/rodivo.toml`` in ``.ci/run`` on a clean clone of 2026-12-21, commit "7/8 core in the reference's order, so that the rising MC has three input periods").
   * - 6
     - With no reset every counter flip-flop starts at X in four-state simulation, and one ngspice start state leaves the any-state claim untested.
     - medium
     - The Icarus bench deposits states from fixed seeds and from all ones and counts from the second fout edge. One ngspice count starts from stage 2 at 11 and S = 15.
     - own Icarus test; bench count_worst_start at tt
     - Icarus yes, every code right from 17 forced states each (``make icarus`` on the block built on 2026-12-21). count_worst_start starts from (Q, QD, Q2, QD2, P, S) = (0, 0, 1, 0, 7, 8) and reads 59 in the CI run of 2026-12-21.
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
     - Yes. The late rows of rodivo_tspc_div23_1 miss for the rising MC at tt, ss and ff and for the falling MC at ff, and that of rodivo_tspc_div34_4 for the rising MC at ss, as the CI run of 2026-12-21 gives. They stand in ``signoff/pending``.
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
     - Yes. In the CI run of 2026-12-21 the core bench reads ÷8 and ÷7 exactly at 2.95, 3.20 and 3.52 GHz at tt, ss and ff, and every count row reads its M (Prescaler, "Count bench" and "Loop timing").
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
     - Yes. Stage 1 is rodivo_tspc_div34_4, whose ÷3/4 speed rows load CKO with stage 2's CLK pin and are met at 3.52 GHz at tt, ss and ff (Cells, "Divide-by-3/4 cell"). rodivo_tspc_div23_4, in the test path, keeps its own rows (bench ``div23_4``), and its 3.84 GHz stretch row misses at ss.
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
     - Yes. At ss at 3.52 GHz core_mc_rise reads 236.0 ps and core_mc_fall 270.6 ps in the CI run of 2026-12-21.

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
     - Superseded. This core has no MC flip-flop, and its rising MC has three input periods (case 57). Its rising margin is 236.0 ps at ss at 3.52 GHz.
   * - 22
     - Counters clocked on stage-2 Q move div_sel after the MC flip-flop's sampling edge at ss and before it at ff.
     - high
     - core_out is stage-2 QD, so div_sel moves about 850 ps after the sampling edge.
     - count bench div_sel margin rows at ss and ff
     - In this core stage 1 samples div_sel at the decision edge where Q2 rises, and the counters move it only after the core_out rise that this edge produces, so the count bench's div_sel hold rows cover the race. They read 1536.4 ps at ss at 3.52 GHz and 631.4 ps at ff at 2.95 GHz against 200 ps.
   * - 23
     - h falls as stage 2 enters 10 with div_sel low and arrived 105 ps before the CKO edge with the first sizes, too late for the flip-flop's first stage.
     - high
     - The NAND2 and NAND/OR are sized for h's falling edge (the NAND/OR's C NMOS is 0.98 um, like A and B) and the flip-flop's input stack is widened.
     - core bench h margin row core_h
     - Does not arise. This core has no h, and its MC comes from rodivo_nand2_1.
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
     - Icarus yes, every code right from 17 forced states each (``make icarus`` on the block built on 2026-12-21). The cycle model (``tests/test_cycle.py``) gives the M column from the second full period from all 2,048 states and the first wrong from 1,472 at code 000. count_worst_start reads 59.
   * - 27
     - The h row needs rodivo_tspc_dff_2's falling-D setup at ss below 100 ps, but its first-node keeper fights the input stack.
     - medium
     - Both PMOS of the input stack are widened and the first-node keeper is clocked, off while CLK is low.
     - dff_2 setup in its Liberty view at ss; core bench h row
     - Yes for the cell, whose falling-D setup is 94.4 ps at ss at 0.07 ns slews in the slow view (``make lib``). There is no h row, because this core has no h.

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
     - Superseded. The input buffer is rodivo_inv_4 and rodivo_inv_16, with which the core bench reads both ratios exactly at ss at 2.95 and 3.20 GHz and gives a core_clk transition of 34.7 and 35.1 ps.
   * - 29
     - Stage 1 sets the core's limit through its clock edge. The extracted rodivo_tspc_div23_4 on its own bench divides right at ss at 3.52 GHz only with 20 ps clock edges (0 to 100%), miscounts 4 cycles with 40 ps and 13 to 19 with 55 to 90 ps, and the block cannot give it a 20 ps edge. At ss at 3.52 GHz the core does not count, and every core row at that point fails. The cell's speed rows use ideal edges, so they pass at the same point.
     - high
     - Not fixed. Stronger buffers did not help: with the devices of the extracted block's buffer multiplied to drive 4 then 16, and 6 then 24, the core still failed at ss at 3.52 GHz. In the cell, the QD stage's pull-down (XN10, XN11) widened to 0.98 um raised the extracted cell's clean limit at ss from 3.52 to 3.76 GHz with 20 ps edges and from about 3.3 to 3.44 GHz with 60 ps edges, which is not enough, and was not taken. The core bench prints stage 1's CLK transition (``clock_transition_ps``).
     - core bench rows at ss at 3.52 GHz; a max_transition on the ÷2/3 CLK pins and a speed bench at the block's edge are not built
     - Yes. Stage 1 is rodivo_tspc_div34_4, whose speed rows, clocked through the block's input buffer, are met at 3.52 GHz at tt, ss and ff (case 46), and the core bench reads ÷8 and ÷7 exactly at ss at 3.52 GHz with a 35.4 ps core_clk transition.
   * - 30
     - The rising MC loop takes about 565 ps at ss from the decision edge (274 to 287 ps to CKO, 281 to 283 ps through the MC flip-flop), against 444 to 459 ps in the study. Even with a working stage 1 the rising margin at ss at 3.52 GHz would be about 3 ps against its 66 ps row, and at 3.20 GHz it is 57.4 ps.
     - high
     - Not fixed. The loop's parts are to be compared with the study's, beginning with the MC flip-flop's keepers, which the study's dynamic flip-flop did not have.
     - core bench rising margin at ss; a keeperless copy of rodivo_tspc_dff_2 in the core bench is not built
     - Superseded by case 57. This core has no MC flip-flop, its rising MC has three input periods, and its margin at ss is 331.6 ps at 3.20 GHz and 236.0 ps at 3.52 GHz.
   * - 31
     - clk_in now drives rodivo_inv_4's input, about four times rodivo_inv_1's, and the benches drive it from an ideal source at 50% duty, so no row sees the source's load, edge or duty.
     - medium
     - The core bench takes the duty as a parameter, and the port table gives clk_in 45 to 55% duty. At ss at 3.20 GHz, with clk_in high for 45% and for 55% of the period, both ratios were exact and the rising MC margin was 335.3 and 325.0 ps (``signoff sim signoff/rodivo.toml core --corner ss --at fin=3.2e9 --at duty=0.45,0.55`` on the block of 2026-12-21). The on-chip source of case 12 must still be sized for rodivo_inv_4's input.
     - core bench at other duty (run by hand); a run through the clock source's driver (second release)
     - Duty yes at 45 and 55% (run by hand), source no.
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
     - Yes for the cycles, each judged by div_sel_n at the decision edge where Q2 rises, with none left out near a move (``tests/test_core_measure.py``). This core has no h.
   * - 34
     - The test path's ÷2/3 cell keeps rodivo_inv_1 and rodivo_inv_4, the buffer of case 28, so on the die it would show the buffer's limit rather than the cell's.
     - medium
     - Not fixed. Its edge at ss is to be taken from the extracted block and the path run at ss at 3.20 and 3.52 GHz.
     - a speed run of the test path in the block
     - Buffer yes, rodivo_inv_4 and rodivo_inv_16 (Core block, "Netlist"). The path's speed run in the block is not made.
   * - 35
     - Nothing checks h's hold at the MC flip-flop, which steps on the same CKO edge as stage 2, and the h margin was not measured with C's NMOS at its old 0.42 um.
     - low
     - The core bench prints h's hold margin against the D hold of rodivo_tspc_dff_2 in the same corner's Liberty (``h_hold_ps``). The specification gives no row for it.
     - core bench figure; ``tests/test_core_measure.py`` against a hand calculation
     - Does not arise. This core has no h and no MC flip-flop.
   * - 36
     - The count bench inherits case 29 in its 3.52 GHz margin rows at ss, core_out now comes later than the 850 ps estimate of case 22, and rodivo_inv_8 adds to the supply current and the characterisation time.
     - low
     - The count rows at ss at 3.52 GHz stand in ``signoff/pending``, the div_sel margin rows are measured on the built block (div_sel_n moves 1.30 to 1.42 ns after the sampling edge at ss), and the C·V·f estimate takes every net of the block, the buffer's among them.
     - count bench; step ``lib`` printed by ``.ci/run``
     - Bench yes. At ss at 3.52 GHz ratio_000_margin and ratio_101_margin read 59 and 64 and count_div_sel_hold 1536.4 ps, and count_div_sel_setup misses at -6.5 ps against 200 ps and stands in ``signoff/pending``.

Core in the reference's order
-----------------------------

The ÷2/3-first core missed its rows at ss at 3.52 GHz (cases 29 and 30), and the plan moved to the reference's order, a ÷3/4 stage followed by a ÷2 stage.
Cases 37 and 38 come from the study on extracted cells that led to that move, cases 39 to 45 from the fifth review of the revised plan, and case 46 from a later study run (Design review of the first plan, "Fifth review").
The study decks are not in this repository.
The block holds the core in the reference's order, and rodivo_tspc_div23_4 sits in its test path.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 25 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 37
     - In the ÷2/3-first order a rising MC after a ÷2 cycle has two input periods (568 ps at 3.52 GHz), and the loop takes 559 ps on extracted cells and 565 ps in the routed block, so no sizing can meet the 66 ps row. With 24 ps clock edges stage 1 divides at ss at 3.52 GHz, and ÷8 still reads 7.
     - high
     - The core is built in the reference's order, with MC = Q2 | div_sel from a NAND2. A rising MC then has three input periods and a falling MC four. In the study the loop took 584 ps, and the rising margin at ss at 3.20 GHz was 333 ps, against 74 to 78 ps for the previous order on the same deck.
     - core bench rows core_mc_rise and core_mc_fall at ss at 3.52 GHz; locked rows ratio_000_margin and ratio_101_margin
     - Built. The core is in the reference's order, with MC = Q2 | div_sel from rodivo_nand2_1 (Prescaler, "7/8 core"), and its MC margin rows are met at ss at 3.52 GHz (236.0 ps rising, 270.6 ps falling).
   * - 38
     - The divider speed rows drive CLK from an ideal 20 ps source, so they pass at a point where the block's 31.8 ps edge stops stage 1 (case 29).
     - high
     - The speed benches drive CLK through the block's own input buffer, which ends in rodivo_inv_16 (two rodivo_inv_8 in parallel gave 24 ps at ss in the study). The core bench prints stage 1's clock edge.
     - ÷3/4 speed rows with CLK through the buffer; the core bench's clock_transition_ps
     - Partly. The ÷3/4 speed bench clocks the cell through extracted rodivo_inv_4 and rodivo_inv_16 and prints the edge it gives, and its rows at 3.52 GHz are met at tt, ss and ff (Cells, "Divide-by-3/4 cell"). The edge at ss is 36.9 ps, not the 24 ps of the study's two rodivo_inv_8, because rodivo_inv_4 drives the last stage's 47 fF input slowly, and the row div34_clk_edge stands in ``signoff/pending``. The div23 and div23_4 rows still drive CLK from an ideal 20 ps source, and the core bench's clock_transition_ps is 35.4 ps at ss at 3.52 GHz.
   * - 39
     - In state 01 with MC low, stage 1's first node charges through the CLK, Q and MC PMOS in series, and Q's PMOS conducts only after Q has fallen. The ÷3 decision therefore has the clock-low half of one period (142 ps at 3.52 GHz), not the falling MC's four periods, and the plan had counted it under the MC setup.
     - high
     - The plan's timing-window table holds a row for the ÷3 decision (rodivo architecture, "Timing windows"). The ÷3/4 cell is sized for it with the block's clock edge, and its speed rows switch MC so that both decisions occur, with a stretch row at 3.84 GHz.
     - ÷3/4 speed rows at tt, ss and ff; the core's ratio rows
     - Partly. The ÷3/4 speed bench switches MC through both decisions and counts no wrong cycle at 3.52 GHz at tt, ss and ff, nor 10% slower, and the 3.84 GHz stretch row misses at ss (30 wrong cycles) and stands in ``signoff/pending`` (Cells, "Divide-by-3/4 cell"). The core bench reads ÷8 and ÷7 exactly at 2.95, 3.20 and 3.52 GHz at tt, ss and ff, and its 3.84 GHz stretch row core_ratios_margin gives no count at ss and stands in ``signoff/pending``.
   * - 40
     - The div_sel window was given from the core_out edge. The seven input periods run from the decision edge, and core_out comes about 630 ps after it, so about 0.5 ns of margin is left at 3.52 GHz rather than 1 ns.
     - low
     - The window is stated from the decision edge at which Q2 rises, with the launch delay and the counters' delay given apart.
     - count bench at ss at 3.52 GHz (count_div_sel_setup, count_div_sel_hold)
     - Partly. The count bench takes the div_sel setup at the decision edges where Q2 rises, from MC's crossing to the edge less stage 1's MC setup in the corner's Liberty view, and the hold from that edge to div_sel_n's next crossing (Prescaler, "Count bench"). It gives the launch and counter delays only as their sum, the hold. At ss at 3.52 GHz the setup misses at -6.5 ps against 200 ps and stands in ``signoff/pending``, and the hold is 1536.4 ps.
   * - 41
     - The CI rows did not follow the measured bench rate of 154 s for 128 input periods. The count benches need about 14 minutes, the core bench about 6, and the own tests already took 7.
     - medium
     - The CI table is restated from the measured rate, to about 57 minutes. Codes 110 and 111 are counted in Icarus only, and a step that runs past its row is cut down before anything is added.
     - step times printed by ``.ci/run``
     - Partly. Codes 110 and 111 have no count row and are counted by ``make icarus`` only. ``make test`` under ``.ci/run`` prints each step's time and the count benches' summed run time. The last recorded two-core run took 3312 s, and its signoff step took 2193 s against the 33 minutes of the plan's rows, with up to three ngspice processes of another study on the machine (Characterisation, "Run time", second run). That run holds the ÷2/3-first core and seventeen cells. The CI run of 2026-12-21 on this core took 2404 s with eight characterisation workers, so the restated two-core table stays open.
   * - 42
     - A deposited all-ones state takes fout from X to 1 at time zero, which a Verilog testbench counts as a rising edge, so a count from the second to the third rise reads the first full period (60 for 59).
     - low
     - Rising fout edges before clk_in first rises are not counted.
     - Icarus count (``make icarus``); ``tests/test_icarus.py``
     - Yes. The Icarus testbench counts a fout rise only after the first rising clk_in edge (``rodivo/icarus.py``), and ``make icarus`` on the block built on 2026-12-21 read the plan's M from all 17 states of every code, all ones among them (Prescaler, "Icarus count"). A first version without that guard read 60 for 59 from 5 of the 17 states.
   * - 43
     - OpenSTA times the MC loop as a path of one input period (about -358 ps at ss at 3.52 GHz), so the plan's claim that every path closes was false, and a repair step of the flow could buffer the fixed group.
     - medium
     - CKO and core_out are generated clocks, MC and div_sel_n carry multicycle paths of 3 and 7, the flow leaves the group untouched, and every other path closes at ss at 3.52 GHz.
     - block slack printed by ``make block`` at tt, ss and ff
     - Open. The constraints hold no multicycle path. The flow keeps every cell of the block (``platform/keep_netlist.tcl``, checked by ``tests/test_netlist.py``). The constraints differ from the review's premise. They clock clk_in at 3.2 GHz rather than 3.52 GHz, give core_out a clock of its own rather than a generated one, and declare no clock on CKO, so stage 2 and the NAND2 into stage 1's MC are not timed at all. The worst setup slack at ss is -87 ps, on the test path (``make block`` of 2026-12-21, pending row block:rodivo_core_ss_setup).
   * - 44
     - On the die a stopped dynamic stage drifts within microseconds, so a running-minus-stopped current taken there differs from the simulated one.
     - low
     - The die's figure is 2·(I(f) - I(f/2)), and the count bench computes it beside the running-minus-stopped figure at one point, where the two must agree within 10%.
     - count bench current at tt at 3.20 GHz
     - Open. The count bench gives only the running-minus-stopped idd_ma with its C·V·f comparison, and makes no half-rate run. idd_ma is 1.77 mA at tt at 3.20 GHz, 0.79 of its estimate. Note that the test path is clocked from clk_in, so its current also scales with f and stays in both figures (case 55).
   * - 45
     - In the reference's order the first release's ÷2/3 cell and NAND/OR would have left the prescaler, against the requirement that those cells build it, and the counters' clock phases were still given as 2 ns.
     - low
     - Stage 2 is rodivo_tspc_div23_1 held in ÷2, whose loop (584 ps) is shorter than one with a flip-flop (636 ps). The NAND/OR is among the counters' cells, and the phases are restated as up to 4T for the counters and 2T for stage 2.
     - core bench; signoff's routed check
     - Yes for stage 2, rodivo_tspc_div23_1 held in ÷2 by rodivo_tielo (Core block, "Netlist"). The NAND/OR is among the counters' cells, with 5 instances in the mapping of ``make block`` of 2026-12-21 (Prescaler, "Counters"). No page of this project gives the counters' clock phases apart from the restatement of case 4 above.
   * - 46
     - In the ÷3/4 sequence the step from 11 to 01 needs the QD flip-flop's output, the feedback inverter and the first node's discharge through the QD and Q NMOS in series within one period. The best variants rewired from the ÷2/3 cell were right at ss at 3.20 GHz, and at 3.40 GHz with 24 ps edges, and every variant failed at 3.52 GHz with the first node still near 0.7 V at the edge that leaves 11.
     - high
     - rodivo_tspc_div34_4 is designed for that loop rather than rewired from the ÷2/3 cell, and the plan's timing-window table names the step. Should the cell stop short of 3.52 GHz, the reference's order still keeps the in-band MC margin at ss.
     - ÷3/4 speed rows at tt, ss and ff; its highest clean frequency at ss on the Cells page
     - Yes for the cell. rodivo_tspc_div34_4 is drawn for its own sequence and divides right at 3.52 GHz at tt, ss and ff on the speed bench, with a highest clean frequency of 3.650 GHz at ss against 3.275 GHz for rodivo_tspc_div23_4 on the same bench (Cells, "Divide-by-3/4 cell"). In the drawn cell the step from 00 to 10 bound before the step from 11 to 01, and the QD flip-flop's precharge PMOS, input latch and output PMOS and the QD PMOS of the merged gate were widened for it.

Revised core
------------

These cases come from the sixth review of the plan, which worked the core in the reference's order and the study's cell sizes by hand and with a cycle model (Design review of the first plan, "Sixth review").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 25 25 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 47
     - The ÷2/3 cell's layout kept 0.93 of its schematic speed, and the resized ÷3/4 schematic is right at ss at 3.52 GHz only with 0.5 fF on each internal node (wrong with 1 fF), so a drawn cell would land near 3.1 to 3.3 GHz unless its QD loop is drawn tighter. The plan had no decision for that outcome, and it quoted the present buffer's 30 ps as the block's edge.
     - high
     - The QD loop is drawn first, and its wiring is read from the extracted netlist before the core is built. rodivo_inv_16 is sized for a stage-1 edge of 25 ps or less at ss. If the cell still stops short, a sharper edge and then a QD loop without the feedback inverter are tried, and the rows stay pending with the measured frequency.
     - ÷3/4 speed rows; its highest clean frequency at ss; the core bench's clock_transition_ps
     - Partly. The QD loop was drawn in one run of columns, and the extracted netlist gives 2.33 fF of wiring on ``qdn_raw``, 2.89 fF on ``qd_int`` and 2.06 fF on ``q_latch``, four to six times the study's 0.5 fF. The cell was resized on the extracted netlist and still meets 3.52 GHz at ss, clean to 3.650 GHz, and its schematic on the same bench is clean to 3.575 GHz. rodivo_inv_16 gives 36.9 ps at ss rather than 25 ps, and no size of the last stage alone reaches 25 ps behind rodivo_inv_4, so the row div34_clk_edge stands in ``signoff/pending``. A QD loop without the feedback inverter was not tried, because the drawn cell met its binding row.
   * - 48
     - Multicycle paths of 3 and 7 without hold multipliers move the hold check to one capture period before the new setup edge. That gives about -330 ps on MC at ff and about -1.1 ns on div_sel_n, which the flow cannot repair inside the untouched group.
     - high
     - Multicycle paths are written by launching clock, with a setup multiplier of 3 and a hold multiplier of 2 from CKO, and of 7 and 6 from core_out.
     - block slack printed by ``make block`` at tt, ss and ff
     - Open. The constraints hold no multicycle path and no clock on CKO (case 43), and no multicycle constraint by launching clock is written for this core.
   * - 49
     - On the die, 2·(I(f) - I(f/2)) still holds the current of the on-chip clock source and its multiplexer, which also scales with f (about 0.13 mA at 3.2 GHz, 40% of the core's estimate).
     - medium
     - The clock source and its multiplexer have a supply pin of their own.
     - current run of the second release
     - Open. The die has no on-chip clock source yet (case 12, pending row review:clock_source), so nothing here covers it. The second release will close it with the source and multiplexer on their own supply pin and a current run through them.
   * - 50
     - Once the half-rate current run and 19 cells are counted, the CI rows no longer follow the measured rates, and each further library cell costs about 1.3 minutes on two cores.
     - medium
     - The code-000 runs at 2.95 and 3.52 GHz are shared by the core bench and the count rows, the rows are restated, and the study's new cells wait for a cut of characterisation.
     - step times printed by ``.ci/run``
     - Open. The core bench and the count benches run decks of their own (benches core and count of the sign-off configuration), and the library holds nineteen cells, whose CI run on eight cores took 2448 s (Characterisation, "Run time", third run). It closes with a core bench that shares the count rows' code-000 runs, and a CI run of the nineteen cells whose step times stay within the plan's rows.
   * - 51
     - The quoted loop (584 ps) was measured at 2.0 GHz and does not agree with the margins at 3.20 and 3.40 GHz, which imply 604 to 611 ps, and the plan did not say whether a margin includes the setup.
     - low
     - The loop is quoted at the frequency of each run, with about 240 ps of rising margin expected at 3.52 GHz. A margin runs from MC's crossing to the sampling edge, so the rows include the setup.
     - core bench at two frequencies with the same clock edge
     - Yes. The core bench takes each margin from MC's VDD/2 crossing to the decision edge at stage 1's CLK pin, so its rows include the setup. ``tests/test_core_bench.py`` runs the same deck at 3.20 and 3.52 GHz at tt and requires the rising margin to grow by three times the change in period, and it passed in the CI run of 2026-12-21. In that run the rising margin at ss is 411.5, 331.6 and 236.0 ps at 2.95, 3.20 and 3.52 GHz, so the loop from the decision edge to MC's crossing takes 605, 606 and 616 ps.
   * - 52
     - The test path's flip-flops, clocked by the test divider's output, had no clock in the constraints, so the claim that every path closes said nothing about them.
     - medium
     - The test divider's output carries a generated clock at its faster ratio, and a block check fails on an endpoint without a clock.
     - block slack printed by ``make block``
     - Open. The test path's flip-flops are clocked by its buffered clk_in, not by the divider's output (Core block, "Netlist"), so the review's premise does not hold. They are timed at 3.2 GHz and miss at ss by 87 ps (``make block`` of 2026-12-21, pending row block:rodivo_core_ss_setup). No check fails on an endpoint without a clock, and stage 2 is such an endpoint.
   * - 53
     - The plan's statement that every first-release cell is in the prescaler was false. Yosys maps the counters onto rodivo_tspc_dff_1 only, and the tie-high cell is only in the fault patch.
     - low
     - The statement is reworded. The ÷2/3 cell, the inverters and buf_4 are in the prescaler, the counters take what Yosys and ABC choose, and every other cell is in the test path.
     - signoff's routed check
     - Partly. The Core block page says that the prescaler and the test path between them use every cell drawn so far, and the counters' flip-flops are rodivo_tspc_dff_1 as the review found. rodivo_tiehi is in the test path, and signoff's routed check passes with every library cell in the block.
   * - 54
     - The plan gave a dynamic node's short hold as the reason for semi-static counters, against its own figure of about 6.8 us to the 30% line.
     - low
     - The reason given is that the counters can be stopped and that the shift-register chain reuses the flip-flops.
     - none
     - Nothing to correct here, because no page of this project gives a reason for the semi-static flip-flops (Cells, "Flip-flop"). No test covers a reason. The hold bench now judges a stored node by the plan's 30% line (``benches/hold_measure.py``). Under it the ÷2/3 cells lose state 01 with the clock stopped high within 0.2 ns at tt and ff, because the fall of ``q_raw`` couples ``q_eval`` just outside its band, and hold_div23 and hold_div23_4 stand in ``signoff/pending`` (Cells, "Hold with the clock stopped"). rodivo_tspc_div34_4 holds for 1.75 us at ss.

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
     - The divider test path is clocked from clk_in through its own buffer, so the run with clk_in stopped stops it too, and idd_ma holds its current beside the prescaler's. The count bench's C·V·f estimate counts the test path's nets with the prescaler's and does not give the share of either.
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
   * - 57
     - The ÷2/3-first core with an MC flip-flop gave a rising MC two input periods and miscounted at ss at 3.20 GHz, cold or mismatched.
     - high
     - The reference's order gives a rising MC three input periods.
     - ratio_101_cold, ratio_000_cold, ratio_000_mismatch
     - Yes. At ss at -40 C at 3.20 GHz ratio_101_cold reads 64 and ratio_000_cold 59, and ratio_000_mismatch reads 59 in all 8 samples.
