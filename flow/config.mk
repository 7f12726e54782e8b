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

# Buffer the ports with buf cells
# Magic's full rules flag licon.8a inside clkdlybuf4s15_1 once it is placed, and with
# that cell left out the port buffering takes the next delay cell, clkdlybuf4s25_1.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_*
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1

# Put the cells on the switched rail
# The platform's grid names its rail VDD and needs a die of about 31 um or more.
export PDN_TCL = $(ROOT)/flow/pdn.tcl
export PWR_NETS_VOLTAGES = VDDS 1.8

# Fix a die of a column slice's width
# Rows are 2.72 um and sites 0.46 um, so the core edges sit on that grid.
export DIE_AREA = 0 0 20.24 27.2
export CORE_AREA = 2.76 2.72 17.48 24.48

export NUM_CORES = 2
