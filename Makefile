SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/notrsw.toml
CROSSINGS := benches/crossings.toml
TYPICAL := tt_27C_1v80
XSCHEM_HOME := $(CURDIR)/build/xschem/home

netlists := build/xschem/sw_leg.spice build/xschem/att_pad.spice build/xschem/subckt/sw_leg.spice build/xschem/subckt/att_pad.spice \
  build/spice/trsw_seq.spice build/synth/trsw_seq.json
layouts := build/layout/trsw_core.gds build/layout/nfet_ref.gds build/layout/gate_drv.gds build/layout/notrsw.gds \
  build/layout/trsw_paths.spice build/lvs/notrsw.spice build/views/notrsw.lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps test sparam leg pad signoff plots tables crossings startup stress alloff macro touchstone touchstone-check symbol model-view clean

all: $(netlists) $(layouts)

# magic runs in a fresh folder with the kit's start-up file, because a cell left there by an
# earlier run would be loaded and drawn over
build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > magic.log 2>&1 < /dev/null
	test -s build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# the macro places the drawn core and drivers and the sequencer's routed gds
build/layout/notrsw.gds: build/layout/trsw_core.gds build/layout/gate_drv.gds build/flow/figures.txt

build/views/notrsw.lef: build/layout/notrsw.gds
	mkdir -p build/views
	cp build/layout/notrsw/notrsw.lef $@

# lvs netlist of the macro, from the simulated levels above the core
build/lvs/notrsw.spice: spice/trsw_rf.spice spice/notrsw.spice scripts/macro_netlist.py
	$(PYTHON) scripts/macro_netlist.py --rf spice/trsw_rf.spice --top spice/notrsw.spice --out $@

# drawn rf path resistance, from the macro's pins to the finger contacts
build/layout/trsw_paths.spice: build/layout/trsw_core.gds build/layout/notrsw.gds scripts/path_res.py
	$(PYTHON) scripts/path_res.py --gds $< --paths build/layout/trsw_core/trsw_core.paths \
	  --macro build/layout/notrsw.gds build/layout/notrsw/notrsw.paths \
	  --parameters $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice \
	  --models $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_resistors.spice --out $@

# xschem needs $HOME/.xschem to exist, so HOME points into the build
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o build/xschem $<
	grep -q '^\*\*\.subckt $* ' $@

# the same schematics as subcircuits, for decks that include them as loads
build/xschem/subckt/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p build/xschem/subckt $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc -o build/xschem/subckt $<
	grep -q '^\.subckt $* ' $@

# netlist for gate-level tests
build/synth/trsw_seq.json: rtl/trsw_seq.sv scripts/synth_seq.tcl
	mkdir -p build/synth
	TMPDIR=/tmp TERM=xterm yosys -q -l build/synth/yosys.log -c scripts/synth_seq.tcl

# sequencer through the openroad flow
flow_results := build/flow/results/sky130hd/trsw_seq/base

build/flow/figures.txt: rtl/trsw_seq.sv flow/config.mk flow/io.tcl flow/constraint.sdc flow/sta.tcl flow/figures.py flow/run.sh
	mkdir -p build/flow
	sh flow/run.sh build/flow > $@.tmp
	mv $@.tmp $@

# routed netlist to spice
build/flow/trsw_seq.json: build/flow/figures.txt flow/netlist.tcl
	TMPDIR=/tmp TERM=xterm yosys -q -l build/flow/netlist.log -c flow/netlist.tcl -- $(flow_results)/6_final.v $@

build/spice/trsw_seq.spice: build/flow/trsw_seq.json scripts/seq_spice.py
	mkdir -p build/spice
	$(PYTHON) scripts/seq_spice.py --ports "clk rst_n tx rx att sleep tx_on rx_on att_on sh_on pa_en" $< $@

# python packages
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r $<
	touch $@

test: all deps
	$(PYTHON) -m unittest discover -s tests -t . -v

# s-parameters at typical
sparam: all deps
	signoff sim $(CONFIG) sparam --corner $(TYPICAL) --samples 0

# one-leg design runs
leg: $(netlists) $(layouts) deps
	for corner in tt_27C_1v80 ss_m40C_1v62 ss_85C_1v62 ff_85C_1v62 fs_85C_1v62; do \
	  signoff sim $(CROSSINGS) leg_sparam --corner $$corner --samples 0 --out build/leg/sparam_$$corner || exit 1; \
	done
	signoff sim $(CROSSINGS) leg_power --corner ff_85C_1v62 --samples 0 --out build/leg/power

# the attenuator on the schematic core at the hot slow corners, before its layout
pad: $(netlists) $(layouts) deps
	for corner in ss_85C_1v62 fs_85C_1v62; do \
	  signoff sim $(CONFIG) sparam --corner $$corner --samples 0 --schematic --out build/pad/$$corner || exit 1; \
	done

signoff: all deps
	signoff run signoff/trsw_core.toml
	signoff run signoff/gate_drv.toml
	signoff run signoff/notrsw_macro.toml
	signoff run $(CONFIG)

# the macro's gds and lef for an integrator
macro: build/layout/notrsw.gds build/views/notrsw.lef
	mkdir -p build/views
	cp build/layout/notrsw.gds build/views/notrsw.gds

