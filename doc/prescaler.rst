Prescaler
=========

The 7/8 core of the prescaler is built in rodivo_core.
The counters, the ports fout and code, and the count bench are not built yet, and the core's modulus input div_sel_n is a pin of the block until they are.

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
With rodivo_inv_4 and rodivo_inv_8 the edges are 30.2 ps at ss and the core counts right across the band at every corner (design review case 28).

The NAND/OR's C input has an NMOS of 0.98 um, like A and B, because h falls through A and C as stage 2 enters 10 with div_sel low, with two input periods to the sampling edge.

Placement
---------

The nine cells of the core are placed as one fixed, abutted group at the lower left of the core area, just inside the end caps, by ``block/core/place_core.tcl`` before global placement.
Row 0 holds the input buffer and stage 1, whose CKO is at its left end.
Row 1 holds stage 2, mirrored so that QN2 is at its left above CKO, and its tie cell.
Row 2 holds the NAND2, the NAND/OR, the MC flip-flop (D beside h, Q above stage 1's MC) and core_out's buffer.
The divider test path and its own input buffer are placed by the flow.

Loop timing
-----------

The core bench (``benches/core.sp`` and ``benches/core_measure.py``) runs the extracted rodivo_core for 128 input periods.
It replaces the study decks behind the plan's table of arrangements, which were kept outside the repository.
div_sel_n rises at 43.5 periods and falls again at 86.5, half a period after a clk_in edge.
The measure counts stage-1 CLK edges between rising core_out edges from 16 periods after the start.
Each cycle is judged against the modulus that div_sel_n gave it at the CKO edge that starts it (÷8 while low, ÷7 while high), because the MC flip-flop takes div_sel for the whole core cycle at that edge.
A cycle whose CKO edge lies within one input period of a move of div_sel_n is left out.
Every MC time is taken at stage 1's CLK pin (core_clk).
The rising and falling MC margins run from MC's VDD/2 crossing to the next decision edge, and the MC hold from the decision edge before it.
The h margin runs from h's last VDD/2 crossing before each sampling CKO edge to that edge less the D setup of rodivo_tspc_dff_2 in the Liberty view of the same corner, interpolated at the measured CKO and h transitions.
An h that has not reached the level the MC flip-flop took by the sampling edge is timed from the crossing that brings it there, so its margin is negative.
A clk_in period more than 1% off 1/fin, fewer than four settled cycles in either mode, an h that never reaches that level, or a transition outside the Liberty index fails the run.
The bench also prints stage 1's worst CLK transition (20 to 80%), CKO's least low width at VDD/2 and the highest level its low pulses reach, and h's hold margin against the D hold in the same Liberty view. The specification gives no limit for these, so they carry no row.

The figures below come from the core bench in ``signoff run signoff/rodivo.toml --only spec`` on the block of this revision (run of 2026-12-20); ``make core-sim`` prints the same.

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
     - 115.5
     - 422.1
     - 561.6
     - 175.4
   * - ss
     - 3.20
     - 8, 7
     - 59.8
     - 341.7
     - 557.4
     - 116.9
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
     - 327.1
     - 637.8
     - 350.6
     - 360.7
   * - tt
     - 3.20
     - 8, 7
     - 273.7
     - 558.7
     - 351.1
     - 309.3
   * - tt
     - 3.52
     - 8, 7
     - 217.3
     - 474.5
     - 350.8
     - 257.8
   * - ff
     - 2.95
     - 8, 7
     - 445.9
     - 765.4
     - 231.9
     - 476.9
   * - ff
     - 3.20
     - 8, 7
     - 392.9
     - 686.5
     - 232.0
     - 423.6
   * - ff
     - 3.52
     - 8, 7
     - 336.2
     - 601.9
     - 231.9
     - 365.1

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
     - 70.4
     - 30.1
     - 320.9
     - 354.8
   * - ss
     - 3.20
     - 70.0
     - 30.2
     - 265.7
     - 354.5
   * - tt
     - 2.95
     - 45.7
     - 19.8
     - 337.3
     - 218.1
   * - tt
     - 3.20
     - 45.7
     - 19.8
     - 310.9
     - 219.0
   * - tt
     - 3.52
     - 45.7
     - 19.8
     - 282.4
     - 220.4
   * - ff
     - 2.95
     - 32.0
     - 14.3
     - 337.6
     - 140.1
   * - ff
     - 3.20
     - 32.0
     - 14.3
     - 311.1
     - 140.1
   * - ff
     - 3.52
     - 32.0
     - 14.3
     - 282.6
     - 139.5

At ss at 3.20 GHz, the decision edge reaches CKO after 274 to 287 ps and CKO reaches MC after 281 to 283 ps (rising) or 308 to 311 ps (falling), so a rising MC arrives about 565 ps after the edge that launched it.
Its window is two input periods, 678 ps at 2.95 GHz, 625 ps at 3.20 GHz and 568 ps at 3.52 GHz.
The least h margin is always a falling h, with two periods to the edge that samples it.

Misses at the slow corner
-------------------------

At 3.52 GHz at ss the core does not count: core_out gives fewer than four settled cycles before the switch, so the run gives no figure and every row at that point fails.
The cause is stage 1 itself.
The extracted rodivo_tspc_div23_4 on its own bench divides correctly at ss at 3.52 GHz only with ideal clock edges of 20 ps (0 to 100%).
It miscounts 4 output cycles with 40 ps edges and 18 to 19 with 55 to 90 ps edges, while at 2.95 GHz it is right with 90 ps edges.
With rodivo_inv_8 the block's clock has 30.2 ps edges (20 to 80%) at ss, about 50 ps from 0 to 100%, and stronger buffers tried on the extracted block did not make stage 1 count at that point.
The rising MC margin at ss at 3.20 GHz (59.8 ps) is also below the 66 ps that the row asks at 3.52 GHz, so the loop itself is about 70 ps short at the margin frequency.
These rows stand in ``signoff/pending`` (design review case 29).
