Design review
=============

The first table carries the cases of the design review of the first plan, and the second the cases found later by reading the plan and the specification.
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
     - bench yes; Liberty no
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
     - An off 0.5 um PMOS leaks 189 pA at ss, which moves a 4 fF node by 10% of the rail in about 1 ns. Signoff steps logic vectors every 6 ns and the counters see clock phases of 2 ns.
     - high
     - The flip-flops are semi-static with weak keepers and hold at least 1 us. The ÷2/3 cell stays dynamic, its hold is measured (at least 3 ns) and the logic check's step_ns is set below it.
     - bench hold with binding rows; signoff logic at ss
     - no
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
     - no
   * - 8
     - Signoff does not simulate the constraints of a cell given vectors, so a wrong MC setup would reach the Verilog model unchallenged.
     - medium
     - An own bench changes the mode with MC at the Liberty setup and checks that it does not change 30% short of it.
     - bench div23_mc with its tests
     - no
   * - 9
     - The prescaler alone leaves rodivo_tspc_dff_2, rodivo_tielo and possibly the XNOR unused, which fails the routed check.
     - medium
     - The routed block rodivo_core holds a divider test path that uses every row cell.
     - signoff routed
     - no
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
     - The prescaler gets its own VDD pin and net in rodivo_core, idd_ma measures that net alone, and the ring oscillators get an enable.
     - count bench idd_ma on the prescaler net
     - no (core not built)
