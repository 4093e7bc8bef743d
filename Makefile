# 10-bit segmented R-2R DAC: set-up, build and checks
PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all setup model netlists main test pytest signoff clean

all: main

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

model: build/dac10_model.osdi

build/dac10_model.osdi: model/dac10_model.va
	mkdir -p build
	openvaf $< -o $@

# generated netlists and decks, rebuilt from their scripts every time
netlists: setup
	$(PYTHON) circuits/dac_core.py
	$(PYTHON) benches/make_decks.py

main: setup model netlists
	$(SIGNOFF) sim signoff/dac.toml ramp --corner tt
	$(PYTHON) doc/plot_ramp.py build/signoff doc/ramp_tt.png

pytest: setup model netlists
	$(PYTHON) -m pytest -q tests

signoff: setup model netlists
	$(SIGNOFF) run signoff/dac.toml

test: pytest signoff

clean:
	rm -rf build spec
