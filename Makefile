# Bilrot build and checks

# Python packages go into a virtual environment under build/, because a system Python may refuse
# pip installs (externally managed). Its bin comes first on PATH, so every python3 that make and the
# sign-off benches start is the environment's.
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR := /tmp

PACKAGES := pytest matplotlib gdstk
# Longest first, so that make -j starts them early and the block configurations fill the gaps
CONFIGS := signoff/bilrot.toml signoff/bilrot_dual.toml signoff/bilrot_crossed.toml signoff/bilrot_ota.toml \
           signoff/bilrot_quad.toml signoff/bilrot_dac.toml signoff/bilrot_bias.toml signoff/bilrot_vcm.toml
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all packages test signoff check main clean $(SIGNOFF_RUNS)

all: packages gmid ctrl layout merge model

# Install the Python packages that the scripts and tests import
packages: build/packages.stamp

build/packages.stamp:
	mkdir -p build
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

include mk/gmid.mk
include mk/ctrl.mk
include mk/layout.mk
include mk/merge.mk
include mk/model.mk
include mk/flow.mk

test: all
	$(PYTHON) -m pytest -q tests

# Run every configuration; make -k -j N runs N side by side and goes on past a failed one
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: all
	signoff run -j $(SIGNOFF_JOBS) signoff/$*.toml

check: test signoff

main: all
	signoff sim signoff/bilrot.toml main_full --corner tt
	grep -E '^(out|code|trim|rms|gain)' build/signoff/bilrot.sim.main_full/spec/main_full/tt/command.log

clean:
	rm -rf build spec
