Prescaler
=========

The prescaler is built in rodivo_core: the 7/8 core, and the P and S counters that set its modulus.
The count bench runs the extracted block in ngspice and gives its ratio, the margins of div_sel and the supply current, and the Icarus count gives the ratio of the post-route netlist from many power-up states.

=========  =========  ===============================================================
port       direction  function
=========  =========  ===============================================================
clk_in     input      prescaler input, 2.95 to 3.20 GHz, rail to rail, 45 to 55% duty
code[2:0]  input      channel code, static while counting
fout       output     f_in / M, the P counter's MSB
core_out   output     the 7/8 core's output, stage-2 Q, for test
div_sel    output     the modulus control, for test
mc         input      mode of the divider test path's ÷2/3 cells
div_out    output     the divider test path's output, for test
VDD, VSS   supply     1.2 V
=========  =========  ===============================================================

7/8 core
--------

Stage 1 is rodivo_tspc_div34_4 at the input rate, clocked by clk_in through rodivo_inv_4 and rodivo_inv_16 (net core_clk).
Its two flip-flops step at each rising CLK edge as

    next Q = !(QD & (Q | MC)),  next QD = Q

so that (Q, QD) runs 00, 10, 11, 01 while MC is high (÷4), and MC low skips 00 (÷3).
The decision edge is the rising core_clk edge that leaves 01, where QD falls and CKO, its complement, rises.
CKO clocks stage 2, rodivo_tspc_div23_1 held in ÷2 by rodivo_tielo on its MC, so that stage-2 Q (net q2) toggles at every decision edge.
rodivo_nand2_1 forms stage 1's MC (net mc_core) from stage 2's QN and the counters' div_sel_n:

    MC = !(QN2 & div_sel_n) = Q2 | div_sel

core_out is Q2 through rodivo_buf_4.

A core cycle runs from one rise of Q2 to the next and spans two stage-1 cycles.
Q2 is still low at the decision edge where it rises, so stage 1 takes MC = div_sel there, and the stage-1 cycle that starts at that edge divides by 4 while div_sel is high and by 3 while it is low.
At the next decision edge Q2 is high and holds MC high, so the second stage-1 cycle divides by 4.
A core cycle is therefore 4 + 4 input periods (÷8) while div_sel is high at its first decision edge and 3 + 4 (÷7) while it is low.

MC moves only after a decision edge, by the delay of CKO, stage 2 and the NAND2, and the decision edge that must see it comes one stage-1 cycle later.
A rising MC is launched at a decision edge that starts a ÷3 cycle, so it has three input periods (852 ps at 3.52 GHz).
A falling MC is launched as Q2 falls at the start of a ÷4 cycle and has four (1,136 ps).
Stage 1 looks at MC only at its decision edges, so the loop needs no register of its own.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - function
   * - core_in_inv, core_clk_buf
     - rodivo_inv_4, rodivo_inv_16
     - input buffer, clk_in to stage 1's CLK (core_clk)
   * - stage1
     - rodivo_tspc_div34_4
     - ÷3/4 at the input rate, CKO to stage 2
   * - stage2, core_tie
     - rodivo_tspc_div23_1, rodivo_tielo
     - ÷2 on CKO
   * - mc_nand
     - rodivo_nand2_1
     - stage 1's MC (mc_core) from QN2 and div_sel_n
   * - core_buf
     - rodivo_buf_4
     - Q2 to core_out

Counters
--------

The counters are written as RTL in ``block/core/counters.v`` and stepped by core_out, which is Q2 through rodivo_buf_4.
P is a free-running 3-bit down counter, and fout is its MSB.
On the core_out edge at which P is zero, S loads code + 3, and otherwise it counts down and holds at zero.
div_sel is high while S is not zero, and div_sel_n, its complement, drives the NAND2's B input.
Stage 1 takes div_sel at the decision edge where Q2 rises, and the counters step only at the core_out rise that this edge produces, so the counters' state after one core_out rise sets the modulus of the next core cycle.
Each core cycle divides by 8 while div_sel is high, which gives M = 56 + code + 3 for codes 000 to 101 and 64 for 110 and 111, whose S never reaches zero within the eight P cycles.
There is no reset.

