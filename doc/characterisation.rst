Characterisation
================

The Liberty views ``lib/rodivo_typ_1p20V_25C.lib``, ``lib/rodivo_slow_1p08V_125C.lib`` and ``lib/rodivo_fast_1p32V_m40C.lib`` are written by ``make lib``,
which runs the Python package ``rodivo.characterize``.
It drives ngspice on the netlists that ``signoff extract`` writes into ``build/extracted``, with the kit's models at each corner,
so the views describe the same extracted cells that signoff simulates.
``make verilog`` then writes the specify blocks of the Verilog models from the typical view, and ``make views`` copies the views and models into the repository.
Signoff's rebuilt check compares the committed views with the ones that CI has just built.

========  ======  ========  ===========  ======================================
corner    models  VDD       temperature  Liberty view
========  ======  ========  ===========  ======================================
tt        mos_tt  1.20 V    25 C         ``lib/rodivo_typ_1p20V_25C.lib``
ss        mos_ss  1.08 V    125 C        ``lib/rodivo_slow_1p08V_125C.lib``
ff        mos_ff  1.32 V    -40 C        ``lib/rodivo_fast_1p32V_m40C.lib``
========  ======  ========  ===========  ======================================

The fast corner is the one at which the MC hold of the 7/8 core is judged.
Signoff sets the kit's resistor and capacitor corners as well (wcs at ss, bcs at ff), while the characteriser loads only the MOS section.
The extracted netlists hold transistors and plain capacitors and no resistor or capacitor device of the kit, so the two sets of decks simulate the same circuit.

A further corner is one more entry in ``rodivo/characterize/corners.py`` and one more ``[[corner]]`` in the signoff configuration
(tt and ss are declared in ``signoff/rodivo.limits.toml``, ff in ``signoff/rodivo.toml``).
``tests/test_corners.py`` holds the two in step and checks that the kit has the models of every corner.

Conventions
-----------

The thresholds, the templates and their indices are declared in each Liberty file.

=============================  =================================================================
item                           value
=============================  =================================================================
delay                          input at 50% to output at 50% of VDD
transition                     20% to 80% of VDD, slew_derate_from_library 1
input edge                     straight ramp from rail to rail, lasting the slew divided by 0.6
delay and transition index     slew 0.01, 0.03, 0.07, 0.15, 0.3 ns by load 0.5, 2, 5, 12, 30 fF
output loads                   every output of the cell carries the load of the point
setup and hold index           clock slew 0.01, 0.07, 0.3 ns by data slew 0.01, 0.07, 0.3 ns
minimum pulse width index      clock slew 0.01, 0.07, 0.3 ns
input energy index             slew 0.01, 0.07, 0.3 ns, at 0.5 fF on every output
=============================  =================================================================

A delay table gains a point on each side of its sharpest bend, along either index, where the point lies more than a tenth of its value
(plus a quarter of its slew and 2 ps) off the line through its neighbours.
Of the present cells only the inverter at ss bends that far, and its tables have seven slews (0.02 and 0.05 ns added).

Because every output carries the load of the point, a table of the divider's Q holds the delay with QN loaded alike.
Q is driven from QN inside the cell, so Q is slower than its table where QN carries more than Q.

Method
------

Each cell's function is written in ``rodivo/characterize/library.py`` as Liberty functions and flip-flop groups, and is run as a state machine.
Every state with known outputs is reached from power-up along the shortest path of single input changes, one change a nanosecond,
and its node voltages are written out by ngspice and given to later runs as initial conditions.
The divider starts from its start nets, the same ones that signoff's logic check uses, and a test holds the two in step.

Every sweep runs in one ngspice process with one thread: one input edge from one state over its whole slew and load index,
or one bisection of a setup, hold or pulse width in the process's control block.
A pool of workers, one a core, runs the sweeps side by side, each worker in its own folder.

