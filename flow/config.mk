# stophop_ctrl on the ihp-sg13g2 platform

export DESIGN_NAME = stophop_ctrl
export DESIGN_NICKNAME = stophop_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(STOPHOP_ROOT)/rtl/stophop_ctrl.sv
export SDC_FILE = $(STOPHOP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both library corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.72

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(STOPHOP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(STOPHOP_ROOT)/flow/fastroute.tcl

# The decap cells are left out of the fill, so that the filled rows stay clean after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack at each corner for benches/flow.py
export POST_FINAL_REPORT_TCL = $(STOPHOP_ROOT)/flow/corner_slack.tcl
