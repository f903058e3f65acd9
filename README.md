# rodivo

rodivo is a library of true single-phase clock (TSPC) divider cells for the IHP SG13G2 process,
with the 59 to 64 integer-N prescaler built from them.
The cells are generated in Python on a 5.04 um template of the library's own, with guard-ringed rows.
The layout is drawn with klayout.db from the rule values of the PDKMaster technology in c4m-pdk-ihpsg13g2,
because c4m-flexcell cannot draw on this template (see the Template chapter of the reference manual).

## Set-up

The project needs the machine's `signoff` command, ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are pinned in `pyproject.toml` and installed into
`.venv` by the Makefile.

    make         # builds the cells and views, then runs signoff run signoff/rodivo.toml
    make test    # everything CI runs: the cells, their characterisation, the core block, the Icarus count, the unit tests and signoff run whole

Only `SIGNOFF PASS` is signed off. Items not met yet stand in `signoff/pending` with their reasons,
and `.ci/run` prints that list at its end.

## Other targets

| target | what it does |
| --- | --- |
| `make lib` | characterises the cells in ngspice at tt, ss and ff and writes their Liberty views into `build/lib/` |
| `make verilog` | writes the specify blocks of the Verilog models from the typical Liberty into `build/verilog/` |
| `make block` | builds the flow platform with the library's cells, places and routes rodivo_core with OpenROAD-flow-scripts into `build/block/`, converts its post-route netlist into its schematic, and prints the flow time and the block's worst slack at tt, ss and ff |
| `make icarus` | counts the prescaler's ratio for every code in Icarus on the post-route netlist, from 17 deposited power-up states each, and prints one line a code |
| `make access` | writes the pin access report of the LEF views just built into `build/access/`, which signoff compares with `doc/pin_access.rst` |
| `make views` | copies the LEF, Liberty and Verilog views and the pin access report just built into `lef/`, `lib/`, `verilog/` and `doc/`, where signoff compares them with the next build |
| `make doc` | redraws the template and core block pictures in `doc/` |
| `make div23-fmax` | runs the divider bench at a list of frequencies outside CI, for the cell's highest frequency |
| `make div23_4-fmax` | the same for the divider with CKO at ss |
| `make div34-fmax` | runs the divide-by-3/4 bench, clocked through the core's input buffer, at ss from 3.000 to 3.700 GHz in 25 MHz steps outside CI, and prints the highest step below which every step counts right |
| `make div23_4-buffer-fmax` | the same for rodivo_tspc_div23_4 on that bench's input buffer and CKO load |
| `make core-sim` | runs the core bench on the routed block at every corner at 2.95, 3.20 and 3.52 GHz, outside CI, and prints its figures |
| `make count-sim` | runs the count bench on the routed block at every corner at each row's code and frequency, outside CI, and prints m, the div_sel margins and the supply current |

## Layout of the repository

| folder | content |
| --- | --- |
| rodivo/ | template, layout generator, cell descriptions, LEF writer, characteriser (`rodivo/characterize`), flow platform overlay, block schematic converter, pin access report |
| block/core/ | structural and register-level Verilog of rodivo_core, the counters' RTL and its Yosys mapping script, the constraints, flow configuration and the placement script of the 7/8 core |
| platform/ | the files that the overlay puts over the kit's flow platform |
| cells/ | schematic netlists, written from each cell's circuit |
| lef/, lib/, verilog/ | LEF and Liberty views and Verilog models with their specify blocks, copied from the build by `make views` |
| benches/ | ngspice benches of the project's own, run by signoff |
| signoff/ | signoff configuration, the locked limits, the pending list |
| tests/ | unit tests, with their inputs in tests/cases and deliberate test bugs in tests/faults |
| doc/ | reference manual |
