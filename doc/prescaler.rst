Prescaler
=========

The prescaler is not built yet.
Its 7/8 core is a ÷2/3 stage at the input rate (rodivo_tspc_div23_1) followed by a second ÷2/3 cell held in ÷3 mode,
with the modulus control of stage 1 formed by the NAND/OR cell from the complement outputs of stage 2.
The counters, the ports and the frequency plan are as in the architecture.
This page holds the rules that the prescaler must meet when it is built, and the one study run made so far.

Rules for the build
-------------------

The rules come from the second review of the plan (design review cases 12 to 15).

* Stage 2 of the 7/8 core must be clocked by a driver sized for the CLK load of a ÷2/3 cell, and the MC path must be budgeted with that driver in it, for both MC edges, at 3.52 GHz at ss.
* Every count row must be met at its own channel frequency as well as at 3.52 GHz. A core that counts right at the margin frequency can still count wrong in the band.
* The prescaler's current ``idd_ma`` must be the difference of a running and a stopped run of rodivo_core, with every other clock still and the ring oscillators disabled.
* The die must bring a rail-to-rail clock of 2.95 to 3.20 GHz to clk_in from an on-chip source, with a divided monitor output, and one 3.20 GHz count at tt and ss must run through that path.
* The count bench must measure the simulated clk_in period and fail when it is more than 1% off 1/fin, and ``idd_ma`` must be compared with a C·V·f estimate.

Study of the MC path
--------------------

The 7/8 core was simulated with two extracted rodivo_tspc_div23_1 cells and a transistor-level NAND/OR written for the study
(A and B: NMOS 1.0 um and PMOS 1.3 um, C: NMOS 0.4 um and PMOS 0.5 um), with 1 fF on each net between the cells and 3 fF on stage-2 Q.
clk_in was an ideal clock with 20 ps edges, and each run counted 120 input cycles.
The decks were kept outside the repository, so these figures are not reproduced in CI.

With stage 2 clocked from stage-1 Q, as planned, the core divides right at ss at 3.52 GHz but not in the channel band.

=======  =============  ===========  ===========
corner   f_in (GHz)     ÷8 reads     ÷7 reads
=======  =============  ===========  ===========
ss       2.0 to 2.6     8            7
ss       2.7            9            7
ss       2.8 to 3.1     9            8
ss       3.2            12           8
ss       3.3            8            8
ss       3.4            8            10
ss       3.5 to 3.52    8            7
tt       2.95, 3.20     8            7
tt       3.52           8            7
=======  =============  ===========  ===========

Stage-1 Q rises about one input period (284 ps at 3.52 GHz) after clk_in, because the cell's output inverter drives the CLK pin of stage 2 with 10 to 90% edges of about 190 ps.
MC then reaches stage 1 616 to 676 ps after the launching clk_in edge, past the sampling edge at 2T (568 ps).
At 3.52 GHz both MC edges are taken one stage-1 cycle late, which still gives the right ratio.
In the band MC rises in time and falls late, so stage 1 stays in ÷3 one cycle too long.

Clocking stage 2 from stage-1 QN gave the right ratios at ss from 2.0 to 3.5 GHz, but ÷8 read 12 at 3.52 GHz,
because the cell's QN inverter (1.0 and 0.6 um) cannot swing a second cell's CLK pin to the rail.
At tt it left only 34 to 119 ps between MC and the sampling edge on the other side, which is a hold risk at a fast corner.

Neither choice is acceptable as drawn, which leads to the first rule above.
The ff corner, the clk_in input buffer, placed wiring and the counters were not part of the study.
