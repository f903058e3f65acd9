Core block
==========

rodivo_core is the core of the shuttle die, placed and routed by OpenROAD-flow-scripts from the library's own cells.
It holds the prescaler (its 7/8 core and the P and S counters) and the divider test path, which between them use every cell drawn so far, and it is the routed block of the sign-off configuration.

.. image:: core_block.png
   :width: 600

The picture is drawn by ``make doc`` from the routed GDS with ``klayout -zz`` and the kit's layer properties.

Netlist
-------

The prescaler is described on its own page.
The seven cells of its 7/8 core are placed as one fixed, abutted group before global placement, and every other cell is placed by the flow.
The counters are RTL, which ``make block`` maps onto the library with Yosys and flattens into the structural netlist, so their flip-flops are named ``counter_p0`` to ``counter_s3`` and their gates ``count_N``.

In the divider test path, clk_in is buffered by its own rodivo_inv_4 and rodivo_inv_16, a copy of the core's input buffer,
and the buffered clock (clk) drives a ÷2/3 cell and two flip-flops that resample its Q.
rodivo_tspc_div23_4 runs beside the ÷2/3 cell on the same clock and mc with its outputs open.
It carries a keep attribute for Yosys, and the flow's eliminate_dead_logic is among the commands that ``platform/keep_netlist.tcl`` turns off, because both would remove a cell whose outputs drive nothing.
The ÷2/3 cell divides by 3 while mc is high and by 2 while it is low.
The NAND/OR cell between the flip-flops has B held high by rodivo_tiehi and C held low by rodivo_tielo, so it inverts.
The second flip-flop's QN drives div_out through rodivo_inv_8.

======================  ====================  ========================================================
instance                cell                  connections
======================  ====================  ========================================================
core_in_inv             rodivo_inv_4          A = clk_in, Y = core_clk_b
core_clk_buf            rodivo_inv_16         A = core_clk_b, Y = core_clk
stage1                  rodivo_tspc_div34_4   CLK = core_clk, MC = mc_core, CKO = cko
stage2                  rodivo_tspc_div23_1   CLK = cko, MC = zero_core, Q = q2, QN = qn2
core_tie                rodivo_tielo          L = zero_core
mc_nand                 rodivo_nand2_1        A = qn2, B = div_sel_n, Y = mc_core
core_buf                rodivo_buf_4          A = q2, Y = core_out
counter_*, count_N      counters, mapped      CLK = core_out; code, fout, div_sel, div_sel_n
clk_in_inv              rodivo_inv_4          A = clk_in, Y = clk_b
clk_buf                 rodivo_inv_16         A = clk_b, Y = clk
divider                 rodivo_tspc_div23_1   CLK = clk, MC = mc, Q = div_q
divider23_4             rodivo_tspc_div23_4   CLK = clk, MC = mc, outputs open
resample                rodivo_tspc_dff_1     CLK = clk, D = div_q, Q = sample
invert                  rodivo_nandor_1       A = sample, B = tp_one, C = zero, Y = sample_n
retime                  rodivo_tspc_dff_2     CLK = clk, D = sample_n, QN = retimed_n
out_drive               rodivo_inv_8          A = retimed_n, Y = div_out
tie_high                rodivo_tiehi          H = tp_one
tie_low                 rodivo_tielo          L = zero
======================  ====================  ========================================================

The ports are those of the prescaler page, with mc and div_out of the test path.

The structural netlist is ``block/core/rodivo_core.v``, with the counters' RTL in ``block/core/counters.v``, and ``block/core/rodivo_core_rtl.v`` is the same function written as registers, the block's Verilog view.
Stage 2 and the counters are written there as stepping at the clk_in edge where stage 1's qd falls, because a register on CKO or core_out would see the wire's first value at time zero as an edge.

Platform overlay
----------------

``make block`` first copies the kit's ihp-sg13g2 platform from ``$FLOW_HOME`` to ``build/platform/ihp-sg13g2-rodivo`` with ``rodivo.overlay``.
The kit's standard cell LEF, Liberty, GDS, CDL and Verilog are deleted from the copy, and the files of ``platform/`` are placed over it.
The kit's technology LEF, layer map, KLayout technology and RC rules are used unchanged.

=====================  ============================================================================
item                   overlay
=====================  ============================================================================
cells                  one LEF (site and cells) and one GDS merged from the library, its Liberty views
site                   rodivo_site, 0.48 x 5.04 um
tracks                 Metal1 y = 0.42 k, Metal2 x = 0.24 + 0.48 k, Metal3 to Metal5 on the same grid
power                  Metal1 rails 0.80 um wide on every row edge, Metal4 straps 1.2 um wide, 12 um pitch
tap and end cap        rodivo_tap_1 at both row ends and at most 40 um apart
fill                   rodivo_fill_1 and rodivo_fill_2 (every LEF CLASS CORE SPACER of the library)
tie cells              rodivo_tiehi and rodivo_tielo (LEF classes TIEHIGH and TIELOW), for synthesis
=====================  ============================================================================