============================  =========================================================================================
figure                        how it is taken
============================  =========================================================================================
delay, transition             the slowest side state, where several states make the same output edge
internal energy               supply energy of the input edge, less the energy that the supply puts into the loads of
                              the rising outputs, shared equally among the outputs that switch; mean over side states
input pin energy              supply energy of an input edge that moves no output, at 0.5 fF
pin capacitance               charge that the input's source delivers over its edge, divided by VDD, at 0.5 fF;
                              mean over every edge of the pin, rising and falling apart
leakage by state              operating point of the state, set up from its node voltages; a state that the shared
                              operating point of all states loses is solved again in a deck of its own; where that too
                              loses the state's outputs, the supply current averaged over the last nanosecond of the run
                              that reached it
setup, hold, pulse width      least offset at which the cell still stores right, by bisection to 3 ps
============================  =========================================================================================

The cell stores right when every output ends at its new level, no output that should stand crosses VDD/2,
and every output that switches passes VDD/2 within twice its own delay, which is taken from the clock edge run alone.
Setup and hold are therefore given near the loss of the value rather than at the first push-out of the delay.
The divider's MC path slows by more than a tenth well before its mode fails.
With a falling MC at tt, for example, the clock-to-Q delay is a tenth longer at 72 ps of setup, while the mode is lost only at about 37 ps.
A data edge that arrives right at the setup can therefore delay an output by up to twice its table delay.

