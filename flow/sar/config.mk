SAR_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = thrax_sar
export DESIGN_NICKNAME = thrax_sar

export VERILOG_FILES = $(abspath $(SAR_DIR)/../../rtl/thrax_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_DIR)/thrax_sar.sdc

# area mapping; the flow would read the period in ns as ps
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 100000

# timing at both ends of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# repair after the tree, once the port budgets follow it; SDC_FILE is
# unset by then, so the constraints go by a name of their own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_DIR)/post_cts.tcl
export SAR_SDC = $(SDC_FILE)

# left alone, the port buffers are delay cells
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export PRE_DETAIL_PLACE_TCL = $(SAR_DIR)/padding.tcl
export PRE_CTS_TCL = $(SAR_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SAR_DIR)/padding.tcl

export CORE_UTILIZATION = 30
export NUM_CORES = 2
