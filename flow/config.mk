# decoder: the gain decoder's logic view (rtl/decoder.sv) through the stock OpenROAD flow
# (OpenROAD-flow-scripts at $FLOW_HOME, platform sky130hd). Run by flow/run_flow.sh:
#   make -C $FLOW_HOME DESIGN_CONFIG=<abs>/flow/config.mk WORK_HOME=<abs folder> NUM_CORES=2
# Paths are absolute, from this file's own folder.
FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/decoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SystemVerilog through the slang front end built into yosys
export SYNTH_HDL_FRONTEND = slang

# About 20 cells: a 60 x 60 um die holds them, the 19 pins on its edges and the platform's
# power grid; the core leaves 5 um for the pins.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# The two corners the flow repairs and reports (slow: ss, 100 C, 1.60 V; fast: ff, -40 C,
# 1.95 V), in place of the platform's typical one; a small hold margin so that repair leaves
# the fast corner some room.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Port buffers: a plain buffer (the default picks delay cells on a block this small)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
