# OTREX - 5-6 GHz receive front end on IHP SG13G2.  `make help` lists the flow.
SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON_SYS ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
# One thread per process for the numeric libraries (OpenBLAS / OpenMP under numpy and scipy): the flow already runs
# one tool process per core (otrex.runs.cores: ngspice decks, kit DRC workers); a BLAS pool of every machine core in
# the extraction's grid solver would spin against the decks beside it.
export OPENBLAS_NUM_THREADS ?= 1
export OMP_NUM_THREADS ?= 1
export MKL_NUM_THREADS ?= 1
KIT        := $(PDK_ROOT)/ihp-sg13g2
STAMP      := $(VENV)/.installed
MC_RUNS    ?= 200

.DEFAULT_GOAL := all
SPIRAL_MODELS := build/spirals/spirals.json
# The blocks are the folders of blocks/ (otrex/blocks.py): each holds <block>.spice, bench.py, README.md and, when it
# is laid out by itself, layout.py. No list of them is kept: a new folder is a new block for every target.
# BLOCK=<block> runs a block-wise target for that block only (make layout BLOCK=lna); empty: every block.
BLOCK      ?=
FLOW       := $(PY) -m otrex.flow
BENCH_NAMES   := $(patsubst blocks/%/bench.py,%,$(wildcard blocks/*/bench.py))
BENCH_RESULTS := $(foreach b,$(or $(BLOCK),$(BENCH_NAMES)),build/results/$(b).json)
LNA_LAYOUT    := build/layout/lna/otrex_lna.gds

.PHONY: all help setup guard blocks sizing spirals benches corners-short corners mc mc-short faults spec spec-report signoff gates \
        release-check figures layout drc lvs tile pex pex-long recentre test clean

all: setup guard sizing spirals benches spec ## the main job: install, size, spirals, benches at typical, spec check

help: ## list the flow targets
	@grep -E '^[a-zA-Z0-9_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | awk -F'\t' '{printf "  %-14s %s\n", $$1, $$2}'

$(STAMP): pyproject.toml
	@$(PYTHON_SYS) -c 'import sys; assert sys.version_info >= (3, 11), "OTREX needs Python >= 3.11 (tomllib)"' \
	  || { echo "error: $(PYTHON_SYS) is older than 3.11; run make PYTHON_SYS=python3.11"; exit 1; }
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

setup: $(STAMP) ## create .venv and install the Python packages OTREX imports

guard: setup ## stop with a message naming the fix when the kit or a tool is missing: kit, ngspice 45, KLayout, Magic, OpenVAF, xschem, kit Python
	@$(PY) -c 'import numpy, scipy, skrf, gdstk, klayout.db' || { echo "error: Python packages missing; rm -rf $(VENV) && make setup"; exit 1; }
	@$(PY) -m otrex.kit

blocks: ## the blocks found in blocks/ and their parts (a folder missing a part: an error naming it)
	@$(PYTHON_SYS) -m otrex.flow blocks $(BLOCK)

sizing: guard ## npn13G2 NFmin/J_C sweep, eq. 3.1 check, L_e/L_g sizing -> reports/sizing.{md,json}
	$(PY) -m otrex.sizing

spirals: guard ## generate the spirals, their models, DRC/LVS -> reports/spirals.md
	$(PY) -m otrex.spiral.flow

# the spiral models every LNA bench and layout includes: built by the full spiral flow when missing or older than
# the spiral generator, its model or the locked geometries
$(SPIRAL_MODELS): $(wildcard otrex/spiral/*.py) blocks/lna/inductors.json spec/corners.toml | guard
	$(PY) -m otrex.spiral.flow

# a bench's results at typical, when none exist yet (make corners / signoff write other sets into the same files)
build/results/%.json: | guard $(SPIRAL_MODELS)
	$(PY) -m otrex.benches --corners typ --only $*

$(LNA_LAYOUT): | guard $(SPIRAL_MODELS)
	$(FLOW) layout lna --only layout

benches: guard $(SPIRAL_MODELS) ## block benches at typical (short forms) -> build/results/<block>.json [BLOCK=<block>]
	$(FLOW) benches $(BLOCK)

corners-short: guard $(SPIRAL_MODELS) ## block benches at typical and the four extremes + SOA stress corners (CI form) [BLOCK=]
	$(FLOW) corners-short $(BLOCK)

corners: guard $(SPIRAL_MODELS) ## block benches at every corner of the long set, 20-run Monte Carlo per corner (datasheet form; 200 runs: make mc) [BLOCK=]
	$(FLOW) corners $(BLOCK)

mc: guard $(SPIRAL_MODELS) ## long-form Monte Carlo (200 runs at typ): LNA, mixer, bias, yield vs the spec table -> reports/montecarlo.md
	$(PY) -m otrex.montecarlo --runs $(MC_RUNS) --report reports/montecarlo.md

mc-short: guard $(SPIRAL_MODELS) ## CI Monte Carlo (20 fixed-seed runs at typ) -> build/results/montecarlo.json (yield rows)
	$(PY) -m otrex.montecarlo --runs 20

faults: guard $(SPIRAL_MODELS) ## planted LNA faults (input device halved, L_e one turn less) over the long corner set -> reports/faults.md
	$(PY) -m otrex.faults --corners long

spec: guard $(BENCH_RESULTS) ## spec table check of the results in build/results: measured / limit / brief / margin per row and corner -> build/spec/spec.md [BLOCK=: its rows only]
	$(FLOW) spec $(BLOCK)

# the datasheet run (~1.5 h on 8 cores): every bench over the long set, both extractions, 200-run Monte Carlo, tile
DATASHEET_STAMP := build/results/datasheet.stamp
$(DATASHEET_STAMP): | guard $(SPIRAL_MODELS)
	$(MAKE) --no-print-directory corners pex-long mc tile
	@touch $@

spec-report: guard $(DATASHEET_STAMP) ## the committed reports/spec.md: every row at every corner of the long set, after extraction too (runs make corners pex-long mc tile once when their results are missing)
	$(PY) -m otrex.spec --datasheet --report reports/spec.md

signoff: guard $(SPIRAL_MODELS) ## CI sign-off: benches at typ + extremes + SOA corners, Monte Carlo, extracted LNA/mixer, tile; every row judged, not-yet-met list printed
	$(PY) -m otrex.signoff

# the test files that record a gate (the `gate` fixture of tests/conftest.py): found, not listed, so a new gate is in
GATE_TESTS = $(shell grep -l "gate(" tests/test_*.py)

gates: guard $(SPIRAL_MODELS) ## every gate just inside (passes) and just past (fails) its limit -> reports/gates.md (the same tests run in make test)
	$(PY) -m pytest -q -n "$$($(PY) -c 'from otrex.runs import cores; print(cores())')" --dist loadfile $(GATE_TESTS)
	cp build/gates/gates.md reports/gates.md

figures: signoff ## the READMEs' measured-figure tables written from the sign-off's results (commit what it rewrites; make test checks them)
	$(PY) -m otrex.figures --write

release-check: guard ## refuses while spec/not_yet_met.toml holds an entry (no release until every figure is met)
	$(PY) -m otrex.spec --release-check

layout: guard $(SPIRAL_MODELS) ## block layouts (every blocks/<block>/layout.py): GDS + LVS schematic -> build/layout/<block>/, kit DRC + LVS -> verdict.json [BLOCK=]
	$(FLOW) layout $(BLOCK)

drc: guard $(SPIRAL_MODELS) ## block layouts: kit DRC only (main + extra + antenna rules, no density); fails on any item [BLOCK=]
	$(FLOW) drc $(BLOCK)

lvs: guard $(SPIRAL_MODELS) ## block layouts: kit LVS only (deep mode) against the CDL written from each block's netlist [BLOCK=]
	$(FLOW) lvs $(BLOCK)

tile: guard $(SPIRAL_MODELS) ## front-end tile otrex_frontend: the four block layouts placed and wired, kit DRC (no density) + LVS, area -> build/layout/tile/verdict.json, build/results/layout.json
	$(PY) -m otrex.layout.tile --png

pex: guard $(SPIRAL_MODELS) ## blocks with a bench after extraction (bench_pex.py: LNA, mixer): layout -> kit LVS (flat) -> devices + wire R, L (grid) + wire C (Magic); devices-only proof, then the block benches on the extracted netlists (short corners) -> build/results/<block>_pex.json [BLOCK=]
	$(FLOW) pex $(BLOCK)

pex-long: guard $(SPIRAL_MODELS) ## as pex, over the 34 corners of the long set (datasheet form, ~35 min here) [BLOCK=]
	$(FLOW) pex-long $(BLOCK)

recentre: guard $(SPIRAL_MODELS) $(LNA_LAYOUT) ## LNA matching sizes (C_x, C_o1, tank shunt, R_o) re-centred on schematic + extraction at the short corners: a proposal, changes no file (extracts the LNA layout itself)
	$(PY) -m otrex.recentre

test: all ## what CI runs: the main job (make), the sign-off (make signoff), every test (pytest), the READMEs' measured figures against this run, the not-yet-met list
	@rc=0; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	$(PY) -m pytest -q -n "$$($(PY) -c 'from otrex.runs import cores; print(cores())')" --dist loadfile || rc=1; \
	$(PY) -m otrex.figures --check || rc=1; \
	cmp -s reports/gates.md build/gates/gates.md || { rc=1; echo "test: reports/gates.md is not this run's gate table (make gates writes it; commit it):"; \
	  diff -u reports/gates.md build/gates/gates.md | head -40; }; \
	$(PY) -m otrex.spec --list-pending || rc=1; \
	exit $$rc

clean: ## remove generated files (build/)
	rm -rf build
