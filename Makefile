# ==============================================================================
# Makefile  build, march at typical, and the CI test
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

include mk/seq.mk
include mk/xschem.mk

.PHONY: all build generated check-generated unit test clean seq-bench seq-reset seq-flow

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

test: build check-generated unit
	@for config in $(RUNS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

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
