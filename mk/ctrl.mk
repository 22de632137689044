# Control logic

CTRL_BUILD := build/ctrl

.PHONY: ctrl weights-check

ctrl: weights-check $(CTRL_BUILD)/bilrot_ctrl.spice

weights-check:
	python3 scripts/gen_weights.py --check

# Yosys runs with a short TMPDIR because abc hangs on a long one
$(CTRL_BUILD)/bilrot_ctrl.json: rtl/bilrot_ctrl.sv rtl/bilrot_weights.svh scripts/synth_ctrl.tcl
	@test -n "$(PDK_ROOT)" || { echo "ctrl: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(CTRL_BUILD)
	@echo "ctrl: synthesising rtl/bilrot_ctrl.sv to sky130_fd_sc_hd"
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl

$(CTRL_BUILD)/bilrot_ctrl.spice: $(CTRL_BUILD)/bilrot_ctrl.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $@
