SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/notrsw.toml
TYPICAL := tt_27C_1v80
XSCHEM_HOME := $(CURDIR)/build/xschem/home

netlists := build/xschem/sw_leg.spice build/spice/trsw_seq.spice

.PHONY: all deps test sparam leg signoff plots clean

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

# python packages of the post scripts
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r $<
	touch $@

test: all deps
	$(PYTHON) -m unittest discover -s tests -t . -v

# main job: the s-parameter bench at the typical corner
sparam: all deps
	signoff sim $(CONFIG) sparam --corner $(TYPICAL) --samples 0

# design-time runs of one leg: on-resistance and off capacitance at each corner,
# then the off leg's margin against the vcm ratio at the fast hot corner
leg: all deps
	for corner in tt_27C_1v80 ss_m40C_1v62 ss_85C_1v62 ff_85C_1v62; do \
	  signoff sim $(CONFIG) leg_sparam --corner $$corner --samples 0 || exit 1; \
	done
	signoff sim $(CONFIG) leg_power --corner ff_85C_1v62 --samples 0

signoff: all deps
	signoff run $(CONFIG)

# datasheet curves from the last whole sign-off run
plots: deps
	$(PYTHON) scripts/plot_sparam.py build/signoff/notrsw/spec/sparam doc/sparam.png

clean:
	rm -rf build
