# ingamp_ctrl through the kit's stock OpenROAD flow

export DESIGN_NAME = ingamp_ctrl
export DESIGN_NICKNAME = ingamp_ctrl
export PLATFORM = ihp-sg13g2

INGAMP_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(INGAMP_FLOW)/../logic/ingamp_ctrl.sv)
export SDC_FILE = $(INGAMP_FLOW)/constraint.sdc
export INGAMP_SDC = $(SDC_FILE)

# both corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# clock tree under the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in post_cts.tcl, with the constraints read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(INGAMP_FLOW)/post_cts.tcl

# routing tracks on the cells' grid
export MAKE_TRACKS = $(INGAMP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(INGAMP_FLOW)/fastroute.tcl

# The kit's decap cells are left out of the fill, and the fill goes in before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(INGAMP_FLOW)/fill.tcl
