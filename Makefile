PYTHON ?= python3
CELL ?= palmo_cell
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python3
CROSSINGS := signoff/$(CELL)_crossings.toml
BENCH ?= pwm
CORNERS ?= ss_cold
JOBS ?= 1

ifeq ($(BENCH),startup)
override SCHEMATIC := 1
RUN_CORNERS = tt $(filter-out tt,$(CORNERS))
else
RUN_CORNERS = $(CORNERS)
endif
comma := ,
CROSSING_CORNERS = $(subst $() ,$(comma),$(strip $(RUN_CORNERS)))

# signoff's post scripts call python3 from the project root, so the environment comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cell schematic test check-guard signoff step-cap inject crossings clean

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
# nfet loads, the ramp's low-threshold reset and RATE switches, the steering follower's low-threshold n and p
# devices, each line buffer's low-threshold n loads and its low-threshold p pair and tail mirror, the copy
# detector's low-threshold mirror, and the copy switch's p half and dummy, whose ring ties their own n-well to LN,
# each in its own ring
check-guard: venv
	$(VENV_PYTHON) -m bloom_ladder.guard build/gds/$(CELL).gds --cell $(CELL) --rings 20

signoff: venv
	signoff run signoff/$(CELL).toml

# runs outside CI, recorded in doc/runtime.rst and doc/design_review.rst
step-cap: venv
	$(VENV_PYTHON) -m bloom_ladder.stepcap --bench kgain --corner tt

inject: schematic
	$(VENV_PYTHON) -m bloom_ladder.inject decks
	signoff sim $(CROSSINGS) inject_plus inject_minus --corner tt --schematic --samples 0 -j $(JOBS) \
		--out build/inject || { echo "INJECTION FAIL"; exit 1; }
	$(VENV_PYTHON) -m bloom_ladder.inject verdict build/inject --corner tt

# one bench at crossings: make crossings BENCH=pwm CORNERS="ss_cold ss_rc_low", on the extracted netlist unless
# SCHEMATIC=1; start-up reads a device current, so it runs on the schematic, beside tt for its share of the nominal;
# signoff sim prints 30 figures of a run, so every figure is then read from the run's logs
crossings: $(if $(SCHEMATIC),schematic,cell)
	$(VENV_PYTHON) -m bloom_ladder.crossings decks
	signoff sim $(CROSSINGS) $(BENCH) --corner $(CROSSING_CORNERS) $(if $(SCHEMATIC),--schematic) --samples 0 \
		-j $(JOBS) --out build/crossings/$(BENCH); status=$$?; \
		$(VENV_PYTHON) -m bloom_ladder.crossings figures build/crossings/$(BENCH) $(BENCH) && exit $$status

clean:
	rm -rf build