``make block`` maps the counters onto the library with Yosys (``block/core/map.tcl``) and flattens them into the structural netlist of the core before the flow.
Their flip-flops are rodivo_tspc_dff_1, and ABC chooses the gates among the library's combinational cells.
In the mapping of ``make block`` of 2026-12-21 the counters hold 7 flip-flops, 11 NOR2, 7 NAND2, 4 XNOR2, 5 NAND/OR and 9 inverters (the Yosys statistics in ``build/block/rodivo_core_mapped.stat``, less the cells of the core and the test path).
OpenSTA times the counters with core_out as a clock of seven input periods, the shortest core cycle.

Icarus count
------------

``make icarus`` simulates the post-route netlist with the library's Verilog models and their specify delays, from the typical Liberty view, in Icarus Verilog.
A four-state simulation cannot start a counter that has no reset, so the testbench forces a power-up state onto every flip-flop and divider register, from 16 fixed seeds and from all ones, and counts clk_in rising edges between the second and third rising fout edges after clk_in first rises.
The count skips the first full period, which can be wrong after power-up (see "Cycle model" below).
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

Every one of the 17 states of every code read the plan's M (``make icarus`` on the block built on 2026-12-21 from this netlist).

Cycle model
-----------

``rodivo/cycle.py`` steps stage 1, stage 2 and the counters once per clk_in edge, as the register model does.
Stage 1 takes MC = Q2 | div_sel as it stood before the edge, stage 2 toggles at each decision edge, and the counters step only at a decision edge where Q2 rises, because core_out, their clock, is Q2 through rodivo_buf_4.
From every one of the 2,048 power-up states (2^4 register bits, 8 values of P, 16 of S) and for every code, the second full fout period is the plan's M (``tests/test_cycle.py``).
The first full period is wrong from 1,472 states at code 000, where it reads 60, because a power-up S that has not run down by P's first wrap makes the first core cycle of that period divide by 8.
From all ones at code 000 it reads 60, then 59.

The slowest state to settle is (Q, QD, Q2, QD2, P, S) = (0, 0, 1, 0, 7, 8).
It reaches its third rising fout edge after 183 to 192 input periods across the codes (183 at code 000).
It ties with every QD2 and every S from 8 up, because QD2 drives nothing and any such S holds div_sel high until P first wraps.

Count bench
-----------

The count bench (``benches/count.py``, bench ``count`` of the signoff configuration) runs the extracted rodivo_core in ngspice at one code and input frequency.
clk_in comes from an ideal rail-to-rail source with 20 ps edges, the code pins and the test path's mc are tied to the rails, and each output port carries 5 fF.

A run starts from ``cycle.count_start``, a settled state at least 8 input cycles before a rising fout edge in which stage-1 QD is high and Q2 is low, so that CKO and core_out are low.
With clk_in low at the start every register of the core and the counters rests in its clock-low phase, and ``.ic`` sets its storage nodes.

===========================  =======================================  ==========================================
register                     clock low                                clock high
===========================  =======================================  ==========================================
÷2/3 and ÷3/4 cells          q_raw = Q, qdn_raw = !QD, q_eval and     as with the clock low, and q_eval = !Q,
                             d_eval high                              q_latch = Q, d_eval = QD, d_latch = !QD
flip-flop                    store = !Q, eval high                    store = !Q, eval = Q, latch = !Q
===========================  =======================================  ==========================================

The test path's registers start at zero.
A run lasts until the model's second rising fout edge and six input periods more, because fout rises later than the clk_in edge at which the model raises it, by the delay through stage 1, stage 2, core_out's buffer and the P counter.
The bench counts the clk_in rising edges after the first rising fout edge up to the second and prints that number as ``m``.
It fails when clk_in's measured period is more than 1% off 1/fin, when fout rises fewer than twice, or when Q2 never rises at a decision edge.

The div_sel margins are taken at the decision edges where Q2 rises, because Q2 was low before them and stage 1 takes MC = div_sel there.
The setup runs from MC's VDD/2 crossing after div_sel_n's last one to the decision edge at stage 1's CLK pin, less the largest MC setup of rodivo_tspc_div34_4 in the Liberty view of the corner.
Where the NAND2 already held MC at the new level, it runs from div_sel_n's own crossing.
An MC that has not followed div_sel_n by the edge is timed from the crossing that brings it there, so its setup reads negative, and one that never follows fails the run.
The hold runs from the decision edge to div_sel_n's next crossing.
div_sel_n moves at codes 000 to 100 only, because from code 101 up S is reloaded before it reaches zero (design review case 56), so the margin rows are taken at code 000.

