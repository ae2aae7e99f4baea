# INVAL: 256-bit 6T SRAM macro on IHP SG13G2.
#   make demo   the whole macro at typical, one run (about 10 minutes): words written and
#               read, access time, read energy and its shares
#   make test   what CI runs: the measurement tests, then signoff on every configuration
#   make layout the drawn core (layout/core.tcl) into build/layout/, before any simulation
#   make cosim  the self-test in Icarus for the march benches' d_cosim (build/rtl/)
#   make bist-rtl, make flow   the self-test's Icarus benches, its OpenROAD flow
# Outside CI (results in notes/ and the datasheet):
#   make crossings  the short benches at the crossings of the ranges (about 4 minutes with
#               make -j 4 on 8 cores): bench/crossings.mk
#   make model-curves  the model's failure-rate curves (doc/pfail_*.png)
#   make shmoo, make curves   the sae_tst shmoo and the datasheet's other curves (doc/)
# Needs ngspice (with d_cosim), magic, Icarus Verilog, Yosys, OpenROAD with
# OpenROAD-flow-scripts ($$FLOW_HOME), signoff on PATH and the IHP SG13G2 kit under $$PDK_ROOT.

PY      := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS    ?= $(shell nproc)

.PHONY: all venv decks layout cosim test pytest signoff demo clean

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

# the self-test in Icarus, as the march benches' d_cosim runs it (bench/march.sp and
# march_words.sp read build/rtl/march_cosim.vvp)
cosim: build/rtl/march_cosim.vvp
build/rtl/march_cosim.vvp: bench/march_cosim.sv rtl/inval_bist.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ bench/march_cosim.sv rtl/inval_bist.sv

# every configuration in signoff/: the drawn core, then the macro's rows
signoff: venv layout cosim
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

# the datasheet's read-failure curves (not part of make test): the model bench at ss over
# VDD 1.00-1.32 V (eight runs, about a minute each, two at a time) and, at 1.08 V, over the
# development time t_se; writes doc/pfail_vdd.png and doc/pfail_sense_time.png
.PHONY: model-curves
model-curves: venv layout
	$(PY) -m model.curves --out build/model-curves --jobs 2

# the crossings (not part of make test): bench/crossings.mk
include bench/crossings.mk

# the March C- controller's Icarus benches (rtl/Makefile): failures, reset_unknown_outputs
.PHONY: bist-rtl
bist-rtl:
	$(MAKE) -s -C rtl check

# the March C- controller through the kit's stock OpenROAD flow into build/flow/ (about
# 2 minutes on 2 cores): route_violations, setup_slack_ns, hold_slack_ns (flow/run.sh)
.PHONY: flow
flow:
	flow/run.sh

# the datasheet's curves, outside CI, into build/curves/ and doc/ (doc/curves.py; figures
# and run times in notes/curves.md). make shmoo: the sae_tst shmoo (bench/shmoo.sp, from
# bench/gen_shmoo.py) at tt, ss and ff at 1.08, 1.2 and 1.32 V, 8 transients of 30-50 s a
# supply (about 45 CPU-minutes, 25 minutes on 2 cores); doc/shmoo.png. make curves:
# the snm bench's butterfly at fs, 1.08 V (mean models and 30 samples), the macro's access
# at tt at three supplies (three runs of about 10 minutes) and the split bench at the
# five corners (about 40 s a run); doc/butterfly_fs.png, access_vdd.png, split_corners.png.
CURVES  := build/curves
SIM     := signoff sim signoff/inval.toml
.PHONY: shmoo curves
shmoo: venv layout
	$(PY) bench/gen_shmoo.py
	$(SIM) shmoo --corner tt --samples 0 --at vdd=1.08,1.2,1.32 -j 2 --out $(CURVES)/shmoo_tt
	$(SIM) shmoo --corner ss --samples 0 --at vdd=1.08,1.2,1.32 -j 2 --out $(CURVES)/shmoo_ss
	$(SIM) shmoo --corner ff --samples 0 --at vdd=1.08,1.2,1.32 -j 2 --out $(CURVES)/shmoo_ff
	$(PY) doc/curves.py shmoo

curves: venv layout
	$(SIM) snm --corner fs --at vdd=1.08 --samples 0 -j 2 --out $(CURVES)/snm_fs_mean
	$(SIM) snm --corner fs --at vdd=1.08 --samples 30 -j 2 --out $(CURVES)/snm_fs
	$(SIM) split --corner tt,ss,ff,sf,fs --samples 0 -j 2 --out $(CURVES)/split
	$(SIM) macro --corner tt --samples 0 --at vdd=1.08,1.2,1.32 -j 2 --out $(CURVES)/macro_tt
	$(PY) doc/curves.py butterfly access split
