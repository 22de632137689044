# Bilrot dual control logic on sky130hd

# Take the single rotator's platform, corners and repair settings
include $(dir $(lastword $(MAKEFILE_LIST)))../bilrot_ctrl/config.mk

export DESIGN_NAME = bilrot_dual_ctrl
export DESIGN_NICKNAME = bilrot_dual_ctrl

export VERILOG_FILES = $(BILROT_HOME)/rtl/bilrot_ctrl.sv $(BILROT_HOME)/rtl/bilrot_dual_ctrl.sv
export SDC_FILE = $(BILROT_HOME)/flow/bilrot_dual_ctrl/constraint.sdc

# Floorplan
# Two rotators hold twice the cells of one, so the core gets 2.25 times the
# single rotator's area at the same placement density.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 10 10 85 85

# Synthesis
# Yosys extracts half adders from the two table decodes, and one whose sum is
# unused leaves a net with a driver and no load. The SPEF has no parasitics for
# such a net and the timing script counts it as unannotated, so the adder
# mapping is turned off.
export ADDER_MAP_FILE =
