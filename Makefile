# Bilrot build and checks

PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all test signoff main clean

all: gmid ctrl

include mk/gmid.mk
include mk/ctrl.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/bilrot.toml

main: all
	signoff sim signoff/bilrot.toml main_full --corner tt

clean:
	rm -rf build spec
