# ORFS configuration of the sinc3 decimator in the 1.2 V core domain

export DESIGN_NAME = sinc3
export PLATFORM    = ihp-sg13g2

DECIMATOR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DECIMATOR_ROOT := $(abspath $(DECIMATOR_FLOW)/..)

export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/sinc3.sv
export SDC_FILE      = $(DECIMATOR_FLOW)/constraint.sdc

# The post-CTS hook reads the constraints again, and ORFS has unset SDC_FILE by then.
export DECIMATOR_SDC = $(SDC_FILE)

# The platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, each a corner of its own
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DECIMATOR_FLOW)/tracks.tcl
export FASTROUTE_TCL    = $(DECIMATOR_FLOW)/fastroute.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the mean clock arrival, so timing is repaired only once the tree exists.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIMATOR_FLOW)/post_cts.tcl

# finishing
# Decap cells are left out because their Metal1 can land on wires routed before the fill is placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(DECIMATOR_FLOW)/corners.tcl
