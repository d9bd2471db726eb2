# bp_trim through the stock flow (ORFS, platform ihp-sg13g2), slow and fast corners.
export DESIGN_NAME     = bp_trim
export DESIGN_NICKNAME = bp_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BP_ROOT)/rtl/bp_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(BP_ROOT)/flow/bp_trim.sdc
export BP_SDC        = $(BP_ROOT)/flow/bp_trim.sdc

export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Kit: clock-tree fanout 8 at most; tracks on the cells' grid; no decap fill.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BP_ROOT)/flow/post_cts.tcl
export MAKE_TRACKS  = $(BP_ROOT)/flow/make_tracks.tcl
export FILL_CELLS   = sg13g2_fill_1 sg13g2_fill_2

export USE_FILL = 0
export FASTROUTE_TCL = $(BP_ROOT)/flow/fastroute.tcl
