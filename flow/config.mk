# ---------------------------------------------------------------------------
# config.mk  ORFS design settings of sibro_ctrl
# ---------------------------------------------------------------------------

# FLOW_DIR is set by python3 -m sibro.flow
export DESIGN_NAME     = sibro_ctrl
export DESIGN_NICKNAME = sibro_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sibro_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sibro_ctrl.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

export DIE_AREA    = 0 0 200 200
export CORE_AREA   = 20 20 180 180
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------------------
# Placement and clock tree
# ---------------------------------------------------------------------------

export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Fillers only, without the platform's decap cells, and placed by fill.tcl
# ahead of detailed routing, so that the router works around them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
