export DESIGN_NAME     = herzlock_ctrl
export PLATFORM        = ihp-sg13g2

# HERZ_RUN is the run folder, with the copies of rtl/ and flow/ that flow/run.sh makes.
export VERILOG_FILES      = $(sort $(wildcard $(HERZ_RUN)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HERZ_RUN)/flow/herzlock_ctrl.sdc

# POST_CTS_TCL sources the SDC again once the tree is built; ORFS has unset SDC_FILE by then.
export HERZ_SDC = $(SDC_FILE)

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(HERZ_RUN)/flow/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HERZ_RUN)/flow/post_cts.tcl

# ROUTING
export FASTROUTE_TCL        = $(HERZ_RUN)/flow/fastroute.tcl
# The router reuses the access points of the global routing step instead of finding them again.
export DETAILED_ROUTE_ARGS  = -no_pin_access -drc_report_iter_step 5 -verbose 1
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(HERZ_RUN)/flow/fill.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(HERZ_RUN)/flow/corners.tcl
