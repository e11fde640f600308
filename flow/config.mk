export PLATFORM    = asap7
export DESIGN_NAME = tx_logic

export FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,tx_pkg.sv prbs.sv precoder.sv ser2to1.sv regs.sv dcc_loop.sv tap_search.sv tx_logic.sv)
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE = $(abspath $(FLOW_DIR)/tx_logic.sdc)
export ABC_CLOCK_PERIOD_IN_PS = 640

# synthesis maps to the slow library; both corners are timed and repaired from placement on
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# the synthesised cells take 431 um2, and the clock trees, hold buffers and repairs add about a
# tenth; at 30% utilisation and a density of 0.50 the detailed router clears ASAP7's dense pins
# in about a fifth less time than at 40% and 0.60 (failures notes, Logic)
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# timing-driven global placement aborts in the resizer's slack estimate (out-of-range index in
# OpenSTA's RequiredCmp::requiredsSave, an open OpenSTA issue), so placement runs on wire length
# and timing is repaired after it
export GPL_TIMING_DRIVEN = 0

export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0

# the figures of the bench after the final report
export POST_FINAL_REPORT_TCL = $(abspath $(FLOW_DIR)/report.tcl)
export PRE_CTS_TCL = $(abspath $(FLOW_DIR)/cts.tcl)
