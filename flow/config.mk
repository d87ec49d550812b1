# bb_testdec flow settings

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = bb_testdec
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bb_testdec.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Note that every tool gets one thread, because the machine's cores are shared with other runs.
export NUM_CORES = 1

# repair and report at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Note that the core is far larger than six cells need, because the stock grid's TopMetal1 straps need about 54 um of core width.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.6
