# bench-eye: every target makes the virtual environment first when it is missing.
# BLOCK=<name> (a folder under designs/) or BLOCK=<path to a block folder> runs one block; without
# it, datasheet, test, faults, layout, views and yield run every block.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk
BLOCK  ?=
GAPS   ?= gaps.csv
ONE    := $(if $(BLOCK),--block $(BLOCK),)

.PHONY: setup test hand design layout views datasheet link yield bench faults gaps release refs clean

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "bench-eye needs Python 3.11 or newer"'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# the tests: the engine's (tests/) and every block's own (designs/<block>/tests), short form, planted
# faults included; BLOCK=<name> runs that block's tests only. TEST_WORKERS test files run at once
# (pytest-xdist, a file's tests in one worker, so that a module's simulations are made once): while one
# file waits on its last long deck, another keeps the other core busy
TEST_WORKERS ?= 2
test: $(STAMP)
	$(PY) -m pytest -q --durations=15 -n $(TEST_WORKERS) --dist loadfile $(if $(BLOCK),$(if $(wildcard designs/$(BLOCK)),designs/$(BLOCK),$(BLOCK))/tests,tests designs)

# the five lecture relations (Enz, "Basic Building Blocks") against ngspice, full form
hand: $(STAMP)
	$(PY) -m bencheye.hand --profile full --markdown reports/hand.md

# a block sized from hand analysis (prints sizes and predicted margins); BLOCK=ctle (default) or cml_driver
design: $(STAMP)
	$(PY) designs/$(or $(BLOCK),ctle)/design.py

# the layout drawn in Magic (build/<block>/layout): DRC with drc(full) over the flattened hierarchy,
# LVS in Netgen against the xschem netlist, R+C extraction, the KLayout guard-ring check
layout: $(STAMP)
	$(PY) -m bencheye.layout $(ONE)

# the hand-over views regenerated from the layout (LEF, symbol, behavioural model fit) and checked
views: $(STAMP)
	$(PY) -m bencheye.views $(ONE)

# the main job: each block's datasheet over its full plan (build/<block>/datasheet.csv and plots;
# committed designs/<block>/datasheet.md and signoff.md), the layout extracted and re-run; every
# failing row must be in gaps.csv and every row there must still fail
datasheet: $(STAMP)
	$(PY) -m bencheye.datasheet $(ONE) --gaps $(GAPS)

# the link (designs/link): the CML driver, the kit's channel and the CTLE in one deck, PRBS7 at 1 Gb/s,
# at typical and the extreme crossed corners: designs/link/datasheet.md, eyes.png in build/link/
link: $(STAMP)
	$(PY) -m bencheye.datasheet --block link --gaps $(GAPS)

# the Monte Carlo at the specification's count (run.YIELD_SAMPLES, 500 samples at the nominal and the worst
# corners): yield per row and over every row
yield: $(STAMP)
	$(PY) -m bencheye.datasheet $(ONE) --yield --no-commit --no-post --gaps $(GAPS) \
	  $(if $(BLOCK),--build build/yield/$(notdir $(BLOCK)),--build-root build/yield)

# the engine against one combined-library ngspice process per condition, and against itself on the
# combined library (wall time, processes, ratios)
bench: $(STAMP)
	$(PY) -m bencheye.bench $(ONE)

# every planted fault (netlist and layout copies, from each block's table of faults); fails unless
# all are caught (build/reports/faults.csv)
faults: $(STAMP)
	$(PY) -m bencheye.faults $(ONE)

# the figures not yet met
gaps: $(STAMP)
	$(PY) -m bencheye.gaps --gaps $(GAPS)

# refuses while gaps.csv holds a row; otherwise writes releases/<VERSION>.md from the datasheets and tags
release: $(STAMP)
	$(PY) -m bencheye.release --version "$(VERSION)"

# the lecture texts the hand analysis follows and the specification every block is held to, copied
# unchanged from ../shared (docs/refs, docs/specification); .ci/run fails while a copy differs
SHARED ?= ../shared
refs:
	rm -rf docs/refs docs/specification
	mkdir -p docs/refs docs/specification
	cp -r $(SHARED)/refs/. docs/refs/
	cp -r $(SHARED)/specification/. docs/specification/
	chmod -R u+w docs/refs docs/specification

clean:
	rm -rf build
