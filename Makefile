# 10-bit segmented R-2R DAC: set-up, build and checks
PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all setup model generate logic layout main test pytest signoff crossings perimeter curves clean

all: main

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

model: build/dac10_model.osdi build/dac10_pins.osdi

build/dac10_model.osdi: model/dac10_model.va model/dac10_network.vams
	mkdir -p build
	openvaf $< -o $@

build/dac10_pins.osdi: model/dac10_pins.va model/dac10_network.vams
	mkdir -p build
	openvaf $< -o $@

# rewrites the committed netlists and decks from their scripts; tests/test_benches.py fails while they differ
generate: setup
	$(PYTHON) circuits/dac_core.py
	$(PYTHON) benches/make_decks.py

# register logic on the kit's cells, synthesised by the stock flow for the whole-circuit bench
LOGIC_SYNTH := build/logic/synth/results/sky130hd/dac_registers/base/1_2_yosys.v

logic: build/logic/dac_registers.spice

$(LOGIC_SYNTH): rtl/dac_registers.sv flow/config.mk flow/constraint.sdc
	rm -rf build/logic/synth && mkdir -p build/logic
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/logic/synth NUM_CORES=1 synth \
		> build/logic/synth.log 2>&1 || { tail -20 build/logic/synth.log; exit 1; }

build/logic/dac_registers.spice: $(LOGIC_SYNTH) benches/gate_netlist.py | setup
	$(PYTHON) benches/gate_netlist.py $< $@

# ladder core layout; a generator that refused its box draws nothing, so its message fails the build
layout: build/layout/dac_core.gds

build/layout/dac_core.gds: layout/dac_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
		> build/layout/magic.log 2>&1 < /dev/null || { grep "^bus" build/layout/magic.log; tail -3 build/layout/magic.log; rm -f $@; exit 1; }
	@if grep -n "must be at least" build/layout/magic.log; then rm -f $@; exit 1; fi
	grep -E "^(centroid|bus|size)" build/layout/magic.log

build/extracted/dac_core.spice: build/layout/dac_core.gds circuits/dac_core.py signoff/dac_core.toml
	$(SIGNOFF) extract signoff/dac_core.toml dac_core

main: setup model logic layout
	$(SIGNOFF) sim signoff/dac.toml ramp --corner tt
	$(PYTHON) doc/plot_ramp.py build/signoff/dac.sim.ramp/spec/ramp/tt build/ramp_tt.png "make at tt"

pytest: setup model logic layout build/extracted/dac_core.spice
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration needs one core for about a minute, so it runs beside the DAC's
# instead of after it. Its log follows the DAC's, and either verdict's failure fails the target.
signoff: setup model logic layout
	mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/dac_core.toml > build/signoff_dac_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run signoff/dac.toml || status=$$?; \
	wait $$core || status=$$?; \
	cat build/signoff_dac_core.log; \
	exit $$status

test: pytest signoff

# shortest bench of each block at the crossings of benches/crossings.toml, outside CI, then the
# whole circuit, its step guard and the shifter at the skewed corners
CROSSING_BENCHES := opamp_dc stability settling decoder trim_leg transfer
CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ss_rc_low,ff_rc_high
SKEWED_BENCHES := whole whole_step level_shifter
SKEWED_CORNERS := fs_cold,sf_hot

crossings: setup model logic layout
	mkdir -p build/crossings
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 \
		--out build/crossings/runs > build/crossings/sim.log 2>&1 || status=$$?; \
	test -s build/crossings/runs/spec/values.csv || status=1; \
	$(SIGNOFF) sim benches/crossings.toml $(SKEWED_BENCHES) --corner $(SKEWED_CORNERS) -j 2 \
		--out build/crossings/skewed > build/crossings/skewed.log 2>&1 || status=$$?; \
	test -s build/crossings/skewed/spec/values.csv || status=1; \
	{ echo "# make crossings, exit status $$status"; echo; cat build/crossings/sim.log; echo; \
	  cat build/crossings/runs/spec/table.md build/crossings/runs/spec/values.csv; echo; \
	  cat build/crossings/skewed.log; echo; \
	  cat build/crossings/skewed/spec/table.md build/crossings/skewed/spec/values.csv; } > build/crossings/crossings.md 2>&1; \
	cat build/crossings/crossings.md; exit $$status

# stability at ff_hot with the res_high_po perimeter capacitance that neither model nor extraction carries
perimeter: setup model layout
	$(SIGNOFF) sim signoff/dac.toml stability --corner ff_hot --out build/perimeter
	$(PYTHON) benches/perimeter.py build/perimeter ff_hot

# the committed curves, redrawn from one signoff run of each configuration, named in their titles:
# make curves RUN_NAME="CI run of commit abc1234"
RUN ?= build/signoff/dac
CORE_RUN ?= build/signoff/dac_core
PYTHON_LAYOUT ?= $(PYTHON_EXE)

curves: setup layout
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to the name of the run, for the titles"; exit 1; }
	$(PYTHON) doc/plot_datasheet.py $(RUN) --run "$(RUN_NAME)"
	$(PYTHON) doc/plot_ramp.py $(RUN)/spec/ramp/tt doc/ramp_tt.png "$(RUN_NAME)"
	$(PYTHON_LAYOUT) doc/plot_layout.py draw build/layout/dac_core.gds build/layout/dac_core.png
	$(PYTHON) doc/plot_layout.py title build/layout/dac_core.png doc/dac_core_layout.png \
		"dac_core, drawn by layout/dac_core.tcl, $(RUN_NAME)"

clean:
	rm -rf build spec
