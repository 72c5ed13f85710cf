SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl sim test check signoff clean

all: netlists rtl

# SCHEMATICS
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch | build/netlists
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists -N $*.spice $<
	@test -s $@

build/netlists:
	mkdir -p $@

# LOGIC
rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# MAIN JOB
sim: all
	signoff sim signoff/channel.toml channel --corner tt

# TESTS
check:
	tclsh tests/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all check signoff

clean:
	rm -rf build
