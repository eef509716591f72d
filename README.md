# notrsw

notrsw is a differential transmit/receive antenna switch for the RF front end
of a 2.4/5.8 GHz transceiver on SKY130. Four nfet_01v8 series switches, each
in its own deep n-well pocket, connect the antenna pair to either the
transmit pair or the receive pair, with no shunt arms. The P-well and the deep
n-well of every switch float through res_high_po resistors, so that gate,
body and wells follow the signal and no junction clips it (double-well
resistive body floating, with the PDK's well diodes). A resistor divider
biases every RF node at 0.30 VDD, two inverter chains drive the gates, and a
SystemVerilog sequencer synthesised to sky130_fd_sc_hd cells turns mode pins
into gate commands with two clock cycles of both paths off between modes.

The architecture is the one of "CMOS T/R Switch Design: Towards
Ultra-Wideband and Higher Frequency" (Li and Zhang, Sections III and IV),
carried from 0.13 um CMOS at 1.2 V to SKY130 at 1.8 V. The datasheet
(doc/datasheet.rst) gives the operating conditions and the porting note.

```
 TX RX SLEEP CLK RST_N
        |
   trsw_seq (sky130_fd_sc_hd cells)                      VDD
        | tx_on  rx_on                                    |
   gate_drv x2                                          cm_bias (divider, MIM decap, feeds)
        | GTX    GRX                                      | VCM to all six RF nodes
   +----+----------------- trsw_core ---------------------+--------+
   |  TXP --[sw_leg]-- ANTP --[sw_leg]-- RXP                       |
   |  TXN --[sw_leg]-- ANTN --[sw_leg]-- RXN                       |
   +---- P-well and deep n-well of each leg: sw_wells (diodes) ----+
```

## Results

The RF rows come from the drawn core: trsw_core is simulated from its Magic
extraction (capacitance only), with the series resistance of its drawn RF
paths added by scripts/path_res.py and the well diodes' remainder in
sw_wells. The gate drivers, the well diodes and the sequencer's kit cells
are not drawn and stay schematic, so signoff's own table marks these rows
"met on the schematic". The sequencer's cells are those of its routed
OpenROAD flow. Every figure below is from run S4: the CI script
(.ci/run) on a fresh clone of commit 7ed3b30 with an empty HOME, signoff
1.6c, 2026-12-22. It ended SIGNOFF PASS on signoff/notrsw.toml and on
signoff/trsw_core.toml in 1117 s on 8 cores, with signoff/pending empty
(it now holds the one project row below, whose key names no sign-off check). Run S5, the same
script on a fresh clone of commit a8d3e82, gave the same figures to the last
digit in 1016 s.
The conversion row is the worst of 30 fixed-seed mismatch samples at
typical, and gate stress is the worse of 1.62 V and 1.98 V at each corner.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_85C_1v62 | ff_85C_1v62 | Source |
|---|---|---|---|---|---|---|
| Insertion loss ANT to TX, 2.4 to 5.9 GHz | at most 2.2 dB | 1.213 | 1.471 | 1.669 | 1.537 | extracted core |
| Insertion loss ANT to RX, 2.4 to 5.9 GHz | at most 2.2 dB | 1.213 | 1.469 | 1.670 | 1.537 | extracted core |
| Isolation TX to RX, TX mode | at least 15 dB | 20.22 | 20.12 | 20.18 | 20.83 | extracted core |
| Return loss at ANT (stretch) | at most -15 dB | -17.26 | -15.91 | -15.07 | -16.17 | extracted core |
| Conversion, on path, 5.8 GHz | at most -25 dB | -61.2 | | | | extracted core, mismatch |
| Compression at +17 dBm | at most 1 dB | 0.091 | 0.252 | 0.201 | 0.134 | extracted core |
| Gate stress at +17 dBm | at most 1.98 V | 1.546 | 1.540 | 1.568 | 1.569 | extracted core |
| Switching time | at most 40 ns | 27.3 | 28.5 | 28.4 | 27.5 | extracted core, routed sequencer cells |
| Mode faults, typical (function_tt) | 0 | 0 | | | | extracted core, routed sequencer cells |
| Mode faults, every corner (function) | 0 | 0 | 0 | 0 | 0 | extracted core, routed sequencer cells |
| Static current, worst mode | at most 40 uA | 9.01 | | | | extracted core, routed sequencer cells |
| Model against transistors, loss at 5.8 GHz | at most 0.3 dB | 0.012 | 0.014 | 0.015 | 0.013 | model and extracted core |
| P1dB at 2.45 GHz, lower bound at the power table's top | at least 17 dBm | 20.99 | 19.99 | 17.99 | 20.99 | model |
| Logic testbench, failed checks | 0 | 0 | | | | model and RTL, Icarus |
| Unknown outputs after reset | 0 | 0 | | | | RTL and routed netlist, Icarus |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.045 | | | | routed sequencer |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.181 | | | | routed sequencer |
| Routing and DRC violations | 0 | 0 | | | | routed sequencer |
| Gate stress, TX leg turned off at +10 dBm, 1.98 V (own row) | at most 1.98 V | 1.493 | 1.488 | 1.499 | 1.506 | extracted core |
| Well diodes plus Magic's well capacitance against the full kit diode (own row) | at most 2.5% | 0.32 | 1.67 | 0.58 | 0.86 | extracted core |
| Drawn leg's wiring share of its off capacitance (own row, trsw_core.toml) | at most 33% | 25.1 | 24.0 | 23.6 | 26.1 | extracted core |

The logic, reset and flow rows have no process corner and are printed under
the typical one. The model's P1dB is printed at the top of the transistor
power table wherever compression there is still under 1 dB. The power
tables of run S4 end at +21, +20, +18 and +21 dBm, because the next run
above them did not finish within its budget of time points (see the
datasheet). That shortfall of the design review's plan (R16) stands in
signoff/pending as the project's own row model_power_table. The drawn core passes DRC (the kit's KLayout deck and Magic's
full rules) and LVS, as does the kit-generated reference device. The four
planted faults are caught: rx_driver_from_tx_on by the isolation row,
pwell_tied_to_ground by the P1dB row, fingers_at_minimum_spacing by the
wiring-share row and one_cycle_gap by the logic testbench. The datasheet
(doc/datasheet.rst) holds the model, the sequencer and the curves, the
review findings are in doc/design_review.rst, and the crossings of the
operating ranges with the bias-ready time in doc/crossings.rst.

