# Bilrot build and checks

PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all test signoff check main clean

all: gmid ctrl layout model

include mk/gmid.mk
include mk/ctrl.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

test: all
	$(PYTHON) -m pytest -q tests

# Run every configuration, then fail if any did
signoff: all
	status=0; for config in signoff/bilrot.toml signoff/bilrot_ota.toml signoff/bilrot_crossed.toml; do \
	  signoff run $$config || status=1; done; exit $$status

check: test signoff

main: all
	signoff sim signoff/bilrot.toml main_full --corner tt
	grep -E '^(code|trim|rms|gain)' build/signoff/bilrot.sim.main_full/spec/main_full/tt/command.log

clean:
	rm -rf build spec
