# wt_seq ORFS configuration

export DESIGN_NAME = wt_seq
export DESIGN_NICKNAME = wt_seq
export PLATFORM = ihp-sg13g2

# Sources and constraints
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/wt_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/wt_seq.sdc
export ABC_CLOCK_PERIOD_IN_PS = 25000

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a name of its own.
export WT_SEQ_SDC = $(SDC_FILE)

# Repair corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 also binds the clock tree and caps each leaf cluster.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Routing
# The platform's tracks miss the cell grid. Metal1 to Metal5 get the site and row pitches instead.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill goes in after detailed routing, and decap cells carry Metal1 shapes that routes can short to.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
