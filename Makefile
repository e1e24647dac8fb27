# ----------------------------------------------------------------------------
# Makefile    build, benches and sign-off of Fretick
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK  := ihp-sg13g2
export TMPDIR ?= /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test unit lint tune loop dco dco-box dco-mismatch duty power signoff clean

all: test

# ---- set-up -----------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- tests ------------------------------------------------------------------
unit: setup
	$(PYTHON) -m pytest -q tests

lint:
	verilator --lint-only -Wall -Irtl rtl/*.sv --top-module fretick_logic

tune:
	python3 model/tune/run_tune.py

# ---- benches at typ ---------------------------------------------------------
loop: setup
	signoff sim signoff/fretick.toml loop --corner typ
	LOOP_PLOT=doc/plots/lock_transient.png $(PYTHON) benches/loop_plot.py \
	    build/signoff/fretick.sim.loop/spec/loop/typ

dco: setup
	DCO_TABLE=1 DCO_PLOT=doc/plots/dco_tuning.png signoff sim signoff/fretick.toml dco --corner typ

# Reduced DCO bench at the 16 conditions of the box into doc/dco_box.md, and
# under mismatch at one corner, with AT's settings if given ('vdd=1.14
# temp=-40'), into doc/dco_mismatch_CORNER.md
CORNER ?= typ
AT     ?=

dco-box: setup
	$(PYTHON) benches/dco_range.py box

dco-mismatch: setup
	$(PYTHON) benches/dco_range.py mismatch $(CORNER) $(AT)

duty: setup
	signoff sim signoff/fretick.toml duty --corner typ

# Power by block at typ into doc/power.md, beside the loop bench's log when
# `make loop` has left one
power: setup
	signoff sim benches/power_split.toml power --corner typ

# ---- sign-off ---------------------------------------------------------------
signoff: setup
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