The counters move div_sel_n after the core_out rise that the sampling edge itself produces, so the hold is the delay through CKO, stage 2, core_out's buffer and the counters.
At code 000 the least setup follows the S that reaches zero.
MC then falls as Q2 falls at the next decision edge, and the sampling edge comes four input periods after it, so the setup and stage 1's MC setup add up to four periods less the delay from a decision edge to MC.
``tests/test_count_bench.py`` runs the bench at code 000 at 2.95 GHz at tt and requires the hold to lie between one and four input periods and that sum between three and four.

The locked rows ratio_000 to ratio_101 count each code at its channel frequency at tt, ss and ff, and ratio_000_margin and ratio_101_margin count codes 000 and 101 at 3.52 GHz.
Three further rows count at 3.20 GHz at ss.
ratio_101_cold and ratio_000_cold count codes 101 and 000 with the temperature at -40 C, because the slow corner pairs slow transistors with 125 C only.
ratio_000_mismatch counts code 000 on 8 samples of the kit's mismatch models, and every sample must read 59.
The div_sel margin rows ask for 200 ps of setup and of hold at code 000, at ss at 3.52 GHz and at ff at 2.95 GHz.
``tests/test_count_bench.py`` also compares m with the Icarus count at code 000 at tt.

The figures of the count, core and worst-start benches below are from ``signoff run signoff/rodivo.toml`` in ``.ci/run`` on a clean clone of 2026-12-21 (commit "7/8 core in the reference's order, so that the rising MC has three input periods").
Every count reads the plan's M.

====  =========  ====  ===========  ===========  ===========
code  f_in       M     m at tt      m at ss      m at ff
====  =========  ====  ===========  ===========  ===========
000   2.95 GHz   59    59           59           59
001   3.00 GHz   60    60           60           60
010   3.05 GHz   61    61           61           61
011   3.10 GHz   62    62           62           62
100   3.15 GHz   63    63           63           63
101   3.20 GHz   64    64           64           64
000   3.52 GHz   59    59           59           59
101   3.52 GHz   64    64           64           64
====  =========  ====  ===========  ===========  ===========

==================  ====  =========  ===================  ====  ========
row                 code  f_in       corner               M     m
==================  ====  =========  ===================  ====  ========
ratio_101_cold      101   3.20 GHz   ss at -40 C          64    64
ratio_000_cold      000   3.20 GHz   ss at -40 C          59    59
ratio_000_mismatch  000   3.20 GHz   ss, 8 samples        59    59 to 59
==================  ====  =========  ===================  ====  ========

The bench prints the div_sel margins at every run of codes 000 to 100.
The rows read the ss run at 3.52 GHz and the ff run at 2.95 GHz, both at code 000, against 200 ps.

=======================  ====  =========  ==================  =================
corner                   code  f_in       div_sel setup (ps)  div_sel hold (ps)
=======================  ====  =========  ==================  =================
tt                       000   2.95 GHz   755.0               959.7
tt                       001   3.00 GHz   733.0               905.0
tt                       010   3.05 GHz   710.3               906.5
tt                       011   3.10 GHz   688.5               904.1
tt                       100   3.15 GHz   667.7               902.6
tt                       000   3.52 GHz   537.1               955.4
ss                       000   2.95 GHz   416.0               1531.0
ss                       001   3.00 GHz   378.6               1444.9
ss                       010   3.05 GHz   342.0               1447.8
ss                       011   3.10 GHz   305.5               1447.0
ss                       100   3.15 GHz   253.1               1440.6
ss                       000   3.52 GHz   -6.5                1536.4
ss at -40 C              000   3.20 GHz   183.7               1548.3
ss, 8 mismatch samples   000   3.20 GHz   202.1 to 255.3      1515.0 to 1552.0
ff                       000   2.95 GHz   973.4               631.4
ff                       001   3.00 GHz   950.5               596.9
ff                       010   3.05 GHz   930.2               596.9
ff                       011   3.10 GHz   908.6               595.4
ff                       100   3.15 GHz   888.6               589.6
ff                       000   3.52 GHz   748.4               632.1
=======================  ====  =========  ==================  =================

