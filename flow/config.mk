export DESIGN_NAME = babad_ctrl
export PLATFORM    = ihp-sg13g2

BABAD_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(BABAD_FLOW)/../rtl/babad_ctrl.sv
export SDC_FILE      = $(BABAD_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 3

# corners for repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15

# floorplan
# the power ring needs a core of 100 um or more, 20 um inside the die, which leaves the cells
# about a tenth of it; the corners lie on the site and row grid so that nothing is snapped
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(BABAD_FLOW)/tracks.tcl

# clock tree
# the tree is repaired after the SDC is read again, so port budgets count from the built tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BABAD_FLOW)/post_cts.tcl
# the flow unsets SDC_FILE before the clock tree stage, so the path travels under a name of its own
export BABAD_CTRL_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(BABAD_FLOW)/fastroute.tcl

# decap cells break rule M1.b next to routed Metal1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
