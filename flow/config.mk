# lpf_sar on sky130hd
export DESIGN_NAME = lpf_sar
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources and constraints
export VERILOG_FILES = $(PROJECT_DIR)/rtl/lpf_sar.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --threads 1
export ABC_CLOCK_PERIOD_IN_PS = 62500

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Build a tree for the gated clock only
# A tree on clk itself holds one sink on each side of the gate, and CTS then balances the
# latch against the registers with a chain of delay buffers that keeps toggling after cal_done.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clock

# Repair after the tree in the hook, with the port budgets moved onto it
# The flow drops SDC_FILE after synthesis, so the hook reads the constraints under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export LPF_SAR_SDC = $(SDC_FILE)

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
