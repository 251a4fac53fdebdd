# umpire-adders

umpire-adders is a cell library for IHP SG13G2 and the Python tool that builds it. Each cell is drawn with gdstk from one rule table, extracted, and abstracted to LEF, with a Verilog model written from its function. The library asks whether the quaternary ganged-logic adder of Schultz and Smith ("A CMOS Binary Adder Using a Quaternary Ganged-Logic Internal Node") earns a place in sg13g2_stdcell rows at 1.2 V, against static full adders drawn to the same rules.

## Commands

    make          # the main job: set-up, then draw, extract, characterise and abstract every cell, route the tour block and build the datasheets
    make test     # the tests: pytest, the kit's DRC on the generators' size cases, then the sign-off run

The Makefile runs the project's command, `umpire-adders` (declared in pyproject.toml, run from `src/` as `python -m umpire_adders.cli`), whose subcommands follow the flow: `draw`, `extract`, `characterise` (ngspice on the extracted netlists, then Liberty at tt and ss), `views` (or `lef` and `verilog` alone), `tour`, `datasheet`, which writes the one-page datasheet of every cell from the committed views, the built GDS and the committed levels tables into `build/datasheets` and renders it to HTML (`make datasheets`), `levels`, which tabulates the levels bench of each GLA cell at every point of its rows into `runs/levels_CELL.csv` (`make levels`), `cost`, which times one arc of um_fa_gla_1 with the fixed step that the library used before and with its adaptive step and prints their ratio, `compare-reference`, which holds every delay, slew, energy and capacitance of the libraries to those of the fine-step reference that `make characterise-reference` writes outside CI (`make compare-reference` writes `runs/reference_comparison.txt`), `rules`, which holds the rule table to the kit's DRC deck, `size-chain`, the width search of a static adder on an eight-bit ripple chain (`make size-chain` for the mirror adder and `make size-chain-hampel` for the Hampel adder), `input-caps`, which tabulates the input capacitance of the three full adders from the committed typical Liberty with each pin's ratio to the Hampel adder's, `size`, the sizing loop of the GLA adder on extracted netlists over temperature, supply and mismatch, which writes `runs/gla_sizing.csv` (`make size`, about twenty minutes on eight cores, and `make size SIZE_FLAGS=--write` to write the chosen sizes into the schematic), and `draw-cases`, which draws the generators at the sizes of `tests/cases/drc/sizes.toml` for `signoff/cases.toml`. `make fa-area` synthesises one full-adder bit to sg13g2_stdcell alone and writes its area, carry delay from OpenSTA and input capacitance to `runs/fa_bit.csv`, and `make tour-carry` reports the carry delay a bit of each adder chain in the routed tour block.

Both commands do all their own set-up on a fresh machine. `make` creates a Python environment in `.venv` (gdstk, klayout, pytest, docutils and matplotlib, at pinned versions) from `$PYTHON_EXE`, or from `python3` where that is not set. `make update-views` copies the LEF and Liberty views just built into `views/`, where they are committed, writes the Verilog models again from the typical Liberty, because their specify delays come from its tables, and copies the datasheets built from those views into `doc/cells`.

## Tools

The machine must carry the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, netgen, ngspice, Yosys, OpenROAD and Icarus Verilog. The project also needs `signoff`, the sign-off command of the workplace, which judges what the project has built and builds nothing itself. `make test` runs `signoff run signoff/cases.toml --only drc`, which judges the size cases alone and must end in `SIGNOFF PARTIAL` with its drc passed, and then ends with `signoff run signoff/umpire.toml`, whose last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `.ci/run` prints.

## Cells

| cell (each name links its datasheet) | function | state |
|---|---|---|
| [um_fa_gla_1](doc/cells/um_fa_gla_1.rst) | S = A ^ B ^ CI, CO = maj(A, B, CI) from a ganged node, the study's subject | drawn, LEF, Liberty at tt and ss (the ss library does not bound its delay at -40 C), Verilog with specify delays, routed in the tour block; sized by its sizing loop on extracted netlists (`make size`, doc/gla_sizing.rst), in 50 sites, with INV_d's NMOS as two devices in series; the gla_levels bench finds every binding gla_ row met at tt and ss, at -40 C and 125 C, with the supply 5% low and high, and in mismatch at tt and, by the project's own rows, at ss at -40 C and 125 C; drawn clean at nineteen further sizes over the sizing loop's range (`make drc-cases`) |
| [um_fa_mirror_1](doc/cells/um_fa_mirror_1.rst) | S = A ^ B ^ CI, CO = maj(A, B, CI), the static 28-transistor mirror adder, sized for its carry | drawn in 17 sites, LEF, Liberty at tt and ss, Verilog with specify delays, routed in the tour block; drawn clean at five further sizes of its width search (`make drc-cases`) |
| [um_fa_hampel_1](doc/cells/um_fa_hampel_1.rst) | S = A ^ B ^ CI, CO = maj(A, B, CI), the static 28-transistor complementary adder that the paper compares with its own, sized for its carry | drawn in 19 sites, LEF, Liberty at tt and ss, Verilog with specify delays, routed in the tour block; drawn clean at five further sizes of its width search (`make drc-cases`) |
| [um_maj3_gla_1](doc/cells/um_maj3_gla_1.rst) | X = maj(A, B, C) from a ganged node | drawn, LEF, Liberty at tt and ss, Verilog with specify delays, routed in the tour block; the maj3_levels bench finds every maj3_gla_ row met |

Every cell of the plan that is not built yet has a `plan:` row in `signoff/pending`.

## Repository

| path | content |
|---|---|
| rules/sg13g2.toml | the rule table, the row template and the GDS layers |
| cells/ | written schematics, the source of every device size, the first guesses where the sizing searches start, and the tables of widths that the static adders' width searches tried |
| runs/ | the table of trials of the GLA adder's sizing loop, written by `make size`, the comparison of the libraries with the fine-step reference, written by `make compare-reference`, the levels tables of the GLA cells, written by `make levels`, and the figures of the sg13g2_stdcell full-adder bit, written by `make fa-area` |
| src/umpire_adders/ | rules, template, layout primitives, generators, LEF, Liberty and Verilog writers, characteriser, benches, the sizing loop and its pre-screen, the schematic topology check, the input-capacitance table, command line |
| views/lef, views/lib, views/verilog | committed views, each naming its generator |
| blocks/ | the tour block and its flow configuration, its carry-delay script, and the one-bit full adder that Yosys maps to sg13g2_stdcell alone |
| signoff/ | the sign-off configuration, the locked specification and the pending list, and the configuration that checks the generators' size cases with the kit's DRC |
| doc/ | the datasheets (doc/cells, one page a cell, written by `make update-views`), the cells, the row template, the rule table, characterisation, the ganged-node levels, the GLA adder's sizing, the tour block, the datasheets' generator, the design review table and the CI budget |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
