# ----------------------------------------------------------------------------
# layout.mk
# Drawn array, written by Magic from the netlisted bitcell
# ----------------------------------------------------------------------------

LAYOUT_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LAYOUT_BUILD  := build/layout
LAYOUT_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS    := $(LAYOUT_BUILD)/ammportfile_array.gds
LAYOUT_SIM    := $(LAYOUT_BUILD)/ammportfile_array_sim.spice
SIGNOFF       ?= signoff

.PHONY: layout layout-png clean-layout

layout: $(LAYOUT_GDS) $(LAYOUT_SIM)

# ============================================================================
# Array
# ============================================================================

# The script reads the device sizes from the netlisted bitcell, so a change
# of W or L there redraws the array. Magic keeps running after a Tcl error in
# batch, so the log is checked as well as the GDS.
$(LAYOUT_GDS): $(LAYOUT_ROOT)/layout/ammportfile_array.tcl \
               $(XSCHEM_BUILD)/ammportfile_bitcell.spice $(LAYOUT_ROOT)/mk/layout.mk
	test -f $(LAYOUT_RC) || { echo "$(LAYOUT_RC) not found" >&2; exit 1; }
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	BITCELL_NETLIST=$(XSCHEM_BUILD)/ammportfile_bitcell.spice LAYOUT_OUT=$(LAYOUT_BUILD) \
	    magic -dnull -noconsole -rcfile $(LAYOUT_RC) $(LAYOUT_ROOT)/layout/ammportfile_array.tcl \
	    < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
	    || { cat $(LAYOUT_BUILD)/magic.log; exit 1; }
	! grep -E '^Error|can.t read|invalid command|wrong # args' $(LAYOUT_BUILD)/magic.log \
	    || { rm -f $@; exit 1; }
	test -f $@
	cat $(LAYOUT_BUILD)/ammportfile_array.size

# ============================================================================
# Extracted array of the macro benches
# ============================================================================

# Magic's extraction, with each device's fingers merged and the couplings
# under 0.1 fF grounded, which keeps down the CPU of the macro runs. The
# sign-off command extracts the GDS again and checks this netlist against it.
$(LAYOUT_SIM): $(LAYOUT_GDS) $(LAYOUT_ROOT)/spice/ammportfile_array.spice \
               $(LAYOUT_ROOT)/scripts/reduce_coupling.py
	$(SIGNOFF) extract signoff/array.toml ammportfile_array > $(LAYOUT_BUILD)/extract.log 2>&1 \
	    || { cat $(LAYOUT_BUILD)/extract.log; exit 1; }
	python3 scripts/reduce_coupling.py build/extracted/ammportfile_array.spice $@

# Corner of the array with the dummy ring, committed as doc/array_layout.png
layout-png: $(LAYOUT_GDS)
	python3 scripts/layout_png.py $(LAYOUT_GDS) ammportfile_array doc/array_layout.png 900 0 0 18 15

clean-layout:
	rm -rf $(LAYOUT_BUILD)
