# Control logic through the OpenROAD flow

PYTHON ?= python3
FLOW_BUILD := build/flow

.PHONY: flow

flow:
	$(PYTHON) -m bilrot.benches.flow --work $(FLOW_BUILD)
