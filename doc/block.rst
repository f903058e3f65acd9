Core block
==========

rodivo_core is the core of the shuttle die, placed and routed by OpenROAD-flow-scripts from the library's own cells.
It holds the divider test path, which uses every cell drawn so far, and it is the routed block of the sign-off configuration.
The prescaler joins it later, beside the test path.

.. image:: core_block.png
   :width: 600

The picture is drawn by ``make doc`` from the routed GDS with ``klayout -zz`` and the kit's layer properties.

Test path
---------

clk_in is buffered by rodivo_inv_1 and rodivo_inv_4, and the buffered clock (clk) drives stage 1, a ÷2/3 cell with CKO, and two flip-flops that resample its Q.
Every cell on clk is therefore clocked on the rising edge of clk_in.
Stage 1 divides by 3 while mc is high and by 2 while it is low.
The NAND/OR cell between the flip-flops has B held high by rodivo_tiehi and C held low by rodivo_tielo, so it inverts.
CKO clocks stage 2, a ÷2/3 cell held in ÷3 by rodivo_tiehi, as stage 1 and stage 2 of the 7/8 core are joined, and stage 2's QD reaches core_out through the NAND2 (B held high) and rodivo_buf_4.

==========  ====================  ==================================================
instance    cell                  connections
==========  ====================  ==================================================
clk_in_inv  rodivo_inv_1          A = clk_in, Y = clk_b
clk_buf     rodivo_inv_4          A = clk_b, Y = clk
stage1      rodivo_tspc_div23_4   CLK = clk, MC = mc, Q = div_q, CKO = cko
stage2      rodivo_tspc_div23_1   CLK = cko, MC = one, QD = stage2_qd
resample    rodivo_tspc_dff_1     CLK = clk, D = div_q, Q = sample
invert      rodivo_nandor_1       A = sample, B = one, C = zero, Y = sample_n
retime      rodivo_tspc_dff_2     CLK = clk, D = sample_n, Q = div_out
gate        rodivo_nand2_1        A = stage2_qd, B = one, Y = stage2_qdn
core_buf    rodivo_buf_4          A = stage2_qdn, Y = core_out
tie_high    rodivo_tiehi          H = one
tie_low     rodivo_tielo          L = zero
==========  ====================  ==================================================

========  =========  ===================================================
port      direction  function
========  =========  ===================================================
clk_in    input      divider input clock, 3.2 GHz in the constraints
mc        input      mode of stage 1, static while it counts
div_out   output     stage 1's Q, resampled twice and inverted, for test
core_out  output     stage 2's QD inverted, for test
VDD, VSS  supply     Metal4 straps, 1.2 V
========  =========  ===================================================

The structural netlist is ``block/core/rodivo_core.v``, and ``block/core/rodivo_core_rtl.v`` is the same function written as registers.
The register model is the block's Verilog view in the sign-off configuration, so the logic check simulates the extracted block against it.
Stage 2 is written there as stepping at the clk_in edge where stage 1's qd falls, because a register on CKO would see the wire's first value at time zero as an edge.
Each later cell joins the path when it is drawn.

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
The library has no buffer, and the TSPC paths are sized by hand, so ``platform/keep_netlist.tcl`` replaces the commands that would add, remove or resize cells (repair_design, repair_timing, clock_tree_synthesis, repair_clock_inverters, buffer_ports and remove_buffers) with a printed note before each flow stage.
Global placement is not timing driven for the same reason.
The flow's post-route netlist therefore has exactly the instances of the structural one, which ``tests/test_netlist.py`` checks on a copy of the flow's output.

Floorplan
---------

The die is 34.56 x 35.28 um and the core 24.96 x 25.20 um, five rows of 52 sites.
The signal pins are placed by the flow on Metal3 at the die edge, and VDD and VSS are the Metal4 straps, which reach the top and bottom edges.
The placement density is 0.40, and the seed is fixed (OR_SEED = 1).

Timing
------

The constraints give clk_in a 312.5 ps period (3.2 GHz) with 10 ps of uncertainty.
mc has no timing to clk_in, because it is set from outside the die and held while the divider counts.
div_out and core_out go to test pads, where their frequency is measured and no register captures them, so they have no timing either.
CKO is not declared as a clock, so stage 2 is not timed by OpenSTA; the div23_4 bench loads CKO with the same two CLK pins at speed.

``make block`` prints the worst slack with the flow's extracted parasitics at tt, ss and ff (``block/core/corner_slack.tcl`` in OpenSTA).
The figures below are from ``make block`` on 2026-12-20, with the fourteen cells in the path (the ff row from its last run of that day, after the fast corner joined the report).

======  ==================  =================  ==========================================================
corner  worst setup (ps)    worst hold (ps)    critical path
======  ==================  =================  ==========================================================
tt      +35                 +106               resample through invert to retime D
ss      -132                +182               resample through invert to retime D, and stage 1's Q to resample D at -121 ps
ff      +129                +64
======  ==================  =================  ==========================================================

At ss both register paths of the test path miss 3.2 GHz.
rodivo_tspc_dff_1's CLK to Q is 236 ps, the NAND/OR adds 104 ps and rodivo_tspc_dff_2's setup is 94 ps, against a 312.5 ps period.
Stage 1's CLK to Q is 307 ps and rodivo_tspc_dff_1's setup 115 ps.
This stands in the pending list.
The prescaler's own paths do not resample a ÷2/3 output at the input rate.

Schematic and sign-off
----------------------

The block's schematic is converted from the flow's post-route Verilog netlist (``6_final.v``) by ``rodivo.netlist``, never from its GDS.
Each instance becomes a call of the cell's own schematic with the rails added, and an open output gets a net of its own.
A cell or module that is not in the library, an assign, a constant, a connection by position or a name that netgen would merge stops the conversion.
The converter names the library cells that the netlist does not use, and lists the tap and fill cells separately, because write_verilog leaves physical cells out.

rodivo_core is a ``[[cell]]`` with ``row = false``, so signoff runs drc, lvs, pex, lef and logic on it, and it is the ``[routed]`` block.
The abstract LEF is written by the flow's generate_abstract step.
The logic check starts the extracted block with both dividers at state 0 and both flip-flops' Q low, and keeps each vector at 2 ns, as for rodivo_tspc_div23_1.
Stage 2's clock, CKO, starts high, so its precharge and first-stage nodes are also given the levels that hold state 0 through that phase (``start`` in the configuration).
Without them stage 2 powered up in state 10, one step ahead of the register model, and the check caught the difference on core_out.

``signoff run signoff/rodivo.toml`` on 2026-12-20 gave these results for the block with the fourteen cells, at tt, ss and ff.

==========  ===========================================================
check       result
==========  ===========================================================
routed      all fourteen row cells used as drawn, DRC clean, 139 devices match
drc         no violation
lvs         139 devices and 6 ports match
pex         108.3 fF of wiring
lef         6 pins, 34.56 x 35.28 um, every piece of metal under a PIN or OBS
original    differs from all 168 kit cells
logic       48 steps agree with the register model on div_out and on core_out, at every corner
==========  ===========================================================

The routed block holds 72 instances, of which 10 are taps and 51 fills.

Flow time
---------

On two cores the flow took 54 s from the netlist to the abstract LEF with the five central cells (``taskset -c 6,7 make block``),
and 62 s in the CI run of 2026-12-20 with the fourteen cells, against the 5 minutes that CI allows it.
CI prints the figure on the line ``step block flow``.
