Cells
=====

The twelve cells of the first release are drawn on the 5.04 um template and signed off by ``signoff run signoff/rodivo.toml``.
Each cell has a schematic in ``cells/``, written from its circuit, a LEF view in ``lef/``, Liberty views at tt and ss in ``lib/``
and a Verilog model in ``verilog/`` whose specify block is written from the typical Liberty view.
The layout generator takes every device width and length from the schematic, so the two cannot drift apart.
The characterisation is described in its own chapter.

=======================  ==========================================  ==========  ===========  =======
cell                     function                                    width (um)  area (um2)   devices
=======================  ==========================================  ==========  ===========  =======
rodivo_inv_1             Y = !A                                      1.44        7.2576       2
rodivo_inv_4             Y = !A, four fingers                        2.88        14.515       2
rodivo_buf_4             Y = A, inv_1 driving a four-finger stage    3.84        19.354       4
rodivo_nandor_1          Y = !(A & (B | C)), C the slow input        2.40        12.096       6
rodivo_tiehi             H = 1                                       1.92        9.6768       2
rodivo_tielo             L = 0                                       1.92        9.6768       2
rodivo_tspc_dff_1        Q, QN = D at the rising CLK, semi-static     7.20        36.288       17
rodivo_tspc_dff_2        as rodivo_tspc_dff_1, double output drive    7.68        38.707       17
rodivo_tspc_div23_1      divides CLK by 3 while MC is high, by 2      16.32       82.253       38
rodivo_tap_1             substrate and well tap, row end cap         0.96        4.8384       0
rodivo_fill_1            filler                                      0.48        2.4192       0
rodivo_fill_2            filler                                      0.96        4.8384       0
=======================  ==========================================  ==========  ===========  =======

The areas are the figures of ``signoff run signoff/rodivo.toml`` on 2026-12-20 (``CELL.area_um2``), and the device counts those of its lvs check,
which counts a multi-finger device once.

Data sheet
----------

The figures below are read from the Liberty views that ``make lib`` writes, here from its run of 2026-12-20 with the twelve cells.
Delays are given at an input slew of 0.03 ns with 2 fF on every output, as the rise and fall of the output.
The hold is the time a state survives with the clock stopped, from the hold bench of the CI signoff run.

=======================  ===========  ============  ==================  ==================  =======================
cell                     pin          capacitance   delay, tt (ps)      delay, ss (ps)      hold with clock stopped
                                      tt / ss (fF)
=======================  ===========  ============  ==================  ==================  =======================
rodivo_inv_1             A            3.24 / 3.12   A to Y: 27.2, 25.4  A to Y: 36.3, 33.7  static
rodivo_inv_4             A            12.7 / 12.3   A to Y: 21.0, 19.8  A to Y: 27.5, 26.2  static
rodivo_buf_4             A            3.26 / 3.14   A to Y: 65.2, 74.6  A to Y: 98.9, 110.7 static
rodivo_nandor_1          A            3.66 / 3.52   A to Y: 28.9, 44.3  A to Y: 39.0, 69.5  static
rodivo_nandor_1          B            3.22 / 3.07   B to Y: 85.4, 38.4  B to Y: 131.6, 56.3
rodivo_nandor_1          C            1.59 / 1.54   C to Y: 79.5, 53.8  C to Y: 120.1, 82.6
rodivo_tspc_dff_1        CLK          4.97 / 4.84   CLK to Q:           CLK to Q:           kept for 100 us at either
                                                    122.9, 172.3        191.4, 264.3        clock level, tt and ss
rodivo_tspc_dff_1        D            2.00 / 1.93   CLK to QN:          CLK to QN:
                                                    205.5, 158.8        318.6, 250.8
rodivo_tspc_dff_2        CLK          4.97 / 4.85   CLK to Q:           CLK to Q:           as rodivo_tspc_dff_1
                                                    133.2, 180.3        208.1, 275.3        (not run on the bench)
rodivo_tspc_dff_2        D            2.00 / 1.93   CLK to QN:          CLK to QN:
                                                    206.5, 162.2        318.1, 256.1
rodivo_tspc_div23_1      CLK          19.1 / 18.5   CLK to Q:           CLK to Q:           2.28 us at ss, 17.5 us at
                                                    150.6, 163.0        235.6, 258.1        tt (clock stopped high)
rodivo_tspc_div23_1      MC           3.38 / 3.24   CLK to QD:          CLK to QD:
                                                    221.8, 191.4        351.7, 304.0
=======================  ===========  ============  ==================  ==================  =======================

Setup, hold and the minimum pulse widths are given where the cell still stores right (see the characterisation chapter),
here at 0.07 ns on both the clock and the data pin.

