# ----------------------------------------------------------------------------
# xschem.mk
# SPICE netlists of the leaf schematics
# ----------------------------------------------------------------------------

XSCHEM_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
XSCHEM_BUILD  := build/xschem
XSCHEM_RC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAF_CELLS    := bitcell rx wdrv wldrv predec header
LEAF_SPICE    := $(LEAF_CELLS:%=$(XSCHEM_BUILD)/ammportfile_%.spice)

.PHONY: leaf clean-leaf

leaf: $(LEAF_SPICE)

# ============================================================================
# Netlists
# ============================================================================

# Each cell is netlisted with a HOME of its own and undo kept in memory,
# because xschem writes state under HOME, which is empty in CI and shared by
# parallel jobs. The waveform viewer port that the PDK rc opens is turned off
# for the same reason. The .sym beside the schematic sets the port order.
# xschem exits nonzero on an open net but not on a missing symbol, so the log
# is checked as well.
$(XSCHEM_BUILD)/%.spice: $(XSCHEM_ROOT)/xschem/%.sch $(XSCHEM_ROOT)/xschem/%.sym \
                         $(XSCHEM_ROOT)/mk/xschem.mk
	test -f $(XSCHEM_RC) || { echo "$(XSCHEM_RC) not found" >&2; exit 1; }
	rm -rf $@ $(XSCHEM_BUILD)/$*.home
	mkdir -p $(XSCHEM_BUILD)/$*.home/.xschem
	HOME=$(abspath $(XSCHEM_BUILD)/$*.home) xschem -n -s -q -x -r \
	    --rcfile $(XSCHEM_RC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}' \
	    -o $(abspath $(XSCHEM_BUILD)) -N $*.spice $< \
	    < /dev/null > $(XSCHEM_BUILD)/$*.log 2>&1 \
	    || { cat $(XSCHEM_BUILD)/$*.log; rm -f $@; exit 1; }
	! grep -i -E 'error|not found' $(XSCHEM_BUILD)/$*.log || { rm -f $@; exit 1; }
	grep -q '^\.subckt $* ' $@ || { rm -f $@; exit 1; }
	rm -rf $(XSCHEM_BUILD)/$*.home

clean-leaf:
	rm -rf $(XSCHEM_BUILD)
