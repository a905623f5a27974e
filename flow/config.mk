FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM        = asap7
export DESIGN_NAME     = rx16_logic
export DESIGN_NICKNAME = rx16_logic
# the RTL is SystemVerilog
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# four OpenROAD threads: the bench counts as four cores (the architecture's run table)
export NUM_CORES = 4

# Synthesis maps on the slow libraries (the kit's default is the fast one). Placement, tree and
# routing repair both corners with the SDC's derate, and over-repair by a margin in ps.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  ?= 20
export SETUP_SLACK_MARGIN ?= 20

# No map of adders onto the platform's full-adder cells: a ripple of FAx1 costs about 60 ps a
# bit at the slow corner (20 bits of cdr_mm's frequency: -525 ps before placement), where
# Yosys's own carry tree, mapped by ABC, meets 1 GHz
export ADDER_MAP_FILE =

# a square core at 40% leaves the router room (at 55% and a density of 0.65 its first pass
# left 2,150 violations after 1,012 CPU s: doc/flow.md)
export CORE_UTILIZATION ?= 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# Kept out besides the platform's own list: the router's via-1 pads land 18 nm corner to corner
# from these cells' own M1 (M1.S.6), and AO211x2 holds a GATE.ACTIVE.S.4 marker of its own
# (design run G, doc/flow.md); override, as the platform's configuration sets the list after this file
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
                                 AOI21x1_ASAP7_75t_R OAI21x1_ASAP7_75t_R AO31x2_ASAP7_75t_R AO211x2_ASAP7_75t_R
# the platform's global-route script with M4 on half its tracks, so that fewer wire ends meet on
# adjacent M4 tracks (M4.S.5; design run H)
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute_m4.tcl

# CPU: no metric reports between steps, no last-gasp repair (the flow's own timing is
# judged again by flow/sta.tcl on the routed layout)
export SKIP_REPORT_METRICS = 1
export SKIP_LAST_GASP      = 1
