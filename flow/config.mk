# wake_seq on sky130hd

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_seq
export PLATFORM = sky130hd

# Read the RTL with slang, waking in the release cycle unless WAKE_CYCLES is given
WAKE_CYCLES ?= 0
export VERILOG_FILES = $(ROOT)/rtl/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WAKE_CYCLES $(WAKE_CYCLES)
export SDC_FILE = $(ROOT)/flow/wake_seq.sdc

# Time and repair at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fix a small die
# Rows are 2.72 um and sites 0.46 um, so the core edges sit on that grid.
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.06 5.44 34.96 35.36

export NUM_CORES = 2
