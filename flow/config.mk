# ---------------------------------------------------------------------------
# config.mk    ORFS design configuration of the lock detector
# ---------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME             = lockdet
export DESIGN_NICKNAME         = lockdet
export PLATFORM                = ihp-sg13g2

export VERILOG_FILES           = $(FLOW_DIR)/../rtl/lockdet.sv
export SDC_FILE                = $(FLOW_DIR)/lockdet.sdc
export SYNTH_HDL_FRONTEND      = slang

# The platform would read ABC's period from the SDC with a pattern that
# this SDC does not match, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS  = 100000

# timing corners
export CORNERS                 = slow fast
export SLOW_LIB_FILES          = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES          = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN       = 0.1

# floorplan
export CORE_UTILIZATION        = 10
export PLACE_DENSITY           = 0.5
export MAKE_TRACKS             = $(FLOW_DIR)/tracks.tcl

# The kit's Liberty allows a fanout of 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 100

# routing
export FASTROUTE_TCL           = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL    = $(FLOW_DIR)/fill.tcl

# Fillers without decap cells, placed ahead of detailed routing
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2
