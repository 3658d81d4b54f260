# ============================================================================
# config.mk  ORFS configuration of the self-test controller
# ============================================================================

export DESIGN_NAME     = rom_bist
export DESIGN_NICKNAME = rom_bist
export PLATFORM        = ihp-sg13g2

BIST_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(BIST_FLOW_DIR)/../rtl/rom_bist.sv)
export SDC_FILE      = $(BIST_FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------
# Every corner is taken from the kit's own cell library, which is newer than
# the platform's copy, so that all views agree on footprints.
BIST_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(BIST_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(BIST_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(BIST_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The power ring needs a core of about 100 um, far more than the cells need.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export MAKE_TRACKS   = $(BIST_FLOW_DIR)/make_tracks.tcl
export PLACE_DENSITY = 0.60

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# The cells' fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# A tree is built below the clock gate only. The free clock reaches just the
# synchroniser and the gate, which the port's driver serves, and a tree there
# would add buffers that balance it against the gated branch and toggle while
# the block is idle.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -clk_nets gate.GCLK

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL                = $(BIST_FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# Decap cells break Metal1 spacing in the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