=======================  ======================  ===============  ===============
cell                     constraint              tt (ps)          ss (ps)
=======================  ======================  ===============  ===============
rodivo_tspc_dff_1        setup, D rise / fall    -3.4 / 91.6      -3.1 / 121.7
rodivo_tspc_dff_1        hold, D rise / fall     58.3 / -82.7     80.9 / -112.8
rodivo_tspc_dff_1        CLK high / low          134.8 / 122.7    191.5 / 142.9
rodivo_tspc_dff_2        setup, D rise / fall    -3.6 / 88.9      -3.1 / 119.0
rodivo_tspc_dff_2        hold, D rise / fall     60.2 / -82.7     82.9 / -111.0
rodivo_tspc_dff_2        CLK high / low          143.2 / 122.7    207.6 / 144.9
rodivo_tspc_div23_1      setup, MC rise / fall   -3.4 / 91.6      -7.3 / 122.5
rodivo_tspc_div23_1      hold, MC rise / fall    13.2 / -80.7     21.8 / -109.6
rodivo_tspc_div23_1      CLK high / low          122.7 / 122.7    127.2 / 135.1
=======================  ======================  ===============  ===============

At a clock slew of 0.3 ns every pulse width is that of the clock's own two edges (0.506 ns), because a pulse as short as its edges still stores.

The TSPC cells draw a static current in some states, which the leakage tables carry state by state.
The flip-flops draw 17 uW at tt when D rises while CLK is high after they have stored a 0, because the first-stage keeper then fights the D NMOS until CLK falls.
Its other states leak 0.2 to 0.35 nW, so the mean in ``cell_leakage_power`` (2.1 uW) is set by that one state.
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
=====================  ==========  ===========  ==========  =========  ======================================

The highest frequency with no miscount on the extracted cell is 3.875 GHz at ss (3.880 GHz gives 9) and 6.175 GHz at tt (6.200 GHz gives 9).
These figures come from two runs of ``make div23-fmax`` on one machine, one after the other, which run ``signoff sim`` on the bench at fixed frequencies in 5 MHz steps at ss and 25 MHz steps at tt.
The two runs gave the same miscount at every frequency, and the edge did not move between them.
The margin at ss is therefore 10% over the binding 3.52 GHz and 0.9% over the 3.84 GHz aim.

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
==================  ======  =========  ==========  ======  ======

The figures come from the CI signoff run.
For a rising MC the setup is set by QN, which must stand at VDD and first dips through VDD/2 when MC crosses 0.4 ps (tt) and 4.3 ps (ss) before the edge.
The mode itself still changes with MC 3 ps (tt) and 8 ps (ss) after the edge, in runs of the same deck with MC moved in 1 ps steps.
Because signoff's arcs check allows a standing output to move by half its swing at most, the setup cannot be placed where only the mode counts,
and div23_mc_rise_late stands in ``signoff/pending``.

Hold with the clock stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold bench ``benches/hold.sp`` clocks each TSPC cell into a known state, stops its clock high or low and leaves it for 100 us.
The flip-flop is tried storing 0 and storing 1 at each clock level.
The divider starts in state 00 from its start nets and is stopped in states 10, 01 and 00 with MC high and in 10 and 01 with MC low.
The post script ``benches/hold_measure.py`` counts the flip-flop cases whose Q crosses VDD/2, and gives the divider's hold as the time from the last clock edge
until the first of ``q_raw``, ``qdn_raw``, ``q_latch``, ``q_eval``, ``d_latch`` and ``d_eval`` crosses VDD/2.
A case in which no node crosses is entered as 100 us, which is a lower bound.
The run fails when a wave is missing, garbled or shorter than the hold, or when a node is not at its expected level 1 ns after the last edge.

===================  =============  =========================  =========================
cell                 clock stopped  tt                         ss
===================  =============  =========================  =========================
rodivo_tspc_dff_1    low            kept for 100 us, 0 and 1   kept for 100 us, 0 and 1
rodivo_tspc_dff_1    high           kept for 100 us, 0 and 1   kept for 100 us, 0 and 1
rodivo_tspc_div23_1  low            68.4 us (q_latch, 01)      7.19 us (q_latch, 01)
rodivo_tspc_div23_1  high           17.5 us (d_latch, 00)      2.28 us (d_latch, 00)
===================  =============  =========================  =========================

The figures come from ``signoff sim`` on the bench at tt and at ss, on the extracted cells.
With CLK stopped high, a first-stage node that floats at 0 (``q_latch`` in state 00 with MC high, ``d_latch`` in state 01) leaks up through the off CLK PMOS above it.
At about 0.15 V it turns the evaluate NMOS on far enough to discharge the precharged node, so the state is lost well before any node leaks to VDD/2 by itself.
With CLK stopped low, ``qdn_raw`` floats at 0 in state 01 and leaks up through the off PMOS of its output stage, and ``q_latch`` follows it through ``qd_int``.
The precharged nodes start the hold 0.2 to 0.3 V below the rail, because the output stage couples its own edge back into them.
The logic check steps the divider every 2 ns (``step_ns``), well inside the hold.

