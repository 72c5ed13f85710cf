SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
FIXTURES := build/subckt/beta_reference.spice build/subckt/dpi_membrane.spice
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(filter-out layout/helpers.tcl,$(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl layout pictures flow sim test check cases signoff crossings model-records clean

all: netlists rtl layout

# SCHEMATICS
netlists: $(NETLISTS) $(FIXTURES)

build/netlists/%.spice: cells/%.sch | build/netlists
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists -N $*.spice $<
	@test -s $@

build/netlists:
	mkdir -p $@

# Cells that a drawn block's bench uses only as its fixture, netlisted as subcircuits for .include.
build/subckt/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/subckt
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/subckt -N $*.spice $<
	@grep -q '^\.subckt $*' $@

# LAYOUT
# Each script writes its cell, the kit's device subcells and a GDS copy into build/layout.
# Magic exits 0 when a script fails, so the log and the outputs are checked instead.
layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/helpers.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@! grep -q '^Error parsing' build/layout/$*.log
	@test -s $@ && test -s build/layout/$*.gds

# The picture is committed and must be remade after a layout change.
pictures: doc/dpi_membrane_layout.png doc/dpi_synapse_layout.png

doc/%_layout.png: build/layout/%.mag scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/$*.gds $@ 900

# LOGIC
rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

flow:
	bash scripts/flow.sh

# MAIN JOB
sim: all
	signoff sim signoff/channel.toml channel --corner tt

# TESTS
check:
	tclsh tests/all.tcl

# The test inputs are committed, and tests/cases.test fails until they are remade after a change
# of the generator.
cases:
	tclsh tests/cases/make_cases.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all check signoff

# CROSSINGS
# Corners outside CI's three, run by hand before the corners are closed and never by CI.
crossings: all
	python3 crossings/run.py

# MODEL RECORDS
# Sweeps too long for CI, run on the model with its parameters from one run of the model bench at tt.
MODEL_BENCH := build/model/bench_tt

model-records: all
	rm -rf $(MODEL_BENCH)
	signoff sim signoff/channel.toml model --corner tt --out $(MODEL_BENCH)
	tclsh model/records.tcl $(MODEL_BENCH)/spec/model/tt/model.params build/model

clean:
	rm -rf build
