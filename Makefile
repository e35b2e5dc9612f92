VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt
CORNERS := tt ss_hot ss_cold ff_cold
CONFIG := signoff/lo.toml
CROSSINGS := signoff/crossings.toml
# Every configuration but the macro's is one drawn block's (or a block and its dummy).
BLOCK_CONFIGS := $(filter-out $(CONFIG) $(CROSSINGS) %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build venv gmid model gds netlists layout layout-plots test signoff block-configs bench-% record-gate-dc record-power-up record-crossings \
	record-settling record-sensitivity record-mismatch datasheet clean

all: build

# BUILD
build: venv gmid cosim layout model

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

gmid: $(foreach corner,$(CORNERS),build/gmid/nfet_$(corner).csv)

build/gmid/nfet_%.csv: tools/gmid.py tools/kit.py signoff/lo.limits.toml | venv
	$(PYTHON) tools/gmid.py --corner $*

include rtl/rtl.mk

# TANK MODEL
model: build/model/tank.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
# Every drawn block is written by layout/draw.py from its own layout/BLOCK.py.
DRAWN := $(basename $(notdir $(filter-out layout/draw.py,$(wildcard layout/*.py))))

gds: $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

build/gds/%.gds: layout/%.py layout/draw.py | venv
	$(PYTHON) layout/draw.py --out build/gds $*

# The second divider and its dummy draw their rows with the first divider's code.
build/gds/cml_divider.gds: layout/quad_divider.py
build/gds/cml_divider_dummy.gds: layout/cml_divider.py layout/quad_divider.py

# Benches simulate Magic's capacitance-only extraction with its parallel fingers
# reduced to one instance a group, which runs the loaded tank about twice as fast.
netlists: $(foreach cell,$(DRAWN),build/netlist/$(cell).spice)

build/netlist/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml tools/reduce_netlist.py | venv
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/reduce_netlist.py build/extracted/$*.spice $@

# The dummy signs off in its divider's configuration.
build/netlist/cml_divider_dummy.spice: build/gds/cml_divider_dummy.gds cells/cml_divider_dummy.spice signoff/cml_divider.toml \
		tools/reduce_netlist.py | venv
	signoff extract signoff/cml_divider.toml cml_divider_dummy
	$(PYTHON) tools/reduce_netlist.py build/extracted/cml_divider_dummy.spice $@

layout: gds netlists

# Pictures of the drawn blocks for the datasheet; needs a Python with KLayout's module.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-plots: gds
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) tools/plot_layout.py build/gds/$$cell.gds doc/plots/layout_$$cell.png --width 500 || exit 1; done

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: build
	for config in $(BLOCK_CONFIGS); do signoff run $$config || exit 1; done
	signoff run $(CONFIG)
	signoff run $(CROSSINGS)

block-configs:
	@echo $(BLOCK_CONFIGS)

bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

# RECORDED RUNS
record-gate-dc: build
	$(PYTHON) tools/record_gate_dc.py --out runs/varactor_gate_dc.md

record-power-up: build
	$(PYTHON) tools/record_power_up.py --corner ss_cold --out runs/power_up_ss_cold.md

record-crossings: build
	$(PYTHON) tools/record_crossings.py --out runs/crossings.md

record-settling: build
	$(PYTHON) tools/record_settling.py --out runs/vco_settling.md --jobs 2

record-sensitivity: build
	$(PYTHON) tools/record_sensitivity.py --out runs/input_sensitivity.md

record-mismatch: build
	$(PYTHON) tools/record_mismatch.py --samples 300 --out runs/iq_mismatch_300.md

clean:
	rm -rf build

# DATASHEET
# Run in a clean clone after .ci/run: it reads build/signoff of that run, the
# records in runs/ and its own runs of the drawn tank, and writes doc/datasheet.md.
# Needs matplotlib, which the tests and the sign-off do not.
RUN ?= build/signoff

datasheet: build
	$(VENV)/bin/pip install -q matplotlib
	mkdir -p build/datasheet
	for corner in $(CORNERS); do \
		$(PYTHON) tools/datasheet.py --corner $$corner --csv build/datasheet/tuning_$$corner.csv \
			--plot build/datasheet/tuning_$$corner.png || exit 1; \
	done
	cp build/datasheet/tuning_tt.csv doc/tuning_tt.csv
	cp build/datasheet/tuning_tt.png doc/plots/tuning_tt.png
	$(PYTHON) tools/block_power.py --corner tt --out build/datasheet/power_tt.csv
	$(PYTHON) tools/write_datasheet.py --run $(RUN)
