# ermhold_seq on sky130hd through the stock ORFS flow
# ERMHOLD_ROOT is the project's root, given by flow/flow.sh and the Makefile
export DESIGN_NAME = ermhold_seq
export DESIGN_NICKNAME = ermhold_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ERMHOLD_ROOT)/rtl/ermhold_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ERMHOLD_ROOT)/flow/constraint.sdc

# Timing at both Liberty corners of the kit
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2

# Floorplan
# The core is kept wide enough for one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.3