count_div_sel_setup is missed at ss at 3.52 GHz (see "Misses at the slow corner"), and the other three margin rows are met.
Note that no row is taken on slow silicon at -40 C, where the setup reads 183.7 ps at 3.20 GHz.

The bench ``count_worst_start`` counts the slowest state to settle at code 000 at 2.95 GHz at tt.
It runs to the model's third rising fout edge at cycle 183 and six periods more, and counts between its second and third rising fout edges.
It reads m = 59.

Supply current
--------------

The prescaler's supply current ``idd_ma`` is the mean current from VDD over the counted fout period, less the mean current of a run from the same start with clk_in held low, taken from 1 to 3 ns.
The stopped run is made once a corner, at code 101 at 3.20 GHz, where the stretch row supply_current reads it.
At that point the bench also gives a C·V·f estimate (``rodivo/supply.py``).
Every net that the supply charges contributes its capacitance times its upward voltage travel over the counted period.
The capacitance is the extracted wiring capacitance, the oxide capacitance of the gates on the net, and the zero-bias junction capacitance of the drains and sources on it, from the kit's PSP model cards.
clk_in, mc and the code pins are left out, because the deck's sources charge them, and the 5 fF on each output is added.
The spec row count_supply_estimate holds the ratio of the two between 1/1.5 and 1.5 at tt.
The estimate counts each coupling capacitance on both of its nets and takes the junctions at zero bias, which both overstate the charge.

The figures below come from the count bench at code 101 at 3.20 GHz in the CI run of 2026-12-21 named above.
In that run the test path's mc is held high, so its ÷2/3 cells divide by 2, and the figure moves with that mode.

======  ==========  ===========  ================  ==========
corner  idd_ma      stopped      C·V·f estimate    ratio
======  ==========  ===========  ================  ==========
tt      1.766 mA    10.1 nA      2.227 mA          0.793
ss      1.371 mA    58.7 nA      1.784 mA          0.769
ff      2.017 mA    17.7 nA      2.491 mA          0.810
======  ==========  ===========  ================  ==========

The reference's ECL prescaler draws 70 mA from 1.8 V in a 0.18 um SiGe BiCMOS process ("A SiGe 6 Modulus Prescaler for a 60 GHz Frequency Synthesizer", Section 5), 40 times the 1.77 mA from 1.2 V here at 3.20 GHz at tt, and the stretch row asks for 7 mA or less.
Note that idd_ma holds the divider test path's current too, because its clock runs from clk_in and stops with it (design review case 55), and the run does not separate the two.

Placement
---------

The seven cells of the core are placed as one fixed, abutted group at the lower left of the core area, just inside the end caps, by ``block/core/place_core.tcl`` before global placement.
Row 0 holds core_in_inv, core_clk_buf and stage 1, whose CKO is at its left end.
Row 1 holds stage 2 in its row's orientation, with its CLK pin straight above CKO, then mc_nand beside stage 2's QN, core_buf and core_tie.
The counters, the divider test path and its own input buffer are placed by the flow.

Loop timing
-----------

The core bench (``benches/core.sp`` and ``benches/core_measure.py``) runs the extracted rodivo_core at code 000 for 128 input periods.
At code 000 every output period holds three ÷8 and five ÷7 core cycles, so both MC edges come in each, with div_sel_n driven by the counters (design review case 25).
The block starts from its DC operating point.
The measure counts stage-1 CLK edges between rising core_out edges from 16 periods after the start.
Each cycle is judged against the modulus that div_sel_n gave it at the decision edge where Q2 rises, the one before the CKO edge that core_out follows (÷8 while div_sel_n is low, ÷7 while it is high), and the cycles of the wrong length are printed as ``miscounts``.
A core_out that stops rising counts its open cycle, so a core that stops dividing fails its rows.
Every MC time is taken at stage 1's CLK pin (core_clk).
The rising and falling MC margins run from MC's VDD/2 crossing to the next decision edge, and the MC hold from the decision edge before it.
A clk_in period more than 1% off 1/fin, fewer than four settled cycles in either mode, or a probed net that never swings from 30 to 70% of VDD fails the run.
The bench also prints the delay from clk_in to core_clk, stage 1's worst CLK transition (20 to 80%), CKO's least low width at VDD/2 and the highest level its low pulses reach.
The specification gives no limit for these, so they carry no row.

