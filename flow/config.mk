export DESIGN_NAME = mekref_logic
export PLATFORM = sky130hd

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing is closed at the slow and fast corners of the kit's own Liberty
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# clock tree sized for its load of a few dozen sinks a net, since the stock
# choice of clkbuf_16 took about two fifths of the power
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 30

export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corners.tcl
