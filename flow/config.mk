export DESIGN_NAME = rr_ctrl
export DESIGN_NICKNAME = rr_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# SystemVerilog through yosys-slang, built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE = $(FLOW_DIR)/rr_ctrl.sdc
# abc maps for the fastest clock (fdiv), not for the first period in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 1700

# repaired at both corners, as timed at sign-off
export CORNERS = slow fast

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.52
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter routing adjustment than the platform's
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# plain fill: the decap cells break M1.b beside some neighbours
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
