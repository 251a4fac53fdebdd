PYTHON_EXE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
# The tool runs from src/ rather than from an installed package, so that a copy of the
# project (as sign-off makes for each planted fault) runs its own, patched code.
TOOL := PYTHONPATH=src $(PYTHON) -m umpire_adders.cli
SIGNOFF := signoff/umpire.toml

.PHONY: all install gds extract characterise characterise-reference compare-reference views update-views datasheets levels tour tour-carry fa-area size-chain size-chain-hampel size drc-cases test test-rules pytest signoff clean

all: views extract characterise tour datasheets

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "gdstk==1.0.2" "klayout==0.30.12" "pytest==9.2.0" \
		"docutils==0.19" "matplotlib==3.10.8" "contourpy==1.3.3" "cycler==0.12.1" "fonttools==4.69.1" \
		"kiwisolver==1.5.1" "numpy==2.4.6" "packaging==26.4" "pillow==13.0.0" "pyparsing==3.3.2" \
		"python-dateutil==2.9.0.post0" "six==1.17.0"
	touch $@

# cells to draw, every one when empty
CELLS ?=

gds: install
	$(TOOL) draw --out build/gds $(CELLS)

extract: gds
	$(TOOL) extract

# Liberty is written again only when a netlist or the code that simulates it has changed.
# The extract step leaves an unchanged netlist's time untouched.
LIBS := build/lib/umpire_adders_tt_1p20V_25C.lib build/lib/umpire_adders_ss_1p08V_125C.lib
CHARACTERISER := $(addprefix src/umpire_adders/,characterise.py measure.py spice.py liberty.py cells.py)

characterise: extract
	$(MAKE) --no-print-directory $(LIBS)

$(LIBS) &: $(wildcard build/extracted/*.spice) $(CHARACTERISER) signoff/umpire.limits.toml $(wildcard views/lef/*.lef)
	$(TOOL) characterise

# The fine-step reference: every step ten times finer than the fixed step, outside CI. It writes
# build/reference/lib, which `make compare-reference` holds the libraries of build/lib to.
REFERENCE_JOBS ?=

characterise-reference: extract
	$(TOOL) characterise --settings reference --char build/reference/char --out build/reference/lib \
		$(if $(REFERENCE_JOBS),--jobs $(REFERENCE_JOBS))

compare-reference: install
	$(TOOL) compare-reference --report runs/reference_comparison.txt

# The Verilog models take their specify delays from the committed typical Liberty.
views: gds
	$(TOOL) views

update-views: views characterise
	cp build/lef/*.lef views/lef/
	mkdir -p views/lib
	cp build/lib/*.lib views/lib/
	$(TOOL) verilog
	cp build/verilog/*.v views/verilog/
	$(MAKE) --no-print-directory datasheets
	mkdir -p doc/cells
	cp build/datasheets/cells/* doc/cells/

# One page for every cell of the library, from the committed views, the built GDS and the committed levels
# tables, written to build/datasheets/cells and rendered to HTML in build/datasheets/html. It never simulates.
datasheets: extract
	$(TOOL) datasheet --out build/datasheets/cells --html build/datasheets/html

# The levels of Q, thresholds, margins and currents of each GLA cell at every point of its rows, from its
# extracted netlist, into runs/levels_CELL.csv, which the datasheets read.
levels: extract
	$(TOOL) levels

# The tour block is routed again only when a cell's GDS, LEF or Liberty, or the block itself, has changed.
# The draw step leaves an unchanged GDS untouched, so a second make finds the route up to date.
TOUR := build/tour/6_final.odb

tour: gds
	$(MAKE) --no-print-directory $(TOUR)

$(TOUR): $(wildcard build/gds/*.gds views/lef/*.lef views/lib/*.lib blocks/tour.v blocks/tour/*)
	$(TOOL) tour

# CHAINS picks the tour block's chains (adder, mirror, hampel), every one when unset.
tour-carry: tour
	openroad -no_init -no_splash -exit blocks/tour_carry.tcl

fa-area:
	bash blocks/fa_bit/run.sh

# The width search of the static adder on its carry chain, from the first guess of its widths. It
# prints the chosen widths and the next best ones and writes cells/um_fa_mirror_1.sizing.csv, but
# leaves the schematic as it is.
size-chain: install
	$(TOOL) size-chain um_fa_mirror_1 --start cells/um_fa_mirror_1.start.cdl

# The same search for the Hampel adder, which writes cells/um_fa_hampel_1.sizing.csv.
size-chain-hampel: install
	$(TOOL) size-chain um_fa_hampel_1 --start cells/um_fa_hampel_1.start.cdl

# The sizing loop of the adder's ganged stage and decoders on extracted netlists, from the first guess in
# cells/um_fa_gla_1.start.cdl. It writes runs/gla_sizing.csv and leaves the schematic as it is; SIZE_FLAGS=--write
# also writes the chosen sizes into cells/um_fa_gla_1.cdl and the INV_f fault patches again.
size: install
	$(TOOL) size um_fa_gla_1 $(SIZE_FLAGS)

# The generators drawn at the sizes of tests/cases/drc/sizes.toml, checked by the kit's DRC alone.
drc-cases: install
	$(TOOL) draw-cases
	signoff run signoff/cases.toml --only drc

test: all pytest drc-cases signoff

pytest: install
	PYTHONPATH=src $(PYTHON) -m pytest -q

test-rules: install
	PYTHONPATH=src $(PYTHON) -m pytest -q tests/test_rules.py

signoff:
	signoff run $(SIGNOFF)

clean:
	rm -rf build
