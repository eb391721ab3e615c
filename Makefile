# Edder: make setup, make cells, make check
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: setup cells search views pin-access test signoff reference check study-xor clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# GDS, CDL and LEF of every row of the topology table, into build/, routed from cells/routing.toml
cells: setup
	$(PYTHON) -m edder cells

# search every cell's routing again and rewrite cells/routing.toml (one cell: python3 -m edder cells --search NAME)
search: setup
	$(PYTHON) -m edder cells --search

# copy the rebuilt CDL and LEF over the committed views, for a commit
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

# every pin of every built cell through OpenROAD's pin access, in four orientations
pin-access:
	$(PYTHON) pin_access/run.py

test:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/edder.toml

# a fixed run whose wall time scales CI times between machines: FA_1's specification bench, typical corner
reference:
	$(SIGNOFF) sim signoff/edder.toml fa_1 --corner typ_1p20V_25C --schematic

# the whole sign-off: what CI runs
check:
	@scripts/timed setup $(MAKE) --no-print-directory setup
	@scripts/timed cells $(PYTHON) -m edder cells
	@scripts/timed pin-access $(MAKE) --no-print-directory pin-access
	@scripts/timed test $(MAKE) --no-print-directory test
	@scripts/timed signoff $(MAKE) --no-print-directory signoff

study-xor:
	$(PYTHON) study/xor/run.py

clean:
	rm -rf build
