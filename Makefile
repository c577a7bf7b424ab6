# ==============================================================================
# Makefile  build, march at typical, and the CI test
# ==============================================================================

PYTHON       ?= python3
SIGNOFF      ?= signoff
SIGNOFF_JOBS ?=
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

# python3 is resolved once to the interpreter itself and put first on the
# path of every recipe. A sign-off starts Python about 4,000 times (each
# deck's usage line, each post script), and a version manager's shim costs
# about 0.14 s of CPU at each start.
PYTHON_LINK_DIR := $(CURDIR)/build/python
PYTHON_REAL     := $(shell $(PYTHON) -c 'import os, sys; print(os.path.realpath(sys.executable))')
$(shell mkdir -p $(PYTHON_LINK_DIR) && ln -sfn $(PYTHON_REAL) $(PYTHON_LINK_DIR)/python3)
export PATH := $(PYTHON_LINK_DIR):$(PATH)

# The included makefiles define targets of their own, so the default goal
# is named here.
.DEFAULT_GOAL := all

include mk/seq.mk
include mk/xschem.mk
include mk/layout.mk

.PHONY: all build python-deps generated check-generated unit test sim-time datasheet clean seq-bench seq-reset \
        seq-flow capital-path sleep-entry march-worst

all: build
	$(SIGNOFF) sim signoff/ammportfile.toml march --corner tt

build: python-deps seq leaf layout

# The Python packages of the measurements, the model and the tests, as CI
# installs them
python-deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Generated netlists and stimulus
# ------------------------------------------------------------------------------

# The array is typed out flat from the netlisted bitcell.
generated: $(XSCHEM_BUILD)/ammportfile_bitcell.spice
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

# The array's configuration runs beside the macro's, one run at a time,
# because its checks use one core each and would otherwise leave the other
# cores idle at the end. Its simulations hold about 2.1 GiB. Each log is
# printed whole once both runs have ended.
ARRAY_RUN := signoff/array.toml

test: build check-generated unit capital-path
	@mkdir -p build/logs
	@for config in $(RUNS); do \
	    name=$$(basename $$config .toml); \
	    if [ $$config = $(ARRAY_RUN) ]; then jobs="-j 1"; else jobs="$(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS))"; fi; \
	    ( $(SIGNOFF) run $$jobs $$config > build/logs/$$name.log 2>&1; \
	      echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(RUNS); do \
	    name=$$(basename $$config .toml); \
	    echo "== $(SIGNOFF) run $$config"; \
	    cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status
	@echo "== signoff/pending"
	@cat signoff/pending

# CPU time and peak memory of the last sign-off run's simulations, from the
# line that every deck leaves in its log
sim-time:
	$(PYTHON) scripts/sim_time.py build/signoff/ammportfile

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# Tables and plots of doc/datasheet.rst from the last sign-off run, which
# the tables and figures name (make datasheet RUN=C7)
DATASHEET_FOLDERS := build/signoff/ammportfile build/signoff/array

datasheet:
	@test -n "$(RUN)" || { echo "name the sign-off run: make datasheet RUN=NAME" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py --run $(RUN) $(DATASHEET_FOLDERS)
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) build/signoff/ammportfile
	$(PYTHON) scripts/model_tables.py --run $(RUN) build/signoff/ammportfile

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

# ngspice once lowercased the sequencer library's path, so the sequencer's
# bench is run from a copy of the tracked tree under such a path.
CAPITAL_DIR := build/CapitalPath/Clone

capital-path:
	rm -rf build/CapitalPath
	mkdir -p $(CAPITAL_DIR)
	git ls-files -z | xargs -0 cp --parents -t $(CAPITAL_DIR)
	$(MAKE) -C $(CAPITAL_DIR) seq > build/CapitalPath/build.log 2>&1 \
	    || { cat build/CapitalPath/build.log; exit 1; }
	cd $(CAPITAL_DIR) && $(SIGNOFF) sim signoff/ammportfile.toml seq_cosim --corner tt \
	    --out build/signoff/capital -j 1 > ../sim.log 2>&1 \
	    || { cat ../sim.log; exit 1; }
	grep -E '^row seq_cosim_ready, met' build/CapitalPath/sim.log \
	    || { cat build/CapitalPath/sim.log; exit 1; }

# ------------------------------------------------------------------------------
# Long runs outside CI
# ------------------------------------------------------------------------------

LONG := tests/long/ammportfile_long.toml

# Power-down entered from full activity at ff, VDDV left to settle for 4 us
sleep-entry: build
	$(SIGNOFF) sim $(LONG) sleep_entry --corner ff --out build/signoff/sleep-entry -j 1

# The march at snfp with one cell as weak as the worst write-one sample.
# That sample's margin loss against the nominal cell is held as a drop of
# its wordline, which lowers its margin by exactly that much. 23 mV is the
# worst of the 200 fixed-seed samples of write1 at snfp (124.3 mV) against
# the cell at nominal mismatch (147.2 mV).
WORST_DROP := 0.023
WORST_DIR  := build/worst/tree

march-worst:
	rm -rf build/worst
	mkdir -p $(WORST_DIR)
	git ls-files -z | xargs -0 cp --parents -t $(WORST_DIR)
	sed -i -e 's/^xr7c5_NA WBL5 WWL7 /xr7c5_NA WBL5 WWL7_weak /' \
	    -e 's/^\.ends/Vweak WWL7 WWL7_weak $(WORST_DROP)\n.ends/' \
	    $(WORST_DIR)/spice/ammportfile_array.spice
	grep -q '^xr7c5_NA WBL5 WWL7_weak ' $(WORST_DIR)/spice/ammportfile_array.spice
	$(MAKE) -C $(WORST_DIR) build > build/worst/build.log 2>&1 \
	    || { cat build/worst/build.log; exit 1; }
	cd $(WORST_DIR) && $(SIGNOFF) sim signoff/ammportfile.toml march --corner snfp \
	    --schematic --out build/signoff/worst -j 1
