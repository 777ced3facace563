# bench-eye: every target makes the virtual environment first when it is missing.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk

.PHONY: setup test hand design layout views datasheet yield bench faults refs clean

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "bench-eye needs Python 3.11 or newer"'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# the tests: short form of every check, planted faults included
test: $(STAMP)
	$(PY) -m pytest -q tests

# Release 1a: the five lecture relations against ngspice, full form
hand: $(STAMP)
	$(PY) -m bencheye.hand --profile full --markdown reports/hand.md

# Release 1b: the CTLE sized from hand analysis (prints sizes and predicted margins)
design: $(STAMP)
	$(PY) -m bencheye.design

# Release 3a: the layout drawn in Magic (build/layout): DRC with drc(full) over the flattened
# hierarchy, LVS in Netgen against the xschem netlist, R+C extraction, and the KLayout guard-ring
# check around the input pair; fails unless DRC 0, LVS clean and the ring is there
layout: $(STAMP)
	$(PY) -m bencheye.layout

# Release 3b: the hand-over views regenerated from the layout (designs/ctle/views/ctle_top.lef,
# designs/ctle/ctle_top.sym, the Verilog-A model's fit designs/ctle/views/ctle_va.lib) and the model
# checked against the extracted netlist at tt, ss and ff
views: $(STAMP)
	$(PY) -m bencheye.views

# the main job: the CTLE datasheet over 45 PVT conditions and mismatch (build/ctle/datasheet.csv,
# bode.png, mc_histograms.png; committed designs/ctle/datasheet.md), then the layout extracted and
# re-run at tt, ss and ff (post-layout columns; committed reports/signoff.md)
datasheet: $(STAMP)
	$(PY) -m bencheye.ctle --markdown designs/ctle/datasheet.md --signoff reports/signoff.md

# the Monte Carlo at 500 samples (nominal and the two worst corners): yield per row and over every row
yield: $(STAMP)
	$(PY) -m bencheye.ctle --samples 500 --build build/yield

# the corner engine against one ngspice process per condition (wall time, model loads, ratio)
bench: $(STAMP)
	$(PY) -m bencheye.bench

# every planted fault (four on a copy of the netlist, four on a copy of the layout); fails unless
# all are caught (build/reports/faults.csv)
faults: $(STAMP)
	$(PY) -m bencheye.faults

# the lecture texts the hand analysis follows, copied unchanged
refs:
	mkdir -p docs/refs
	cp -r ../shared/refs/. docs/refs/

clean:
	rm -rf build
