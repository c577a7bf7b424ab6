# ==============================================================================
# Makefile  build, march at typical, and the CI test
# ==============================================================================

PYTHON       ?= python3
SIGNOFF      ?= signoff
SIGNOFF_JOBS ?=
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

include mk/seq.mk
include mk/xschem.mk

.PHONY: all build generated check-generated unit test sim-time clean seq-bench seq-reset seq-flow capital-path

all: build
	$(SIGNOFF) sim signoff/ammportfile.toml march --corner tt

build: seq leaf

# ------------------------------------------------------------------------------
# Generated netlists and stimulus
# ------------------------------------------------------------------------------

generated:
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_benches.py

GENERATED := spice/ammportfile_array.spice spice/ammportfile_wdec.spice \
             spice/ammportfile_rdec.spice spice/ammportfile_columns.spice \
             $(wildcard benches/*_stimulus.spice)

# The generated files are committed, so a stale one fails here.
check-generated: generated
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: build check-generated unit capital-path
	@for config in $(RUNS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS)) $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# CPU time and peak memory of the last sign-off run's simulations, from the
# line that every deck leaves in its log
sim-time:
	$(PYTHON) scripts/sim_time.py build/signoff/ammportfile

# ------------------------------------------------------------------------------
# Sequencer logic
# ------------------------------------------------------------------------------

seq-bench:
	$(PYTHON) scripts/seq_bench.py bench

seq-reset:
	$(PYTHON) scripts/seq_bench.py reset

seq-flow:
	NUM_CORES=3 $(PYTHON) scripts/seq_flow.py

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Clone under a path with capital letters
# ------------------------------------------------------------------------------

# ngspice once lowercased the sequencer library's path, so one macro bench
# is run from a copy of the tracked tree under such a path.
CAPITAL_DIR := build/CapitalPath/Clone

capital-path:
	rm -rf build/CapitalPath
	mkdir -p $(CAPITAL_DIR)
	git ls-files -z | xargs -0 cp --parents -t $(CAPITAL_DIR)
	$(MAKE) -C $(CAPITAL_DIR) seq leaf > build/CapitalPath/build.log 2>&1 \
	    || { cat build/CapitalPath/build.log; exit 1; }
	cd $(CAPITAL_DIR) && $(SIGNOFF) sim signoff/ammportfile.toml access --corner tt \
	    --at temp=27 --out build/signoff/capital -j 1 > ../sim.log 2>&1 \
	    || { cat ../sim.log; exit 1; }
	grep -E '^row t_access, met' build/CapitalPath/sim.log \
	    || { cat build/CapitalPath/sim.log; exit 1; }
