# ORFS design configuration of the sequencer on sky130hd
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)
PDK_ROOT ?= /opt/pdk
HD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/sequencer.sdc

# ss at 1.35 V and ff at 1.65 V bracket the supply (the kit has its 1.35 V view
# at -40 C only)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v65.lib

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# The stock repair after the clock tree would run without the SDC's own
# settings for a built tree, so it is skipped, and post_cts.tcl repairs after
# reading the SDC again. SDC_FILE is unset by then, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/sequencer.sdc

export NUM_CORES = 2
export OR_SEED = 17
