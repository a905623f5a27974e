# rx16_logic through the kit's stock OpenROAD flow on ASAP7 at 1 GHz (bench flow, flow/run.py).
# Build products go to build/flow/ under the project's root; none is committed.
# (Make keeps the blanks before a trailing comment in a value: comments stand above.)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM        = asap7
export DESIGN_NAME     = rx16_logic
export DESIGN_NICKNAME = rx16_logic
# the RTL is SystemVerilog
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# the project's share of the machine: two OpenROAD threads
export NUM_CORES = 2

# Synthesis maps on the slow libraries (the kit's default is the fast one). Placement, tree and
# routing repair both corners with the SDC's derate, and over-repair by a margin in ps.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  ?= 20
export SETUP_SLACK_MARGIN ?= 20

# a square core at 40% leaves the router room
export CORE_UTILIZATION ?= 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55
