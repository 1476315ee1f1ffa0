# ============================================================================
# config.mk              ORFS design configuration of the lap counter
# ============================================================================

export DESIGN_NAME     = lap_counter
export DESIGN_NICKNAME = lap_counter
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(OCPUF_ROOT)/rtl/lap_counter.sv
export SDC_FILE           = $(OCPUF_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period from the SDC by pattern, which misses a
# period given as a variable
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit's own Liberty, the revision that the benches simulate, in place of
# the platform's older copy
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

export HOLD_SLACK_MARGIN = 0.05

# Slack of each corner after extraction, for the flow bench
export POST_FINAL_REPORT_TCL = $(OCPUF_ROOT)/flow/corner_slack.tcl

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(OCPUF_ROOT)/flow/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(OCPUF_ROOT)/flow/fastroute.tcl

# Fillers only, without the decap cells of the platform's list
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
