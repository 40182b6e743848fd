NENSIGN_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export NENSIGN_ROOT

export DESIGN_NAME = nensign_scan
export DESIGN_NICKNAME = nensign_scan
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NENSIGN_ROOT)/rtl/nensign_scan.sv
export SDC_FILE = $(NENSIGN_ROOT)/flow/constraint.sdc
export NENSIGN_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# repair at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# clock tree, within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the constraints sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NENSIGN_ROOT)/flow/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(NENSIGN_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(NENSIGN_ROOT)/flow/fastroute.tcl

# the decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