The tap, fill and tie cells are found by their LEF classes, so a new fill or tie cell is picked up when it is added to the cell list.
The overlay is built from the LEF and GDS that ``make cells`` has just written, and from the committed Liberty views.
The flow's tie repair is turned off, because the block's netlist places its own tie cells, one a held input, and the repair would replace them.

The block is its structural netlist as written, so synthesis only copies it.
The library has no buffer, and the TSPC paths are sized by hand, so ``platform/keep_netlist.tcl`` replaces the commands that would add, remove or resize cells (repair_design, repair_timing, clock_tree_synthesis, repair_clock_inverters, buffer_ports, remove_buffers and eliminate_dead_logic) with a printed note before each flow stage.
Global placement is not timing driven for the same reason.
The flow's post-route netlist therefore has exactly the instances of the structural one, which ``tests/test_netlist.py`` checks on a copy of the flow's output.

Floorplan
---------

The die is 62.40 x 60.48 um and the core 52.80 x 50.40 um, ten rows of 110 sites.
The 7/8 core fills the lower left of rows 0 and 1, from the left end caps on.
The signal pins are placed by the flow on Metal3 at the die edge, and VDD and VSS are the Metal4 straps, which reach the top and bottom edges.
The placement density is 0.40, and the seed is fixed (OR_SEED = 1).

Timing
------

The constraints give clk_in a 312.5 ps period (3.2 GHz) with 10 ps of uncertainty.
mc and code have no timing to clk_in, because they are set from outside the die and held while the dividers count.
fout, core_out, div_sel and div_out go to test pads, where their frequency is measured and no register captures them, so they have no timing either.
The counters are timed with core_out as a clock of seven input periods (2.19 ns), the shortest core cycle, apart from clk_in.
CKO is not declared as a clock, because the core's decision edges are not periodic, so stage 2 and the NAND2 into stage 1's MC are not timed by OpenSTA.
The core bench judges that loop by its measured margins instead (see the prescaler page).

``make block`` prints the worst slack with the flow's extracted parasitics at tt, ss and ff (``block/core/corner_slack.tcl`` in OpenSTA).
The figures below are from ``make block`` on 2026-12-21 on this netlist.

======  ==================  =================
corner  worst setup (ps)    worst hold (ps)
======  ==================  =================
tt      +58                 +90
ss      -87                 +154
ff      +141                +52
======  ==================  =================

At ss the setup miss is on the test path, whose flip-flops are clocked by the buffered clk_in, so that each of its register paths has one 312.5 ps period.
This stands in the pending list.

Schematic and sign-off
----------------------

The block's schematic is converted from the flow's post-route Verilog netlist (``6_final.v``) by ``rodivo.netlist``, never from its GDS.
Each instance becomes a call of the cell's own schematic with the rails added, and an open output gets a net of its own.
A cell or module that is not in the library, an assign, a constant, a connection by position or a name that netgen would merge stops the conversion.
The converter names the library cells that the netlist does not use, and lists the tap and fill cells separately, because write_verilog leaves physical cells out.

rodivo_core is a ``[[cell]]`` with ``row = false``, so signoff runs drc, lvs, pex and lef on it, and it is the ``[routed]`` block.
The abstract LEF is written by the flow's generate_abstract step.
The counters have no reset, so no start state holds the extracted block to its register model through a vector sequence.
Its logic is therefore judged by the count bench of the extracted block (``bench = "count"`` in the configuration) and by the Icarus count of the post-route netlist.

The results below are from ``signoff run signoff/rodivo.toml`` in ``.ci/run`` on a clean clone of 2026-12-21 (commit "7/8 core in the reference's order, so that the rising MC has three input periods").

=================  ==============================================================================
check              result
=================  ==============================================================================
drc                passed, no violation
lvs                passed, 507 devices and 11 ports match, in the configuration's port order
pex                passed, 425.4 fF of wiring
lef                passed, 62.4 by 60.48 um, 11 pins, no metal outside a PIN or OBS
routed             passed, every library cell used as now drawn, 507 devices match, no KLayout
                   DRC violation (338 instances)
logic              failed, rodivo_core/bench: count_div_sel_setup is missed at ss at 3.52 GHz
                   (-6.5 ps against 200 ps, Prescaler, "Misses at the slow corner")
fault cut_div_sel  caught by ratio_000, which reads m = 56 at code 000 at 2.95 GHz at tt, ss and ff
=================  ==============================================================================

The logic item stands in ``signoff/pending``, and every count of the block reads its M.

Flow time
---------

On two cores the flow took 54 s from the netlist to the abstract LEF with the five central cells (``taskset -c 6,7 make block``).
In the CI run of 2026-12-21 with the nineteen cells it took 74 s, against the 5 minutes that CI allows it.
CI prints the figure on the line ``step block flow``.
