export DESIGN_NAME = babra_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES       = $(CALFLOW_RTL)
export SDC_FILE            = $(CALFLOW_SYN)/babra_cal.sdc
export SYNTH_HDL_FRONTEND  = slang
export ABC_AREA            = 1

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.42
export MAKE_TRACKS      = $(CALFLOW_SYN)/calflow_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CALFLOW_SYN)/calflow_cts.tcl

# ROUTING
export FASTROUTE_TCL        = $(CALFLOW_SYN)/calflow_fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(CALFLOW_SYN)/calflow_fill.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
