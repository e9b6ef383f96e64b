# rx_logic on sky130hd at 100 MHz

# Project root, from this file's place
RX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export RX_ROOT

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(RX_ROOT)/rtl/, \
    registers.sv phase_detector.sv prbs7_checker.sv loop_filter.sv calibration.sv sequencer.sv rx_logic.sv)
export SYNTH_HDL_FRONTEND = slang
# ABC maps the adders, because the kit's full-adder cells make slow ripple chains at the slow corner
export ADDER_MAP_FILE :=
export SDC_FILE = $(RX_ROOT)/flow/rx_logic.sdc
# The flow unsets SDC_FILE before clock tree synthesis, and post_cts.tcl reads it again by this name
export RX_SDC = $(RX_ROOT)/flow/rx_logic.sdc

# Slow and fast library corners, timed and repaired together
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

# Global routing with met1 mostly left to pin access
export FASTROUTE_TCL = $(RX_ROOT)/flow/fastroute.tcl

# Padding for tie cells before each legalisation
export PRE_DETAIL_PLACE_TCL = $(RX_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(RX_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(RX_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(RX_ROOT)/flow/padding.tcl

# Timing repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RX_ROOT)/flow/post_cts.tcl
