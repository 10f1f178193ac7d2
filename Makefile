# ----------------------------------------------------------------------------
# Makefile    Build and sign off the Cestor library
# ----------------------------------------------------------------------------

SHELL        := /bin/bash
.SHELLFLAGS  := -eo pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

PYTHON_BASE  ?= python3
VENV         := build/venv
PY           := $(VENV)/bin/python

CELLS        := AON_NOR FOOT_SLP
GDS          := $(CELLS:%=build/gds/%.gds)
LEF          := $(CELLS:%=build/lef/%.lef)

.PHONY: all setup layout views lef-update signoff test acceptance clean

all: signoff

# ------------------------------------------------------------------ setup ---

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------- layout ---

layout: $(GDS)

build/gds/%.gds: layout/%.py cestor/*.py | setup
	@mkdir -p $(@D)
	$(PY) layout/$*.py $@

# ------------------------------------------------------------------ views ---

views: $(LEF)

build/lef/%.lef: build/gds/%.gds cdl/%.cdl cestor/lef.py
	$(PY) -m cestor.lef $< cdl/$*.cdl $* $@

# Committed LEF is renewed by hand after a layout change.
lef-update: views
	cp $(LEF) lef/

# ---------------------------------------------------------------- signoff ---

signoff: views
	signoff run signoff/cestor.toml

# ------------------------------------------------------------------ tests ---

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build
