# INVAL: 256-bit 6T SRAM macro on IHP SG13G2.
#   make demo   the whole macro at typical: words written, words read, access time
#   make test   what CI runs: the measurement tests, then signoff on every configuration
# Needs ngspice and signoff on PATH and the IHP SG13G2 kit under $$PDK_ROOT.

PY      := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS    ?= $(shell nproc)

.PHONY: all venv decks test pytest signoff demo clean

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

signoff: venv
	signoff run signoff/inval.toml -j $(JOBS)

test: pytest signoff

demo: venv
	signoff sim signoff/inval.toml macro --corner tt --out build/demo -j 1
	$(PY) -m meas.demo build/demo

clean:
	rm -rf build
