# Edder: make setup, make cells, make check
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: setup cells views test signoff check study-xor clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# GDS, CDL and LEF of every row of the topology table, into build/
cells: setup
	$(PYTHON) -m edder cells

# copy the rebuilt CDL and LEF over the committed views, for a commit
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

test:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/edder.toml

# the whole sign-off: what CI runs
check:
	@scripts/timed setup $(MAKE) --no-print-directory setup
	@scripts/timed cells $(PYTHON) -m edder cells
	@scripts/timed test $(MAKE) --no-print-directory test
	@scripts/timed signoff $(MAKE) --no-print-directory signoff

study-xor:
	$(PYTHON) study/xor/run.py

clean:
	rm -rf build
