# Control logic

CTRL_BUILD := build/ctrl
CTRL_TOPS := bilrot_ctrl bilrot_dual_ctrl

.PHONY: ctrl weights-check

ctrl: weights-check $(CTRL_TOPS:%=$(CTRL_BUILD)/%.spice)

# Keep the Yosys netlists, which make would otherwise delete as intermediates
.SECONDARY: $(CTRL_TOPS:%=$(CTRL_BUILD)/%.json)

weights-check:
	python3 scripts/gen_weights.py --check

# Yosys runs with a short TMPDIR because abc hangs on a long one
$(CTRL_BUILD)/%.json: rtl/%.sv rtl/bilrot_ctrl.sv rtl/bilrot_weights.svh scripts/synth_ctrl.tcl
	@test -n "$(PDK_ROOT)" || { echo "ctrl: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(CTRL_BUILD)
	@echo "ctrl: synthesising rtl/$*.sv to sky130_fd_sc_hd"
	CTRL_TOP=$* TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/$*.synth.log -c scripts/synth_ctrl.tcl

$(CTRL_BUILD)/%.spice: $(CTRL_BUILD)/%.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py --top $* $< $@
