# Controller in the stock ORFS flow for ihp-sg13g2

export DESIGN_NAME     = sar_controller
export DESIGN_NICKNAME = sar_controller
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_controller.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# SG13G2 tracks on the cells' grid, and less routing congestion
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Leaves and root within Liberty's fanout limit of 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# A clock at 576 kHz needs no strong tree, and the flow's default picks sg13g2_buf_8.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# Repair after the tree with the constraints sourced again, because ORFS drops SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export CONTROLLER_SDC         = $(SDC_FILE)

# Decap cells as fill are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
