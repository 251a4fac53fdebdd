PYTHON_EXE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
# The tool runs from src/ rather than from an installed package, so that a copy of the
# project (as sign-off makes for each planted fault) runs its own, patched code.
TOOL := PYTHONPATH=src $(PYTHON) -m umpire_adders.cli
SIGNOFF := signoff/umpire.toml

.PHONY: all install gds extract views update-views tour test test-rules pytest signoff clean

all: views extract tour

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "gdstk==1.0.2" "klayout>=0.30" "pytest==9.2.0"
	touch $@

gds: install
	$(TOOL) draw --out build/gds

extract: gds
	$(TOOL) extract

views: gds
	$(TOOL) views

update-views: views
	cp build/lef/*.lef views/lef/
	cp build/verilog/*.v views/verilog/

# The tour block is routed again only when a cell's GDS or view, or the block itself, has changed.
# The draw step leaves an unchanged GDS untouched, so a second make finds the route up to date.
TOUR := build/tour/6_final.odb

tour: gds
	$(MAKE) --no-print-directory $(TOUR)

$(TOUR): $(wildcard build/gds/*.gds views/lef/*.lef views/verilog/*.v blocks/tour.v blocks/tour/*)
	$(TOOL) tour

test: all pytest signoff

pytest: install
	PYTHONPATH=src $(PYTHON) -m pytest -q

test-rules: install
	PYTHONPATH=src $(PYTHON) -m pytest -q tests/test_rules.py

signoff:
	signoff run $(SIGNOFF)

clean:
	rm -rf build