The rows core_m8_min, core_m8_max, core_m7_min and core_m7_max ask for exact ratios at 2.95, 3.20 and 3.52 GHz at every corner.
core_mc_rise and core_mc_fall ask for 66 and 200 ps at ss at 3.52 GHz, core_mc_hold for 100 ps at ff at 2.95 GHz, and the stretch row core_ratios_margin for no miscount at ss at 3.84 GHz.
``tests/test_core_bench.py`` runs the same deck at 3.20 and 3.52 GHz at tt and requires both ratios exact and the rising MC margin to grow by three times the change in period, within 10%, because the loop's own delay stays while its window of three input periods grows.

Both ratios are exact, with no miscount, at 2.95, 3.20 and 3.52 GHz at every corner.

======  ==========  ===========  =========================  =========================  ============
corner  f_in (GHz)  ÷8, ÷7 read  rising MC margin (ps)      falling MC margin (ps)     MC hold (ps)
======  ==========  ===========  =========================  =========================  ============
tt      2.95        8, 7         639.7                      956.4                      377.1
tt      3.20        8, 7         561.0                      849.5                      376.4
tt      3.52        8, 7         477.5                      736.3                      374.7
ss      2.95        8, 7         411.5                      692.6                      605.7
ss      3.20        8, 7         331.6                      506.8                      606.2
ss      3.52        8, 7         236.0                      270.6                      613.5
ff      2.95        8, 7         767.7                      1092.9                     249.1
ff      3.20        8, 7         688.3                      987.0                      249.0
ff      3.52        8, 7         603.2                      873.1                      248.9
======  ==========  ===========  =========================  =========================  ============

core_mc_rise (236.0 ps), core_mc_fall (270.6 ps) and core_mc_hold (249.1 ps) are met.
At ss at 3.84 GHz the measure stops at 3.74 ns, where CKO rises more than a period after stage 1's qdn_raw, so the run gives no cycle count and the stretch row core_ratios_margin is not measured.
It stands in ``signoff/pending``.
Stage 1 alone miscounts 30 output cycles at that point on the ÷3/4 speed bench (stretch row div34_speed_margin).

The highest level that CKO's low pulses reach is below VSS at every point, so CKO gives no runt pulse.

======  ==========  ==========================  ==========================  ===================  ===================
corner  f_in (GHz)  core_clk after clk_in (ps)  core_clk transition (ps)    CKO low width (ps)   CKO low level (mV)
======  ==========  ==========================  ==========================  ===================  ===================
tt      2.95        59.2                        23.3                        688.6                -28.9
tt      3.20        59.0                        23.3                        635.4                -27.2
tt      3.52        58.6                        23.3                        578.8                -26.0
ss      2.95        87.7                        34.7                        694.2                -31.9
ss      3.20        84.3                        35.1                        637.2                -31.5
ss      3.52        79.5                        35.4                        577.4                -29.0
ff      2.95        41.2                        17.4                        686.3                -25.1
ff      3.20        41.2                        17.4                        633.5                -25.1
ff      3.52        41.2                        17.4                        576.7                -25.1
======  ==========  ==========================  ==========================  ===================  ===================

Misses at the slow corner
-------------------------

At ss at 3.52 GHz the core bench reads ÷8 and ÷7 exactly, and core_mc_rise and core_mc_fall are met.
The count bench reads 59 at code 000 and 64 at code 101 there, so ratio_000_margin and ratio_101_margin are met, and count_div_sel_hold is met at 1536.4 ps.
count_div_sel_setup is missed at -6.5 ps against 200 ps and stands in ``signoff/pending``.
As S reaches zero, div_sel_n rises about 1.88 ns after the decision edge at which Q2 rises, so the falling MC that it makes reaches stage 1 only 270.6 ps (core_mc_fall) before the next such edge, eight input periods later, and the row takes off the largest MC setup of rodivo_tspc_div34_4 in the slow Liberty view, 275 ps at 300 ps transitions of CLK and MC.
