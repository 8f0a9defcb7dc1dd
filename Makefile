SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

export PDK_ROOT ?= /opt/pdk
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(basename $(notdir $(CONFIGS)))

.PHONY: all build test signoff doc crossings mc $(addprefix signoff-,$(BLOCKS))

all: signoff

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $(PYTHON)

# BUILD
build: $(PYTHON)
	$(PYTHON) -m laven.build --out build

# TESTS, with the finger count and the rule measurements on every built cell
test: build
	signoff extract signoff/laven_mos.toml > build/extract.txt
	signoff extract signoff/laven_cells.toml >> build/extract.txt
	$(PYTHON) -m laven.checks
	$(PYTHON) -m pytest -q

# SIGNOFF, one run a configuration, started together
signoff: build
	$(MAKE) --no-print-directory -j $(words $(BLOCKS)) $(addprefix signoff-,$(BLOCKS))

$(addprefix signoff-,$(BLOCKS)): signoff-%:
	mkdir -p build/logs
	TIMEFORMAT='signoff $*: %U s user, %S s system, %R s wall'; \
	time (signoff run signoff/$*.toml | tee build/logs/signoff-$*.txt)

# STUDIES of the amplifier on its schematic: every bench at every crossing of the kit's
# corners, and the spreads of its Monte Carlo samples
SAMPLES ?= 300
crossings: build
	$(PYTHON) -m laven.crossings

mc: build
	$(PYTHON) -m laven.montecarlo --samples $(SAMPLES)

# DOCUMENTS, typed from the last signoff run
doc: $(PYTHON)
	$(PYTHON) doc/mos_grid.py
	$(PYTHON) doc/gamma_table.py
	signoff extract signoff/laven_mos.toml $$($(PYTHON) doc/gate_resistance.py --cells)
	$(PYTHON) doc/gate_resistance.py
	$(PYTHON) doc/mos_peer.py
	$(PYTHON) doc/primitives.py
	$(PYTHON) doc/opamp_design.py
	xschem -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --svg \
	  --plotfile doc/laven_opamp.svg cells/laven_opamp/laven_opamp.sch > /dev/null
