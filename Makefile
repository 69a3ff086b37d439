# utgmc: one Makefile for every stage of the SKY130 flow.
#   make        main job: tool check, hand analysis, device characterisation, sizing, filter
#               prototype, R/C spread, milestone report (build/report.md)
#   make test   the tests (CI): ends with "N passed, N failed"
# Everything generated goes to build/ (git-ignored); the Python venv to .venv/ (git-ignored).

SHELL   := /bin/bash
BUILD   := build
VENV    := .venv
PY      := $(VENV)/bin/python
NPROC   := $(shell nproc 2>/dev/null || echo 2)
# Benches are separate ngspice processes: run them in parallel by default.
MAKEFLAGS += -j$(NPROC)
TOOLS   := ngspice tclsh magic netgen
export PDK_ROOT ?= /opt/pdk
# One thread per process: runs are parallel processes (make -j, the drivers' own job lists), and
# OpenMP threads spin against them on a small machine. ngspice itself obeys only its num_threads
# variable, which the shared runner (tcl/lib/spice.tcl) sets in each run's .spiceinit; this export
# holds the OpenMP runtime of every other tool to one thread too.
export OMP_NUM_THREADS := 1

.DEFAULT_GOAL := all
.PHONY: all check spec-check venv analysis devchar probe sizing filter rcspread report test clean help
.DELETE_ON_ERROR:

all: report datasheet study-cases-check layout-png

help:
	@sed -n 's/^##  *//p' Makefile

## check      tools and kit present (clear error naming what is missing)
check:
	@tclsh tcl/check_tools.tcl $(TOOLS)

## venv       Python venv with sympy and numpy from PyPI (hand analysis only)
venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	@command -v python3 >/dev/null || { echo "ERROR: python3 not found (needed for the venv)"; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

include mk/*.mk

# every test group's name, for the recipes of its target and of the prerequisites it builds
# (tests/lib/timed_shell and the ngspice runner charge their time and runs to it)
$(foreach g,$(TEST_GROUPS),$(eval test-$(g): export TEST_GROUP := $(g)))

clean:
	rm -rf $(BUILD)
