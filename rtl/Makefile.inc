# ============================================================================
# Makefile.inc  build of the search logic co-simulation library
# ============================================================================

RTL_DIR     := $(abspath rtl)
RTL_BUILD   := build/rtl
RTL_SOURCES := $(RTL_DIR)/search_cosim.v $(RTL_DIR)/search.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/search_cosim.so

# vlnggen writes its object folder and library into the working directory and
# exits with status 0 even when Verilator fails, so the old library is removed
# first and the new one checked for afterwards.
$(RTL_BUILD)/search_cosim.so: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	rm -f $@
	cd $(RTL_BUILD) && ngspice vlnggen $(RTL_SOURCES)
	test -f $@
