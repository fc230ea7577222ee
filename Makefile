# OTREX - 5-6 GHz receive front end on IHP SG13G2.  `make help` lists the flow.
SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON_SYS ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
STAMP      := $(VENV)/.installed
MC_RUNS    ?= 200

.DEFAULT_GOAL := all
.PHONY: all help setup guard sizing spirals benches corners-short corners mc faults spec layout drc lvs tile pex pex-long recentre test test-long clean

all: setup guard sizing spirals benches spec ## the main job: install, size, benches at typical, spec report

help: ## list the flow targets
	@grep -E '^[a-zA-Z0-9_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | awk -F'\t' '{printf "  %-12s %s\n", $$1, $$2}'

$(STAMP): pyproject.toml
	@$(PYTHON_SYS) -c 'import sys; assert sys.version_info >= (3, 11), "OTREX needs Python >= 3.11 (tomllib)"' \
	  || { echo "error: $(PYTHON_SYS) is older than 3.11; run make PYTHON_SYS=python3.11"; exit 1; }
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

setup: $(STAMP) ## create .venv and install the Python packages OTREX imports

guard: setup ## stop with a clear message when the kit or a tool is missing
	@test -f $(KIT)/libs.tech/ngspice/.spiceinit || { echo "error: IHP SG13G2 kit not found in $(KIT); set PDK_ROOT"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice (45) is not on PATH"; exit 1; }
	@command -v klayout >/dev/null || { echo "error: klayout is not on PATH (DRC/LVS need it)"; exit 1; }
	@$(PY) -c 'import numpy, scipy, skrf, gdstk, klayout.db' || { echo "error: Python packages missing; rm -rf $(VENV) && make setup"; exit 1; }

sizing: guard ## npn13G2 NFmin/J_C sweep, eq. 3.1 check, L_e/L_g sizing -> reports/sizing.{md,json}
	$(PY) -m otrex.sizing

spirals: guard ## generate the spirals, their models, DRC/LVS -> reports/spirals.md
	$(PY) -m otrex.spiral.flow

benches: guard ## block benches at typical (short forms) -> build/results/*.json
	$(PY) -m otrex.benches --corners typ

corners-short: guard ## block benches at typical and the four extremes + SOA stress corners (CI form)
	$(PY) -m otrex.benches --corners short --short

corners: guard ## block benches at every corner of the long set, 20-run Monte Carlo per corner (datasheet form; 200 runs: make mc)
	$(PY) -m otrex.benches --corners long --short

mc: guard ## long-form Monte Carlo (200 runs at typ): LNA, mixer, bias, yield vs the spec table -> reports/montecarlo.md
	$(PY) -m otrex.montecarlo --runs $(MC_RUNS)

faults: guard ## planted LNA faults (input device halved, L_e one turn less) over the long corner set -> reports/faults.md
	$(PY) -m otrex.faults --corners long

spec: guard ## spec table check: measured / limit / brief / margin per row and corner
	$(PY) -m otrex.spec

layout: guard ## block layouts (LNA, bias, mixer, LO buffer): GDS + LVS schematic -> build/layout/<block>/, kit DRC + LVS -> verdict.json
	$(PY) -m otrex.layout.lna
	$(PY) blocks/bias/layout.py
	$(PY) -m otrex.layout.mixer
	$(PY) blocks/lobuf/layout.py

drc: guard ## block layouts: kit DRC only (main + extra rules, no density); fails on any item
	$(PY) -m otrex.layout.lna --only drc
	$(PY) blocks/bias/layout.py --only drc
	$(PY) -m otrex.layout.mixer --only drc
	$(PY) blocks/lobuf/layout.py --only drc

lvs: guard ## block layouts: kit LVS only (deep mode) against the CDL written from each block's netlist
	$(PY) -m otrex.layout.lna --only lvs
	$(PY) blocks/bias/layout.py --only lvs
	$(PY) -m otrex.layout.mixer --only lvs
	$(PY) blocks/lobuf/layout.py --only lvs

tile: guard ## front-end tile otrex_frontend: the four block layouts placed and wired, kit DRC (no density) + LVS, area -> build/layout/tile/verdict.json, build/results/layout.json
	$(PY) -m otrex.layout.tile --png

pex: guard ## LNA and mixer after extraction: layout -> kit LVS (flat) -> devices + wire R, L (grid) + wire C (Magic); devices-only proof, then the block benches on the extracted netlists (short corners) -> build/results/*_pex.json
	$(PY) -m otrex.layout.lna --only layout
	$(PY) -m otrex.layout.mixer --only layout
	$(PY) -m otrex.benches --corners short --short --only lna_pex,mixer_pex

pex-long: guard ## as pex, over the 34 corners of the long set (datasheet form, ~35 min here)
	$(PY) -m otrex.layout.lna --only layout
	$(PY) -m otrex.layout.mixer --only layout
	$(PY) -m otrex.benches --corners long --short --only lna_pex,mixer_pex

recentre: guard ## LNA matching sizes (C_x, C_o1, tank shunt, R_o) re-centred on schematic + extraction at the short corners: a proposal, changes no file (needs make pex)
	$(PY) -m otrex.recentre

test: guard ## the whole short test suite (what CI runs)
	$(PY) -m pytest -q -m "not slow"

test-long: guard ## long forms (datasheet sweeps)
	$(PY) -m pytest -q

clean: ## remove generated files (build/)
	rm -rf build
