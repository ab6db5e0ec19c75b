# sar_logic on the stock OpenROAD flow

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = agasar_sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(AGASAR_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(AGASAR_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Two threads, beside the simulations that CI runs at the same time
export NUM_CORES = 2

# Small block, so a loose core keeps routing short
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# Repair at both corners, with room for the sign-off derate on hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(AGASAR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(AGASAR_ROOT)/flow/fastroute.tcl

# Filler cells only, with no decap cells among them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Timing repair keeps the step-enable delay cells
export PRE_FLOORPLAN_TCL = $(AGASAR_ROOT)/flow/keep_delays.tcl
