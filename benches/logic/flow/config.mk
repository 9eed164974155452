export DESIGN_NAME     = overshoot_calibration
export DESIGN_NICKNAME = overshoot_calibration
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/overshoot_calibration.sv $(LOGIC_ROOT)/rtl/code_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_ROOT)/benches/logic/flow/constraint.sdc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.03

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(LOGIC_ROOT)/benches/logic/flow/tracks.tcl
export FASTROUTE_TCL    = $(LOGIC_ROOT)/benches/logic/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decaps are left out of the fill to keep the routed block clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
