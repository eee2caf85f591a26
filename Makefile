PYTHON ?= python3
CELL ?= palmo_cell
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python3

# signoff's post scripts call python3 from the project root, so the environment comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cell schematic test check-guard signoff step-cap inject clean

all: cell

# the pinned packages of pyproject.toml in a private environment, made once; the project runs from its root
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
		{ echo "make: $(PYTHON) is older than Python 3.11"; exit 1; }
	test -x $(VENV_PYTHON) || $(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check $$($(VENV_PYTHON) -c 'import tomllib; \
		project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
		print(*project["dependencies"], *project["optional-dependencies"]["test"])')
	touch $@

# schematic, netlist, bench decks and layout of the cell, under build/
cell: venv
	$(VENV_PYTHON) -m bloom_ladder.cli cell $(CELL)

schematic: venv
	$(VENV_PYTHON) -m bloom_ladder.cli cell $(CELL) --no-layout

test: venv
	$(VENV_PYTHON) -m pytest -q

# four comparator input pairs, five groups of low-threshold pfet mirrors, the two comparators' low-threshold
# nfet loads and the ramp's low-threshold reset and RATE switches, each in its own ring
check-guard: venv
	$(VENV_PYTHON) -m bloom_ladder.guard build/gds/$(CELL).gds --cell $(CELL) --rings 12

signoff: venv
	signoff run signoff/$(CELL).toml

# runs outside CI, recorded in doc/runtime.rst and doc/design_review.rst
step-cap: venv
	$(VENV_PYTHON) -m bloom_ladder.stepcap --bench kgain --corner tt

inject: venv
	$(VENV_PYTHON) -m bloom_ladder.inject --corner tt

clean:
	rm -rf build
