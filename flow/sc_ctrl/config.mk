export DESIGN_NAME     = sc_ctrl
export DESIGN_NICKNAME = sc_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/sc_ctrl.sv
export SDC_FILE           = $(CTRL_ROOT)/flow/sc_ctrl/sc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(CTRL_ROOT)/flow/sc_ctrl/tracks.tcl
export FASTROUTE_TCL = $(CTRL_ROOT)/flow/sc_ctrl/fastroute.tcl

# fanout of 8 at most in the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
