# Frame counter, ORFS configuration

export DESIGN_NAME     = pc_frame_counter
export DESIGN_NICKNAME = pc_frame_counter
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pc_frame_counter.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan, with a margin that holds the power ring
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 20

# Clock tree, because the Liberty fanout limit of 8 also binds the tree
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export MAX_FANOUT        = 8

# Routing grid on the cell pitches instead of the platform tracks
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
