# PairedTank: the design's verbs. Every simulation runs through `signoff sim` (one bench, the corners
# asked for), which supplies the kit's models, the corner, {vdd} and the cells; runs land in build/.
SHELL := /bin/bash
RANGE ?= lp
PIN ?= $(if $(filter hg,$(RANGE)),-54,-50)
CONFIG := signoff/pairedtank.toml
CORNERS := typ,slow_hot,slow_cold,fast_cold,fast_hot
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: help venv typ corners wake test signoff crossings stimulus layout extract model sweep datasheet

help:
	@echo "make typ RANGE=lp PIN=-50      decode at typical (trim search, wake, payload)"
	@echo "make corners RANGE=hg PIN=-54  the same at the five corners"
	@echo "make wake                      wake, ready and servo-error figures, build/wake.png"
	@echo "make test                      pytest on the measurements"
	@echo "make signoff                   signoff run $(CONFIG)"
	@echo "make crossings                 each block's shortest bench at the crossing corners (not in CI)"

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

typ: venv
	signoff sim $(CONFIG) decode_$(RANGE) --corner typ --at pin=$(PIN) --out build/typ_$(RANGE)

corners: venv
	signoff sim $(CONFIG) decode_$(RANGE) --corner $(CORNERS) --at pin=$(PIN) --out build/corners_$(RANGE)

wake: venv
	signoff sim $(CONFIG) decode_lp --corner typ --out build/wake
	python3 -m ptrx.plots wake build/wake build/wake.png

test: venv
	python3 -m pytest

signoff: venv
	signoff run $(CONFIG)

# the crossing corners: crossings/pairedtank_crossings.toml, generated from $(CONFIG) by ptrx.crossings
crossings: venv
	python3 -m ptrx.crossings | cmp -s - crossings/pairedtank_crossings.toml || \
		{ echo "crossings/pairedtank_crossings.toml is stale: python3 -m ptrx.crossings > it"; exit 2; }
	signoff run crossings/pairedtank_crossings.toml -j 8

stimulus: venv
	python3 -m ptrx.stimulus

layout extract model sweep datasheet:
	@echo "make $@: not built yet (a later step of the plan: the drawn core, the Verilog-A model and the datasheet)"; exit 2
