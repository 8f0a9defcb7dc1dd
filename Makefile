SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

export PDK_ROOT ?= /opt/pdk
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(basename $(notdir $(CONFIGS)))

.PHONY: all build test signoff doc picture crossings mc drawtime fullbenches $(addprefix signoff-,$(BLOCKS))

all: signoff

# Python 3.11 where it is installed, else the first python3 on PATH
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)

$(PYTHON): pyproject.toml
	@$(BASE_PYTHON) -c 'import sys; sys.version_info[:2] == (3, 11) or print("note: python3.11 is not installed;", \
	  "the venv is made with Python", sys.version.split()[0])'
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $(PYTHON)

# BUILD
build: $(PYTHON)
	$(PYTHON) -m laven.build --out build

# TESTS, with the finger counts and the rule measurements on every built cell, and the finger
# counts, centroids and balance of every amplifier group drawn alone against the sizing table
test: build
	signoff extract signoff/laven_mos.toml --out build/extract/laven_mos > build/extract.txt
	signoff extract signoff/laven_cells.toml --out build/extract/laven_cells >> build/extract.txt
	$(PYTHON) cells/laven_opamp/laven_opamp.py
	signoff extract build/layout/laven_opamp.toml --out build/extract/laven_opamp --to build/extracted >> build/extract.txt
	rm -rf build/groups
	$(PYTHON) cells/laven_opamp/groups.py --out build/groups
	signoff extract build/groups/groups.toml --out build/extract/groups --to build/groups/extracted >> build/extract.txt
	$(PYTHON) -m laven.checks
	$(PYTHON) -m laven.checks --only-fingers --groups --gds build/groups/gds --extracted build/groups/extracted \
	  --netlists build/groups/netlist
	$(PYTHON) -m pytest -q

# SIGNOFF, one run a configuration, started together
signoff: build
	$(MAKE) --no-print-directory -j $(words $(BLOCKS)) $(addprefix signoff-,$(BLOCKS))

$(addprefix signoff-,$(BLOCKS)): signoff-%:
	mkdir -p build/logs
	TIMEFORMAT='signoff $*: %U s user, %S s system, %R s wall'; \
	time (signoff run signoff/$*.toml | tee build/logs/signoff-$*.txt)

# STUDIES outside CI: the primitives' benches on their extracted cells at five crossings, the
# amplifier's on its schematic at every crossing, and the spreads of its Monte Carlo samples.
# Every crossings run goes ahead when an earlier one fails, and the target fails after them.
SAMPLES ?= 300
crossings: build
	status=0; \
	$(PYTHON) -m laven.crossings --config signoff/laven_mos.toml --range short --benches grid \
	  --target doc/mos_grid.md || status=1; \
	$(PYTHON) -m laven.crossings --config signoff/laven_cells.toml --range short --benches mirror,rppd,cmim \
	  --target doc/primitives.md || status=1; \
	$(PYTHON) -m laven.crossings --config signoff/laven_opamp.toml --range full --schematic \
	  --voltages loop,swing,startup --target doc/opamp_design.md || status=1; \
	exit $$status

mc: build
	$(PYTHON) -m laven.montecarlo --config signoff/laven_opamp.toml --samples $(SAMPLES) --schematic \
	  --target doc/opamp_design.md

# FULL FORMS of the gm and ripple benches beside the short forms that CI runs, each form timed on its
# own, on the schematic and, once the configuration names a layout, on the extracted netlist (outside CI)
FULL_CORNERS ?= tt
fullbenches: build
	mkdir -p build/logs
	netlists=schematic; \
	if $(PYTHON) -c 'import sys, tomllib; \
	  sys.exit(not tomllib.load(open("signoff/laven_opamp.toml", "rb"))["library"]["layout"])'; then \
	  netlists="schematic extracted"; \
	fi; \
	for netlist in $$netlists; do \
	  for form in short full; do \
	    benches="gm ripple"; [ $$form = short ] || benches="gm_full ripple_full"; \
	    flag=--schematic; [ $$netlist = schematic ] || flag=; \
	    TIMEFORMAT="$$form forms on the $$netlist: %U s user, %S s system, %R s wall"; \
	    time signoff sim signoff/laven_opamp.toml $$benches $$flag --corner $(FULL_CORNERS) -j 2 \
	      --out build/fullbenches/$$netlist-$$form; \
	  done; \
	done 2>&1 | tee build/logs/fullbenches.txt

# DRAW TIME of the amplifier groups, and of the size grid against the kit's PCells, outside CI
drawtime: $(PYTHON)
	$(PYTHON) doc/draw_time.py --command 'make drawtime'

# DOCUMENTS, typed from the last signoff run
doc: $(PYTHON)
	$(PYTHON) doc/mos_grid.py
	$(PYTHON) doc/gamma_table.py
	signoff extract signoff/laven_mos.toml --out build/extract/gate_resistance $$($(PYTHON) doc/gate_resistance.py --cells)
	$(PYTHON) doc/gate_resistance.py
	$(PYTHON) doc/mos_peer.py
	$(PYTHON) doc/primitives.py
	$(PYTHON) doc/opamp_design.py
	$(PYTHON) doc/layout_picture.py build/gds/laven_opamp.gds doc/pictures/laven_opamp.png
	xschem -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --svg \
	  --plotfile doc/laven_opamp.svg cells/laven_opamp/laven_opamp.sch > /dev/null

# LAYOUT PICTURE of the amplifier, kept out of doc until build/gds/laven_opamp.gds is drawn
picture: $(PYTHON)
	$(PYTHON) doc/layout_picture.py build/gds/laven_opamp.gds doc/pictures/laven_opamp.png
