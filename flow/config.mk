# DWA through the stock OpenROAD flow for ihp-sg13g2
export DESIGN_NAME = dwa
export PLATFORM    = ihp-sg13g2

DWA_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(DWA_FLOW_DIR)/../rtl/dwa.sv
export SDC_FILE      = $(DWA_FLOW_DIR)/dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# With a 97.7 ns period ABC can map for area, which halves the cell count.
export ABC_AREA = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corners.tcl

# floorplan
# The stock power grid needs a core of about 54 um for its TopMetal1 straps, which sets the utilization.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves, and its root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid. The flow script writes both files into the build folder,
# with pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a layer adjustment of 0.3.
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# filler without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
