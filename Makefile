# haysplit build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias phasegen bootstrap ota cmfb capdac mdacswitch comparator ladder refmux
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/haysplit.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

# the measurements run in the project's own Python, which .ci/setup installs
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

# KLayout's Python, which reads the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists layout picture test full bench signoff crossed plots model engine flow pending clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked for its .subckt line
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; exit 1; }

# the drawn MDAC, remade on every call because it takes seconds
layout: netlists
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/mdac.py build/layout/mdac.gds

# the datasheet's picture of the drawn MDAC
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/mdac.gds mdac doc/mdac_layout.png 560

test:
	python3 -m pytest -q tests

# the whole stage at one corner, printing its figures
full: netlists layout
	signoff sim $(CONFIG) full --corner $(CORNER)

bench: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists layout
	signoff run $(CONFIG) -j $(JOBS)

# each block's shortest bench at the crossed corners, outside CI; results in the page Crossed corners.
# The sub-ADC bench takes four runs of about 4 minutes a corner, so it runs only where the passives
# oppose the transistors, which is what moves the ladder against the comparators.
CROSSED := sf,fs,ss_hot,ff_cold_low,ff_hot_low,ss_bcs,ff_wcs
CROSSED_BENCHES := ota_gain loop startup switch dac comparator cmstart mdac_settling
crossed: netlists layout
	@mkdir -p build/crossed
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j $(JOBS) \
		--out build/crossed/blocks >build/crossed/blocks.txt 2>&1; \
		status=$$?; cat build/crossed/blocks.txt; \
		signoff sim corners/crossed.toml subadc --corner ss_bcs,ff_wcs -j $(JOBS) \
		--out build/crossed/subadc >build/crossed/subadc.txt 2>&1 || status=1; \
		cat build/crossed/subadc.txt; exit $$status

# datasheet plots from the last whole sign-off run
plots:
	python3 -m pip install -q -e '.[plot]'
	python3 -m haysplit.plots --full build/signoff/haysplit/spec/full/tt/full.dat \
		--settling build/signoff/haysplit/spec/settling/tt_temp_0/settling.dat \
		--transfer build/signoff/haysplit/spec/model/tt \
		--ota-gain build/signoff/haysplit/spec/ota_gain \
		--spectrum build/signoff/haysplit/spec/model/tt/record_pattern.txt --out doc

# the real-number model on one input record and error pattern, at the typical corner's parameters unless
# PARAMS is given; MODEL_ARGS passes +before=N, +after=N, +mode_a=, +mode_b= or +seed=
PARAMS ?= tests/cases/params_typical.txt
ERRORS ?= tests/cases/errors_three_sigma.txt
INPUT ?= build/model/sine.txt
CYCLES ?= 409
MODEL_ARGS ?=
MODEL_SOURCES := model/half.sv model/backend.sv model/haysplit_model.sv rtl/clock_gate.sv rtl/trim_engine.sv

build/model/haysplit_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

build/model/sine.txt: haysplit/sine.py
	@mkdir -p build/model
	python3 -m haysplit.sine --cycles $(CYCLES) --points 4096 --dbfs -0.5 --out $@

model: build/model/haysplit_model $(INPUT)
	vvp -n build/model/haysplit_model +params=$(PARAMS) +errors=$(ERRORS) +input=$(INPUT) \
		+record=build/model/record.txt $(MODEL_ARGS)
	python3 -m haysplit.spectrum build/model/record.txt --cycles $(CYCLES)

# the trim engine's bench against the estimator, and its reset test, both in Icarus
engine:
	python3 -m haysplit.engine_bench build/engine

# the trim engine through the kit's stock OpenROAD flow, on two cores
flow:
	NUM_CORES=2 bash flow/run.sh build/flow

pending:
	@cat signoff/pending

clean:
	rm -rf build
