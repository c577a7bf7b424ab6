# ----------------------------------------------------------------------------
# seq.mk
# Verilator library of the sequencer for d_cosim
# ----------------------------------------------------------------------------

SEQ_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SEQ_BUILD  := build/seq
SEQ_TOP    := ammportfile_seq_cosim
SEQ_RTL    := rtl/ammportfile_seq.sv rtl/ammportfile_seq_cosim.v
SEQ_LIB    := $(SEQ_BUILD)/$(SEQ_TOP).so
SEQ_MODEL  := $(SEQ_BUILD)/$(SEQ_TOP)_model.spice

.PHONY: seq clean-seq

seq: $(SEQ_LIB)

# ============================================================================
# Shared library
# ============================================================================

# vlnggen names the library after the first argument ending in .v, which is
# why the wrapper keeps that extension. It also exits with status 0 when the
# build fails, so the library is removed first and checked afterwards.
# Without --x-initial-edge Verilator sees no reset edge when RESET_N is
# already low at time zero, and the flops start at zero instead of their
# reset values. Compiler flags from the caller's environment are dropped to
# keep host tuning out of the build.
# The library's path goes into the model card as a quoted literal. ngspice
# lowercases a string parameter passed into a subcircuit, which broke every
# macro bench in a clone whose path holds capital letters.
$(SEQ_LIB): $(addprefix $(SEQ_ROOT)/,$(SEQ_RTL)) $(SEQ_ROOT)/mk/seq.mk
	rm -rf $@ $(SEQ_MODEL) $(SEQ_BUILD)/$(SEQ_TOP)_obj_dir
	mkdir -p $(SEQ_BUILD)
	cd $(SEQ_BUILD) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	    ngspice -n vlnggen -- --top-module $(SEQ_TOP) --x-initial-edge \
	    --build-jobs 2 \
	    $(addprefix $(SEQ_ROOT)/,$(SEQ_RTL)) > vlnggen.log 2>&1
	test -f $@ || { cat $(SEQ_BUILD)/vlnggen.log; exit 1; }
	printf '.model seq_core d_cosim simulation="%s" delay=10p\n' $(SEQ_ROOT)/$@ > $(SEQ_MODEL)

clean-seq:
	rm -rf $(SEQ_BUILD)
