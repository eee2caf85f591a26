PYTHON ?= python3
CELL ?= palmo_cell

.PHONY: all setup cell schematic test check-guard signoff step-cap inject clean

all: cell

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# schematic, netlist, bench decks and layout of the cell, under build/
cell: setup
	$(PYTHON) -m bloom_ladder.cli cell $(CELL)

schematic: setup
	$(PYTHON) -m bloom_ladder.cli cell $(CELL) --no-layout

test: setup
	$(PYTHON) -m pytest -q

# four comparator input pairs, five groups of low-threshold pfet mirrors and the two comparators' low-threshold
# nfet loads, each in its own ring
check-guard:
	$(PYTHON) -m bloom_ladder.guard build/gds/$(CELL).gds --cell $(CELL) --rings 11

signoff:
	signoff run signoff/$(CELL).toml

# runs outside CI, recorded in doc/runtime.rst and doc/design_review.rst
step-cap:
	$(PYTHON) -m bloom_ladder.stepcap --bench kgain --corner tt

inject:
	$(PYTHON) -m bloom_ladder.inject --corner tt

clean:
	rm -rf build
