# cal_sar on the stock flow

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = ihp-sg13g2

export FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES    = $(FLOW_CONFIG_DIR)/../rtl/cal_sar.sv
export SDC_FILE         = $(FLOW_CONFIG_DIR)/cal_sar.sdc

# Floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.60

# Repair both corners, with the slow and fast Liberty from the platform
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Keep clock tree leaves within the fanout limit of 8, which binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put routing tracks on the cell grid
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
