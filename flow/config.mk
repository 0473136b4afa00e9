FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = pll_ctrl

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pll_counter.sv \
                       $(PROJECT_ROOT)/rtl/pll_window.sv \
                       $(PROJECT_ROOT)/rtl/pll_presence.sv \
                       $(PROJECT_ROOT)/rtl/pll_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# typedefs, enums and functions with int arguments need the SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# synthesis maps to the slow library; the flow then times and repairs slow and fast together
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

export NUM_CORES ?= 1
