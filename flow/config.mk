# JALIR phase sequencer on the stock sky130hd flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jalir_sequencer
export DESIGN_NICKNAME = jalir_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/jalir_sequencer.sv

# the sequencer of an 8-column bus; tools/flow.py reads the same line for the power window
export VERILOG_TOP_PARAMS = N_COLUMNS 8
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The SDC is sourced again after the tree is built, when SDC_FILE is no longer set.
export JALIR_SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# repair at the slow and the fast Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair waits until the port delays can follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The tree serves 37 registers at 1 MHz (N_COLUMNS = 8), so it needs little drive and no
# dummy load. The stock tree of clkbuf_16 drew a fifth of the power-down
# current.
export CTS_ARGS = -buf_list sky130_fd_sc_hd__clkbuf_2 -sink_clustering_enable -dont_use_dummy_load -repair_clock_nets
