Cells
=====

The central cells are drawn on the 5.04 um template and signed off by ``signoff run signoff/rodivo.toml``.
Each cell has a schematic in ``cells/``, written from its circuit, a LEF view in ``lef/`` and a functional Verilog model in ``verilog/``.
The layout generator takes every device width and length from the schematic, so the two cannot drift apart.

=======================  ==========================================  ==========  ===========  =======
cell                     function                                    width (um)  area (um2)   devices
=======================  ==========================================  ==========  ===========  =======
rodivo_inv_1             Y = !A                                      1.44        7.2576       2
rodivo_tspc_dff_1        Q, QN = D at the rising CLK, semi-static     7.20        36.288       17
rodivo_tspc_div23_1      divides CLK by 3 while MC is high, by 2      16.32       82.253       38
rodivo_tap_1             substrate and well tap, row end cap         0.96        4.8384       0
rodivo_fill_1            filler                                      0.48        2.4192       0
=======================  ==========================================  ==========  ===========  =======

The areas are the figures of the CI run of ``signoff run signoff/rodivo.toml`` (``CELL.area_um2``).
Liberty views are not written yet, so no delay, capacitance or energy is given here.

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

Its hold with the clock stopped is measured by the hold bench, which is not written yet.

Inverter, tap and fill
----------------------

``rodivo_inv_1`` has a 0.74 um NMOS and a 1.12 um PMOS.
``rodivo_tap_1`` carries the guard bands and their contacts, and its NWell and pSD reach past its left edge to close the row (see the template).
``rodivo_fill_1`` is one site of rails and guard bands.

Pin access
----------

Every signal pin holds at least one Via1 landing centred on a Metal2 track that a router can reach.
A landing counts when a Metal2 landing of 0.20 x 0.29 um on it keeps the kit's 0.21 um Metal2 spacing from the cell's own Metal2 jumpers, which the LEF covers with OBS.
``make cells`` prints the count for every pin.

=======================  ========================================
cell                     landings per pin
=======================  ========================================
rodivo_inv_1             A 1, Y 1
rodivo_tspc_dff_1        CLK 1, D 1, Q 2, QN 1
rodivo_tspc_div23_1      CLK 13, MC 2, Q 1, QN 1, QD 1, QDN 1
=======================  ========================================

QN of the flip-flop and QD of the divider are drawn on track 10, over the PMOS band, where no jumper of the cell reaches.