The clock-low hold at ss was estimated by hand from the capacitance of ``qdn_raw`` in the extracted netlist (7.8 fF) and the leakage of its off PMOS
in a DC run at ss (444 pA), which gives 9.5 us against 9.2 us in the bench (``tests/test_hold_bench.py``).
The same estimate of the first crossing with CLK stopped high misses, because that node is discharged through the evaluate NMOS rather than by its own leakage,
and it stands in ``signoff/pending``.

A copy of the flip-flop without its keepers, made by the patch ``tests/faults/dff_1_no_keepers.patch`` and simulated from its schematic at ss,
loses a stored 1 with CLK low 17.7 us after the edge, so the bench can fail.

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
(CLK slew 0.0966 ns, load 23.4 fF, read from the kit's typical and slow Liberty files).
The rodivo figures at that point are interpolated in its own Liberty views.

=======================  ===========  =============================  =============================
cell                     area (um2)   CLK to Q rise / fall, tt (ps)  CLK to Q rise / fall, ss (ps)
=======================  ===========  =============================  =============================
rodivo_tspc_dff_1        36.29        219.4 / 259.4                  331.3 / 392.8
sg13g2_dfrbpq_1          48.99        259.6 / 246.8                  387.9 / 374.9
=======================  ===========  =============================  =============================

``rodivo_tspc_dff_2`` is the same flip-flop with its Q and QN buffers drawn as two fingers each (NMOS 1.48 um, PMOS 2.24 um), for twice the output drive.
Its first two stages and keepers are those of rodivo_tspc_dff_1, so its setup and hold differ by less than 3 ps.
Its QN pin lies on channel track 7, because the rail column of the second finger closes track 10.
The hold bench runs rodivo_tspc_dff_1 only.

Inverters and buffer
--------------------

``rodivo_inv_1`` has a 0.74 um NMOS and a 1.12 um PMOS.
``rodivo_inv_4`` is four such fingers (NMOS 2.96 um, PMOS 4.48 um), the input clock buffer of the core.
Its output contacts are joined by Metal2 jumpers, which leaves the channel free for A.
``rodivo_buf_4`` is an inverter of rodivo_inv_1's size driving the four-finger stage, for the core_out clock net.
Its input capacitance is that of rodivo_inv_1, and the first stage runs at a fan-out of 4.

NAND/OR cell
------------

``rodivo_nandor_1`` gives Y = !(A & (B | C)).
A and B lie on the modulus-control path and are sized for speed (NMOS 0.98 um, PMOS 1.3 um).
C is the slow input (NMOS 0.42 um, PMOS 0.5 um), and its PMOS lies in series with B's.

=====  ========  ==========================  ==========================
input  cap (fF)  tt rise / fall (ps)         ss rise / fall (ps)
=====  ========  ==========================  ==========================
A      3.66      28.9 / 44.3                 39.0 / 69.5
B      3.22      85.4 / 38.4                 131.6 / 56.3
C      1.59      79.5 / 53.8                 120.1 / 82.6
=====  ========  ==========================  ==========================

The delays are those of Y from each input at an input slew of 0.03 ns and 2 fF, from the Liberty views of the run named above.
Y falls fastest from B (38 ps at tt), through B's NMOS in series with A's.
Y rises slowly from B and C (79 to 85 ps at tt), because that pull-up is the B and C PMOS in series and C's PMOS is the narrow one.
A rising Y from A alone takes 29 ps.

Tie cells
---------

``rodivo_tiehi`` and ``rodivo_tielo`` are the same pair of devices, with the output taken from the other node.
The output drives the gate of the device that holds the internal node, and the internal node drives the gate of the output device, so no gate is tied to a rail.
Both devices are on in the held state, so the cell leaks only through its gates, 19.7 pW at tt and 4.4 pW at ss.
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
All 26 signal pins of the twelve cells have an access point, and 21 have only one, which the report lists as weak and ``signoff/pending`` carries against the goal.
The cells' own Metal2 jumpers sit between the routing tracks, so each one closes two tracks, which is why most pins are weak.

OpenROAD's own pin access on the flip-flop of the first routed block (instance ``resample``) was read from its database by ``rodivo/access_points.py``
and is compared with the report in ``tests/test_access.py``.
Every access point that OpenROAD placed on a Metal2 track of CLK, D and Q lies on a track that the report lists for that pin.
QN had no net in that block, so OpenROAD gave it no access point, and it is not compared.
