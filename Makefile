PYTHON_EXE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
TOOL := PYTHONPATH=src $(PYTHON) -m umpire_adders.cli
SIGNOFF := signoff/umpire.toml

.PHONY: all install gds extract lef verilog views update-views tour test test-rules pytest signoff clean

all: views extract tour

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "gdstk==1.0.2" "klayout>=0.30" "pytest==9.2.0"
	touch $@

gds: install
	$(TOOL) draw --out build/gds

extract: gds
	signoff extract $(SIGNOFF)

lef: gds
	$(TOOL) lef --gds build/gds --out build/lef

verilog: install
	$(TOOL) verilog --out build/verilog

views: lef verilog

update-views: views
	cp build/lef/*.lef views/lef/
	cp build/verilog/*.v views/verilog/

# The tour block is routed again only when a cell's GDS or view, or the block itself, has changed.
# The draw step leaves an unchanged GDS untouched, so a second make finds the route up to date.
TOUR := build/tour/6_final.odb

tour: gds
	$(MAKE) --no-print-directory $(TOUR)

$(TOUR): $(wildcard build/gds/*.gds views/lef/*.lef views/verilog/*.v blocks/tour.v blocks/tour/*)
	bash blocks/tour/run.sh

test: all pytest signoff

pytest: install
	PYTHONPATH=src $(PYTHON) -m pytest -q

test-rules: install
	PYTHONPATH=src $(PYTHON) -m pytest -q tests/test_rules.py

signoff:
	signoff run $(SIGNOFF)

clean:
	rm -rf build
