export DESIGN_NAME = puktrim_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = rtl/puktrim_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/constraint.sdc

export NUM_CORES = 2

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The stock margin of 17.5 um leaves the ring's via stacks 1 um inside the die
# edge, against the Metal3 pins, and detailed routing then took five times longer.
export CORE_UTILIZATION = 45
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.7
export MAKE_TRACKS      = flow/make_tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Port delays follow the built tree, so repair waits for POST_CTS_TCL, which
# reads the SDC again. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
export PUKTRIM_SDC            = flow/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING AND FILL
export FASTROUTE_TCL        = flow/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = flow/pre_detail_route.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# REPORTS
export POST_FINAL_REPORT_TCL = flow/final_report.tcl
