# ============================================================================
# config.mk  OpenROAD flow settings of the search logic
# ============================================================================

export DESIGN_NAME = search
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/search.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Both corners are repaired together. The hold margin covers the 5% derate,
# which only the timing in run.sh applies.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The stock power rings sit in the 20 um margin, and its TopMetal stripes need
# a core of about 100 um.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

# fillers only, none of the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export NUM_CORES = 2
