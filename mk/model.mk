# Verilog-A model

MODEL_BUILD := build/model

.PHONY: model

model: $(MODEL_BUILD)/bilrot.osdi

$(MODEL_BUILD)/bilrot.osdi: model/bilrot.va
	@mkdir -p $(MODEL_BUILD)
	@echo "model: compiling $< with OpenVAF"
	openvaf $< -o $@

# Model over 16 trim and 32 phase codes at the five corners, recorded in doc/ (not part of CI)
.PHONY: sweep
sweep: all
	$(PYTHON) scripts/sweep.py