# datasheet curves and layout
plots: deps build/layout/notrsw.gds
	$(PYTHON) scripts/plot_sparam.py build/signoff/notrsw/spec/sparam doc/sparam.png
	$(PYTHON) scripts/plot_attenuation.py build/signoff/notrsw/spec/sparam doc/attenuation.png
	$(PYTHON) scripts/plot_power.py build/signoff/notrsw/spec/model doc/compression.png
	$(PYTHON) scripts/plot_modes.py build/signoff/notrsw/spec/modes/tt_27C_1v80 doc/modes.png
	$(PYTHON) scripts/plot_layout.py build/layout/notrsw.gds doc/layout.png

# the results tables of the readme and the datasheet, from the last make signoff run
values := $(foreach name,notrsw trsw_core gate_drv notrsw_macro,build/signoff/$(name)/spec/values.csv)

tables:
	$(PYTHON) scripts/results_table.py md $(values)
	$(PYTHON) scripts/results_table.py rst $(values)

# crossings, three runs at a time
crossing_benches := leg_sparam cm_bias gate_drv seq startup
crossing_corners = $(shell $(PYTHON) -c 'import tomllib; print(*(corner["name"] for corner in tomllib.load(open("$(CROSSINGS)", "rb"))["corner"]))')

crossings: $(netlists) $(layouts) deps
	test -n "$(crossing_corners)"
	for bench in $(crossing_benches); do \
	  for corner in $(crossing_corners); do echo $$bench $$corner; done; \
	done | xargs -P 3 -n 2 sh -c 'signoff sim $(CROSSINGS) $$0 --corner $$1 --samples 0 -j 1 --out build/crossings/$$0_$$1'

# bias after power-up
startup: all deps
	signoff sim $(CONFIG) startup --corner ff_85C_1v62 --samples 0 -j 1 --out build/startup/ff_85C_1v62

# worst-case gate stress
stress: all deps
	signoff sim $(CONFIG) model --corner ff_85C_1v62 --at vdd=1.98 --samples 0 -j 1 --out build/stress

# received power at ANT against gate stress in the first 10 ns of sleep, 1.98 V, three runs at a time. a
# run over the limit misses the bench's row, which is the figure sought, so the runs go on and the
# limit script fails on a run that left no figures
alloff_powers := 15 16 17
alloff_corners := tt_27C_1v80 ss_m40C_1v62 ss_85C_1v62 ff_85C_1v62 fs_85C_1v62

alloff: all deps
	for corner in $(alloff_corners); do \
	  for power in $(alloff_powers); do echo $$corner $$power; done; \
	done | xargs -P 3 -n 2 sh -c 'signoff sim $(CONFIG) cold_antenna --corner $$0 --at vdd=1.98 --at pant=$$1 --samples 0 -j 1 --out build/alloff/$$0_$$1 || true'
	$(PYTHON) scripts/alloff_limit.py $(foreach corner,$(alloff_corners),$(foreach power,$(alloff_powers),build/alloff/$(corner)_$(power)))

# integrator's views
signoff_corners := tt_27C_1v80 ss_m40C_1v62 ss_85C_1v62 ff_85C_1v62 fs_85C_1v62
SIGNOFF_RUN ?= build/signoff/notrsw

# touchstone files of the extracted switch, each corner and mode, two runs at a time
touchstone: all deps
	rm -rf build/views/touchstone
	for corner in $(signoff_corners); do echo $$corner; done \
	  | xargs -P 2 -n 1 sh -c 'signoff sim $(CONFIG) sparam --corner $$0 --samples 0 -j 1 --out build/views/sparam/$$0'
	$(PYTHON) scripts/touchstone.py write build/views/touchstone \
	  $(foreach corner,$(signoff_corners),build/views/sparam/$(corner)/spec/sparam/$(corner))

# the same files from the last sign-off run, read back against its values.csv
touchstone-check: deps
	rm -rf build/views/touchstone_check
	$(PYTHON) scripts/touchstone.py check build/views/touchstone_check $(SIGNOFF_RUN)/spec/values.csv \
	  $(foreach corner,$(signoff_corners),$(SIGNOFF_RUN)/spec/sparam/$(corner))

symbol: build/views/notrsw.sym

build/views/notrsw.sym: spice/notrsw.spice scripts/symbol.py
	mkdir -p build/views
	$(PYTHON) scripts/symbol.py $< notrsw $@

# real-number model and the sequencer it instantiates, after a lint and a compile
model-view: build/views/notrsw_model.sv

build/views/notrsw_model.sv: model/notrsw_model.sv model/notrsw_model.vlt rtl/trsw_seq.sv
	rm -f $@
	mkdir -p build/views/lint
	verilator --lint-only -Wall --timing --top-module notrsw_model model/notrsw_model.vlt model/notrsw_model.sv rtl/trsw_seq.sv
	iverilog -g2012 -s notrsw_model -o build/views/lint/notrsw_model.vvp model/notrsw_model.sv rtl/trsw_seq.sv
	cp rtl/trsw_seq.sv build/views/trsw_seq.sv
	cp model/notrsw_model.sv $@

clean:
	rm -rf build
