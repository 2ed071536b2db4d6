# the stepper through the stock ORFS flow for ihp-sg13g2 (flow/run.sh, doc/flow.md)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ogl_stepper
export DESIGN_NICKNAME = ogl_stepper
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ogl_stepper.sv
# SystemVerilog: the same front end as the Makefile's synthesis
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/ogl_stepper.sdc

# corners
# the flow repairs both corners, not only the typical one
export CORNERS = slow fast
# hold repaired with room to spare at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# about 200 cells: a small core inside the stock ring's margin
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
# the platform's tracks miss the cells' grid
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
# pins on the top and bottom edges, clear of the ring's via stacks at the sides
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves
export CTS_CLUSTER_SIZE = 8
# and its root
export CTS_BUF_DISTANCE = 100

# fill
# fill cells only, no decaps (signoff's closing notes, ihp-sg13g2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# routing
# routing on the cells' tracks took a third of the time with this adjustment
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
