# rodivo

rodivo is a library of true single-phase clock (TSPC) divider cells for the IHP SG13G2 process,
with the 59 to 64 integer-N prescaler built from them.
The cells are generated in Python on a 5.04 um template of the library's own, with guard-ringed rows.
The layout is drawn with klayout.db from the rule values of the PDKMaster technology in c4m-pdk-ihpsg13g2,
because c4m-flexcell cannot draw on this template (doc/template.rst).

## Set-up

The project needs the machine's `signoff` command, ngspice, Magic, Netgen and KLayout, and the
IHP SG13G2 kit under `$PDK_ROOT`. Python packages are pinned in `pyproject.toml` and installed into
`.venv` by the Makefile.

    make         # builds the cells and views, then runs signoff run signoff/rodivo.toml
    make test    # everything CI runs: the cells, the unit tests and signoff run whole

Only `SIGNOFF PASS` is signed off. Items not met yet stand in `signoff/pending` with their reasons,
and `.ci/run` prints that list at its end.

## Other targets

| target | what it does |
| --- | --- |
| `make views` | copies the LEF views just built into `lef/`, where signoff compares them with the next build |
| `make doc` | redraws the template picture in `doc/` |
| `make div23-fmax` | runs the divider bench at a list of frequencies outside CI, for the cell's highest frequency |

## Layout of the repository

| folder | content |
| --- | --- |
| rodivo/ | template, layout generator, cell descriptions, LEF writer |
| cells/ | schematic netlists, written from each cell's circuit |
| lef/, verilog/ | LEF views (copied from the build by `make views`) and functional Verilog models |
| benches/ | ngspice benches of the project's own, run by signoff |
| signoff/ | signoff configuration, the locked limits, the pending list |
| tests/ | unit tests, with their inputs in tests/cases |
| doc/ | reference manual |