![Insertion loss and isolation against frequency at the four corners](doc/sparam.png)

![Compression and gate stress against input power at the four corners](doc/compression.png)

![A change from transmit to receive and back](doc/modes.png)

![The drawn core](doc/layout.png)

The pictures are generated by `make plots` (scripts/plot_sparam.py,
plot_power.py and plot_modes.py from the run folders of a sign-off run,
scripts/plot_layout.py from the built GDS) and are committed with their
generators. The curves are from run S4.

## Sign-off

The project needs the `signoff` command (signoff 1.6c), which runs every
bench at every corner and holds each figure to the specification's limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list.

## Use

A fresh machine needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, Magic,
KLayout's Python module, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts at FLOW_HOME (and the Debian packages time and
python3-yaml that the flow calls) and Python 3 with pip. Two commands do all the set-up and the work:

| Command | Does |
|---|---|
| `make sparam` | builds the netlists, installs the Python packages and runs the S-parameter bench at typical, printing loss, isolation, return loss and conversion |
| `make test` | builds the netlists, the layouts and the sequencer's routed flow, installs the Python packages and runs the tests of the measurement scripts, the path-resistance generator, the well sizes, the model, the flow figures and the sequencer |

Further targets: `make signoff` runs the whole sign-off of both
configurations, `make plots` draws the curves from its run folders and the
layout from its GDS, `make stress` runs the model bench at ff_85C_1v62 and
1.98 V for the gate-stress limit of the datasheet, `make leg` runs the one-leg design benches recorded in
doc/design_review.rst, and `make crossings` and `make startup` make the
runs recorded in doc/crossings.rst. The Python
packages are numpy, scikit-rf, matplotlib and klayout at the versions in
requirements.txt.

CI (.ci/run) installs its packages, builds from source, runs `make test` and
then `signoff run` on each configuration in signoff/. Run S4 took 1117 s
on 8 cores, of which notrsw's spec check took 806 s and its three planted
faults 201 s. The slowest bench is the model bench, whose power tables
took 9 to 11 minutes a corner in run S4, with the four corners in parallel.

## Files

| Path | Contents |
|---|---|
| xschem/ | sw_leg schematic and symbol |
| spice/ | cm_bias, sw_wells, gate_drv, trsw_core, trsw_rf, the notrsw top and the reference device nfet_ref |
| layout/ | Magic scripts of the drawn core (trsw_core.tcl) and of the kit-generated reference device (nfet_ref.tcl) |
| rtl/ | trsw_seq sequencer |
| model/ | real-number model of the switch (notrsw_model.sv) and the model bench's driver (notrsw_sweep.sv) |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, timing script, figure reader and the netlist conversion |
| scripts/ | Yosys synthesis script, the generator of the sequencer's SPICE netlist, the path-resistance generator and the plot scripts |
| benches/ | ngspice testbenches, the wells, model and logic command benches, the crossings configuration, and the measurement scripts in benches/post |
| signoff/ | sign-off configurations of the switch (kind models) and of the drawn core (kind analog), the locked limits and the pending list |
| tests/ | tests of the measurement scripts, the model and the flow figures, the logic testbench and reset test (tests/logic), planted faults in tests/faults |
| doc/ | datasheet, design review, crossings, design failures and the pictures |
