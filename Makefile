# Bilrot build and checks

PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all test signoff check main clean

all: gmid ctrl layout

include mk/gmid.mk
include mk/ctrl.mk
include mk/layout.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/bilrot.toml

check: test signoff

main: all
	signoff sim signoff/bilrot.toml main_full --corner tt
	grep -E '^(code|trim|rms|gain)' build/signoff/bilrot.sim.main_full/spec/main_full/tt/command.log

clean:
	rm -rf build spec
