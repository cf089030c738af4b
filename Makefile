# wurx

SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml %corners.toml,$(wildcard signoff/*.toml))

.PHONY: all build deps main check test signoff crossings mismatch datasheet-plots clean
all: main

include mk/seq.mk
include mk/layout.mk
include mk/model.mk

# Python packages the project imports (tests and plots), from PyPI by name.
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

build: deps seq layout

main: build
	mkdir -p build/main
	signoff sim signoff/wurx.toml rx_carrier --corner tt | tee build/main/rx_carrier_tt.txt
	$(PYTHON) tools/plot_rx.py build/signoff/wurx.sim.rx_carrier/spec/rx_carrier/tt/rx.dat build/main/rx_carrier_tt.png

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

# outside CI: each block's shortest bench at the crossings, rx_carrier at four start phases
crossings: build
	$(PYTHON) tools/crossings.py --out build/crossings --doc doc/crossings.md

# outside CI: rx_quiet at tt over 10 mismatch seeds and once without, on every core (about 2.5 CPU-hours)
mismatch: build
	$(PYTHON) tools/mismatch.py --out build/mismatch --doc doc/mismatch.md $(MISMATCH_FLAGS)

# outside CI, after `make check`: the corners' parameter files that signoff's model_resp runs
# made, then the datasheet's gain plots from the model on them and signoff's conversion_gain
datasheet-plots: model deps
	mkdir -p build/model/params
	for corner in tt ss ff; do \
	  cp build/signoff/wurx/spec/model_resp/$$corner/params.txt build/model/params/model_params_$$corner.txt; \
	done
	$(PYTHON) tools/plot_response.py --response-png doc/response.png --corners-png doc/gain_corners.png

clean:
	rm -rf build
