SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/notrsw.toml
TYPICAL := tt_27C_1v80
XSCHEM_HOME := $(CURDIR)/build/xschem/home

netlists := build/xschem/sw_leg.spice build/spice/trsw_seq.spice

.PHONY: all test sparam signoff leg clean

all: $(netlists)

# xschem leaf to spice; xschem needs its own folder under HOME
build/xschem/sw_leg.spice: xschem/sw_leg.sch xschem/sw_leg.sym xschem/xschemrc
	mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o build/xschem $<
	grep -q '^\*\*\.subckt sw_leg ' $@

# sequencer to kit cells, then spice with the kit's port order
build/synth/trsw_seq.json: rtl/trsw_seq.sv scripts/synth_seq.tcl
	mkdir -p build/synth
	TMPDIR=/tmp TERM=xterm yosys -q -l build/synth/yosys.log -c scripts/synth_seq.tcl

build/spice/trsw_seq.spice: build/synth/trsw_seq.json scripts/seq_spice.py
	mkdir -p build/spice
	$(PYTHON) scripts/seq_spice.py $< $@

test: all
	$(PYTHON) -m unittest discover -s tests -t . -v

# main job: the s-parameter bench at the typical corner
sparam: all
	signoff sim $(CONFIG) sparam --corner $(TYPICAL) --samples 0

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
