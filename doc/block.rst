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

clk_in is buffered by rodivo_inv_1 and rodivo_inv_4, and the buffered clock (clk) drives a standalone ÷2/3 cell and two flip-flops that resample its Q.
Every cell is therefore clocked on the rising edge of clk_in.
The divider divides by 3 while mc is high and by 2 while it is low.
The NAND/OR cell between the flip-flops has B held high by rodivo_tiehi and C held low by rodivo_tielo, so it inverts, and rodivo_buf_4 drives div_out.

==========  ====================  ==================================================
instance    cell                  connections
==========  ====================  ==================================================
clk_in_inv  rodivo_inv_1          A = clk_in, Y = clk_b
clk_buf     rodivo_inv_4          A = clk_b, Y = clk
div23       rodivo_tspc_div23_1   CLK = clk, MC = mc, Q = div_q
resample    rodivo_tspc_dff_1     CLK = clk, D = div_q, Q = sample
tie_high    rodivo_tiehi          H = one
tie_low     rodivo_tielo          L = zero
invert      rodivo_nandor_1       A = sample, B = one, C = zero, Y = sample_n
retime      rodivo_tspc_dff_2     CLK = clk, D = sample_n, Q = retimed
out_buf     rodivo_buf_4          A = retimed, Y = div_out
==========  ====================  ==================================================

========  =========  ===================================================
port      direction  function
========  =========  ===================================================
clk_in    input      divider input clock, 3.2 GHz in the constraints
mc        input      mode of the ÷2/3 cell, static while it counts
div_out   output     divider output, resampled twice and inverted, for test
VDD, VSS  supply     Metal4 straps, 1.2 V
========  =========  ===================================================

The structural netlist is ``block/core/rodivo_core.v``, and ``block/core/rodivo_core_rtl.v`` is the same function written as registers.
The register model is the block's Verilog view in the sign-off configuration, so the logic check simulates the extracted block against it.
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
div_out goes to a test pad, where its frequency is measured and no register captures it, so it has no timing either.

``make block`` prints the worst slack with the flow's extracted parasitics at both corners (``block/core/corner_slack.tcl`` in OpenSTA).
The figures below are from ``make block`` on 2026-12-20, with the twelve cells in the path.

======  ==================  =================  ==========================================================
corner  worst setup (ps)    worst hold (ps)    critical path
======  ==================  =================  ==========================================================
tt      +30                 +106               resample through invert to retime D
ss      -139                +182               resample through invert to retime D, and div23 Q to resample D at -112 ps
======  ==================  =================  ==========================================================

At ss both register paths of the test path miss 3.2 GHz.
rodivo_tspc_dff_1's CLK to Q is 220 ps, the NAND/OR adds 103 ps and rodivo_tspc_dff_2's setup is 118 ps, against a 312.5 ps period.
The divider's CLK to Q is 302 ps and rodivo_tspc_dff_1's setup 113 ps.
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
The logic check starts the extracted block with the divider at state 0 and both flip-flops' Q low, and keeps each vector at 2 ns, as for rodivo_tspc_div23_1.

``signoff run signoff/rodivo.toml`` on 2026-12-20 gave these results for the block with the twelve cells.

==========  ===========================================================
check       result
==========  ===========================================================
routed      all twelve row cells used as drawn, DRC clean, 90 devices match
drc         no violation
lvs         90 devices and 5 ports match
pex         72.96 fF of wiring
lef         5 pins, 34.56 x 35.28 um, every piece of metal under a PIN or OBS
original    differs from all 168 kit cells
logic       48 steps agree with the register model at tt and at ss
==========  ===========================================================

The routed block holds 92 instances, of which 10 are taps and 73 fills.

Flow time
---------

On two cores (``taskset -c 6,7 make block``) the flow took 54 s from the netlist to the abstract LEF with the five central cells, and 59 s in the CI run of that version, against the 5 minutes that CI allows it.
CI prints the figure on the line ``step block flow``.