A table's first point is searched within -100 to 150 ps and widens its bracket by doubling.
Each later point starts from a bracket predicted from the points found before it: a plane through three neighbours,
or the last step carried on along the first row or column.
Where several states race the same data edge against the clock (two for each edge of the flip-flop's D), the table holds the greatest.
At later points only the state that was greatest at the neighbouring point is searched, and every other state is run once at that value,
which it must pass, and searched upward only where it fails.

The operating point of a dynamic cell settles every floating node.
In some clock-high states of the divider a node then sits near mid-rail, and the states' leakage in the typical view reaches 33 uW and 53 uW.
This is the current of a divider that has been stopped for some microseconds, which the hold bench shows, and not the current of a running one.

All states of a cell are solved in one operating point, one copy of the cell for each state.
The copies share one Newton iteration, whose steps can pull a bistable copy into its other state, so a state lost there is solved again in a deck of its own.
At ff this keeps the flip-flops' two states with CLK low and Q low, which the shared operating point loses.
Note that the current that stands in for a state lost in both is not settled.
In the flip-flops' CLK-low states it still includes the charging of the floating stack nodes (``pd2`` and ``pd3``), which decays over microseconds.
For the flip-flop at ff with CLK, D and Q low, which the deck of its own keeps, it would be 32.3 nW against 339 pW from the operating point.
Eight of the divider's twelve states are lost in both at every corner, and their current still falls by up to 35% from one half of the last nanosecond to the next.

Run time
--------

CI prints the step ``lib``, and the characteriser prints its own wall time and worker count.
Two runs of ``.ci/run`` on a clean clone with an empty HOME, each pinned to two cores with ``taskset -c 6,7``, are set beside the estimates of the plan's CI table for two cores.
The first (2026-12-20, commit "Counters mapped by Yosys into rodivo_core, the whole prescaler in the block, Icarus count of every code, core bench at code 000") came before the count benches.
The second (2026-12-20, commit "One crossing finder for the count and MC benches, plainer design review wording") holds them, and up to three ngspice processes of another study ran on the machine beside it.
The characteriser took 703 s and 566 s on two workers for the seventeen cells at three corners.

==========================================  ===================  ====================  ==============================
step                                        plan, two cores      first run             second run, with count benches
==========================================  ===================  ====================  ==============================
packages, environment                       1 min                4 s and 43 s          5 s and 42 s
cells, views, extraction                    1 min                12 s                  10 s
characterisation, 3 corners                 13 min (19 cells)    703 s (17 cells)      566 s (17 cells)
block and Icarus count                      2 min                71 s                  57 s
own tests                                   7 min                426 s                 433 s
signoff, every check and bench              33 min               1361 s                2193 s
count benches, inside signoff               12 min                                     25 runs, 1669 s summed
cut_div_sel fault, inside signoff           3 min                                      178 s
total                                       about 57 min         2627 s                3312 s
==========================================  ===================  ====================  ==============================

A third run (2026-12-21, commit "Core block page follows the test path's new buffer and the divide-by-3/4 cell") holds the nineteen cells,
the ÷3/4 speed and MC setup benches and the hold bench under the 30% rule.
It ran on all eight cores of the machine with no other simulation beside it, so it is not comparable with the two-core runs above.

==========================================  ==============================
step                                        third run, eight cores
==========================================  ==============================
packages, environment                       4 s and 29 s
cells, views, extraction                    5 s
characterisation, 3 corners                 264 s (19 cells, 8 workers)
block and Icarus count                      57 s
own tests                                   949 s
signoff, every check and bench              1135 s
count benches, inside signoff               25 runs, 2532 s summed
cut_div_sel fault, inside signoff           167 s
total                                       2448 s
==========================================  ==============================

The own tests grew from 433 s to 949 s, of which about 7 minutes are the hold bench at ss that ``tests/test_hold_bench.py`` runs for its hand estimates,
since the bench holds a step of at most 20 ns over its 100 us to keep ngspice from stopping where a divider flips after losing its state,
and about 2 minutes are the search of the ÷3/4 cell's MC setup in ``tests/test_div34_mc.py``.
Since that run the hold test keeps only the flip-flops and the cases of rodivo_tspc_div23_1, which its hand estimates read,
and ``tests/test_hold_bench.py`` took 108 s in a pytest run of that file alone, so the next CI run's own tests are expected to be about five minutes shorter.
No two-core run has been made with these benches, and the restated CI table waits for the core in the reference's order (design review case 50).

The plan's signoff row is the sum of its rows for the drawn and model checks (11 min), the core bench (7 min), the count benches and the fault.
The own tests run the core bench twice at tt for the comparison of its rising MC margin at two frequencies, which the plan's row did not hold, and the count bench once at tt.
signoff's step holds the core bench, ten runs of the extracted block at 128 input periods.
``make signoff`` prints the count benches' share as the sum of their run times, because they run inside signoff beside the other benches.
A count run of M + 14 input periods took 47 to 104 s there and the worst-start run 125 s.

Checks of the characteriser
---------------------------

Signoff re-simulates the delays, transitions, capacitances, energies, leakage and constraints of the views (its arcs check).
The project's own tests compare the figures that signoff does not re-simulate, and one that it cannot judge.

=================================================  ==================================================================================
item                                               compared with
=================================================  ==================================================================================
inverter delay, A rising, 0.07 ns, 5 fF, tt        a deck written by hand in ``tests/test_characterize.py``, within 2% (0.6% apart)
input capacitance of the inverter's A, tt          a charge estimate from the extracted netlist and the kit's oxide and overlap
                                                   parameters, within 25% (3.94 fF against 3.24 fF)
capacitance method                                 a plain 3 fF capacitor in place of the cell, within 1%
divider and flip-flop energy of each clock edge    a running clock in a deck of its own, within a factor of 1.35 at tt, ss and ff
                                                   (``tests/test_energy_events.py``, worst 1.09 at ss and 1.07 at ff)
flip-flop leakage with CLK, D and Q low, ff        the supply after the state is held for 1 us, within a factor of 1.35
                                                   (``tests/test_leakage.py``, 339.2 pW against 374.4 pW)
corners                                            the signoff configuration and the kit's model sections (``tests/test_corners.py``)
specify blocks                                     the Liberty entries that they are taken from (``tests/test_specify.py``)
=================================================  ==================================================================================

Signoff's energy check divides the energy of both edges of an output by the number of outputs that switch in its rising edge.
The divider's rising clock edges switch two outputs from state 00 and four from states 10 and 01, so no equal share meets it on output Q,
and the item stands in ``signoff/pending`` as a tool row, with the energy test above in its place.
