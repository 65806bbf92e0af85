# kr_ctrl through the stock ihp-sg13g2 flow
FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = kr_ctrl
export DESIGN_NICKNAME = kr_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(FLOW_FOLDER)/../rtl/*.sv))
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
# Yosys's own reader stops at the return statement of a function in
# kr_search, so the design is read by slang.
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its periods through variables, which the platform's
# period scan cannot read, so ABC gets the reference period here.
export ABC_CLOCK_PERIOD_IN_PS = 16000

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair at both library corners. The margins cover the 5% derate of the
# sign-off timing, which the flow itself does not apply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.2

# The Liberty fanout limit of 8 applies to the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing on the cells' own grid
export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
