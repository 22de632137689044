# Bilrot control logic on sky130hd

BILROT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bilrot_ctrl
export DESIGN_NICKNAME = bilrot_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BILROT_HOME)/rtl/bilrot_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(BILROT_HOME)/rtl
export SDC_FILE = $(BILROT_HOME)/flow/bilrot_ctrl/constraint.sdc

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

# Repair at both extremes
# The flow repairs only the corners it loads, so the slow and fast views are
# both given and hold is repaired with a margin above zero.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
