# INVAL: 256-bit 6T SRAM macro on IHP SG13G2.
#   make demo   the whole macro at typical, one run (about 10 minutes): words written and
#               read, access time, read energy and its shares
#   make test   what CI runs: the measurement tests, then signoff on every configuration
#   make crossings  the short benches at the crossings of the ranges, outside CI (about
#               4 minutes with make -j 4 on 8 cores): bench/crossings.mk
#   make layout the drawn core (layout/core.tcl) into build/layout/, before any simulation
# Needs ngspice, magic and signoff on PATH and the IHP SG13G2 kit under $$PDK_ROOT.

PY      := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS    ?= $(shell nproc)

.PHONY: all venv decks layout test pytest signoff demo clean

all: test

venv: .venv/.done
.venv/.done: requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the macro-level decks are generated from meas/pattern.py
decks: venv
	$(PY) bench/gen_decks.py

pytest: venv
	$(PY) -m pytest -q tests

# the drawn core, from the kit's device generators: its GDS is never committed; every
# configuration reads it (core.toml checks it, inval.toml's benches run its extraction)
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl > build-layout.log 2>&1 || { cat build-layout.log; exit 1; }
	@rm -f build-layout.log

# every configuration in signoff/: the drawn core, then the macro's rows
signoff: venv layout
	signoff run signoff/core.toml -j $(JOBS)
	signoff run signoff/inval.toml -j $(JOBS)

test: pytest signoff

# the demo: one run of the macro bench at typical on the mean models, then the words
# written and read and the figures. A missed row is printed, not fatal (signoff sim exits
# 1 for it); a simulation that fails (no waveform, an ngspice error) fails the demo.
DEMO    ?= build/demo

demo: venv layout
	@echo "demo: the whole INVAL macro on transistors at typical (1.2 V, 27 C), one run on the"
	@echo "demo: mean models: about 10 minutes on one core, with no output until it ends."
	@echo "demo: run folder $(DEMO)"
	@signoff sim signoff/inval.toml macro --corner tt --samples 0 --out $(DEMO) -j 1; \
	  $(PY) -m meas.demo $(DEMO)

clean:
	rm -rf build

# the crossings (not part of make test): bench/crossings.mk
include bench/crossings.mk
