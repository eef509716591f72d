# notrsw

notrsw is a differential transmit/receive antenna switch for the RF front end
of a 2.4/5.8 GHz transceiver on SKY130. Four nfet_01v8 series switches, each
in its own deep n-well pocket, connect the antenna pair to either the
transmit pair or the receive pair, with no shunt arms. The P-well and the deep
n-well of every switch float through res_high_po resistors, so that gate,
body and wells follow the signal and no junction clips it (double-well
resistive body floating, with the PDK's well diodes). The drain and source
metal of every switch is spread apart so that the device, not the wiring,
sets the off capacitance. A third path, the attenuated receive path, takes
the antenna to the receive pair through a switched 12 dB resistive pad for
signals too strong for the low-noise amplifier. A resistor divider biases
every RF node at 3/11 VDD, four inverter chains drive the gates, and a
SystemVerilog sequencer synthesised to sky130_fd_sc_hd cells turns mode pins
into gate commands, with two clock cycles of every path off at each change to
or from transmit and make-before-break between the two receive paths. Its
PA_EN output orders the power amplifier against the transmit path. A
real-number model stands for the switch in chip-level simulation.

notrsw is delivered as one hard macro of 270 by 185 um (run S18): the drawn core, four
drawn gate drivers and the sequencer's routed cells, with straps drawn by
layout/notrsw.tcl. ANTP and ANTN leave on the left and right edges, RXP and
RXN below them on the same edges, TXP and TXN at the top, with VSS between
neighbouring RF pins, and the mode pins, PA_EN, VDD and VSS at the bottom.
The datasheet's Layout section gives every pin's position, and its Views
section the integrator's views (GDS, LEF, Touchstone files, an xschem
symbol and the model).

The architecture is the one of "CMOS T/R Switch Design: Towards
Ultra-Wideband and Higher Frequency" (Li and Zhang, Sections III and IV),
carried from 0.13 um CMOS at 1.2 V to SKY130 at 1.8 V. The attenuated
receive path follows the receive bypass attenuators of a production SOI SP5T
switch-LNA for dual-band WLAN front ends (the paper's Section II.B, "Dual-band
LNA with Bypass Attenuators", whose copy carries no title line). The datasheet
(doc/datasheet.rst) gives the operating conditions, the model, the curves and
the porting note, and doc/design_review.rst the review findings.

```
 TX RX ATT SLEEP CLK RST_N                               PA_EN
        |                                                  ^
   trsw_seq (sky130_fd_sc_hd cells) -----------------------+      VDD
        | tx_on  rx_on  att_on  sh_on                              |
   gate_drv x4                                           cm_bias (divider, MIM decap, feeds)
        | GTX    GRX    GATT    GSH                                | VCM to the RF nodes and the pad's centre
   +----+----------------- trsw_core ------------------------------+--------+
   |  TXP --[sw_leg]-- ANTP --[sw_leg]-- RXP                                |
   |  TXN --[sw_leg]-- ANTN --[sw_leg]-- RXN                                |
   |                   ANTP/N --[att_pad: switched 12 dB pad]-- RXP/N       |
   +---- P-well and deep n-well of each switch: sw_wells (diodes) ----------+
```

## Results

Run S18 (.ci/run on a fresh clone of commit aa2fb88 with an empty HOME, in
3162 s on 8 cores, described in the datasheet), which ended SIGNOFF PASS on
all four configurations. The RF rows come from the drawn core's and the
drawn drivers' Magic extraction, attenuator included, with the series
resistance of the drawn paths from the macro's pins to the fingers, and the
model rows compare the real-number model with those transistors. Rows
marked (own) are the project's, beyond the specification's. The table is
printed by `make tables` (scripts/results_table.py) from the run's figures.
The return-loss stretch row is missed at every corner (-13.42 dB at worst)
and gates nothing. signoff/pending lists what is not simulated or not built
yet: the attenuator's own metal resistance, the mismatch rating and the
remaining ratings.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_85C_1v62 | ff_85C_1v62 | fs_85C_1v62 | Source |
|---|---|---|---|---|---|---|---|
| Insertion loss ANT to TX, 2.4 to 5.9 GHz | at most 2.2 dB | 1.130 | 1.349 | 1.638 | 1.388 | 1.620 | extracted core |
| Insertion loss ANT to RX, 2.4 to 5.9 GHz | at most 2.2 dB | 1.329 | 1.550 | 1.867 | 1.574 | 1.855 | extracted core |
| Isolation TX to RX, transmit mode | at least 15 dB | 24.26 | 23.50 | 22.97 | 24.30 | 22.73 | extracted core |
| Return loss at ANT (stretch) | at most -15 dB | -14.90 | -14.13 | -13.53 | -14.83 | -13.42 | extracted core |
| Conversion on the on path, 5.8 GHz, 30 samples | at most -25 dB | -61.0 |  |  |  |  | extracted core, mismatch |
| Compression at +17 dBm | at most 1 dB | 0.075 | 0.216 | 0.175 | 0.121 | 0.170 | extracted core |
| Gate stress at +17 dBm, 1.62 and 1.98 V | at most 1.98 V | 1.593 | 1.586 | 1.611 | 1.616 | 1.607 | extracted core |
| Switching time | at most 40 ns | 27.7 | 28.4 | 28.3 | 27.4 | 28.2 | extracted core, routed cells |
| Mode faults, typical run | 0 | 0 |  |  |  |  | extracted core, routed cells |
| Mode faults, every corner | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, routed cells |
| Static current, worst mode | at most 40 uA | 8.19 |  |  |  |  | extracted core, routed cells |
| Model against transistors, loss at 5.8 GHz | at most 0.3 dB | 0.075 | 0.075 | 0.072 | 0.078 | 0.068 | model and extracted core |
| P1dB at 2.45 GHz, 1 dB crossing of the model's sweep | at least 17 dBm | 23.64 | 23.32 | 23.51 | 23.07 | 23.46 | model |
| Logic testbench, failed checks | 0 | 0 |  |  |  |  | model and RTL, Icarus |
| Unknown outputs after reset | 0 | 0 |  |  |  |  | RTL and routed netlist, Icarus |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.303 |  |  |  |  | routed sequencer |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.179 |  |  |  |  | routed sequencer |
| Routing and DRC violations | 0 | 0 |  |  |  |  | routed sequencer |
| Attenuation ANT to RX, attenuated receive, least (own) | at least 10.5 dB | 12.64 | 12.34 | 12.28 | 11.94 | 12.31 | extracted core |
| Attenuation ANT to RX, attenuated receive, most (own) | at most 13.5 dB | 12.67 | 12.37 | 12.30 | 11.97 | 12.33 | extracted core |
| Return loss at ANT, attenuated receive (own) | at most -10 dB | -14.54 | -16.67 | -16.07 | -17.81 | -16.07 | extracted core |
| Return loss at RX, attenuated receive (own) | at most -10 dB | -21.77 | -21.18 | -17.90 | -22.15 | -18.05 | extracted core |
| Isolation TX to RX with the pad drawn (own) | at least 17 dB | 24.26 | 23.50 | 22.97 | 24.30 | 22.73 | extracted core |
| Compression at +15 dBm at ANT, attenuated receive (own) | at most 1 dB | 0.446 | 0.668 | 0.717 | 0.519 | 0.697 | extracted core |
| Gate stress at +15 dBm at ANT, attenuated receive, 1.62 and 1.98 V (own) | at most 1.98 V | 1.748 | 1.743 | 1.778 | 1.778 | 1.774 | extracted core |
| Gate stress, +15 dBm at ANT through receive, attenuated receive and the first 10 ns of sleep, 1.98 V, 1 nF DC blocks (own) | at most 1.98 V | 1.954 | 1.957 | 1.959 | 1.931 | 1.948 | extracted core |
| Gate stress, transmit leg opened at +10 dBm, 1.98 V (own) | at most 1.98 V | 1.544 | 1.539 | 1.549 | 1.558 | 1.546 | extracted core |
| Well diode remainder against the kit diode (own) | at most 2.5% | 0.39 | 1.67 | 0.64 | 0.94 | 0.60 | extracted core |
| Drawn leg's wiring share (own, trsw_core) | at most 33% | 24.9 | 23.7 | 23.3 | 25.8 | 22.4 | extracted core |
| Timed netlist equals the placed one (own) | 1 | 1 | 1 | 1 | 1 | 1 | routed sequencer |
| Driver output edge into its path's gates (own, gate_drv) | at most 1 ns | 0.36 | 0.54 | 0.50 | 0.42 | 0.34 | extracted driver |
| TX pin edge to the transmit rail at 90% (own, notrsw_macro) | at most 30 ns | 26.3 | 27.3 | 27.1 | 26.3 | 26.5 | extracted macro |
| Macro area (own, notrsw_macro) | at most 50000 um2 | 49950 |  |  |  |  | drawn macro |

## Sign-off

The project needs the `signoff` command (signoff 1.6c), which runs every
bench at every corner and holds each figure to the specification's limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list
(signoff/pending), which CI prints.

## Use

A machine needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, Magic,
netgen, KLayout's Python module, Yosys, Icarus Verilog, Verilator, OpenROAD with
OpenROAD-flow-scripts at FLOW_HOME (and the Debian packages time and
python3-yaml that the flow calls) and Python 3 with pip.

| Command | Does |
|---|---|
| `make sparam` | builds the netlists, installs the Python packages and runs the S-parameter bench at typical |
| `make test` | builds the netlists, the layouts and the sequencer's routed flow, installs the Python packages and runs the tests |
| `make signoff` | runs `signoff run` on signoff/trsw_core.toml, signoff/gate_drv.toml, signoff/notrsw_macro.toml and signoff/notrsw.toml |
| `make macro` | builds the macro's GDS and LEF into build/views |
| `make touchstone` | runs the S-parameter bench at the five corners and writes a six-port Touchstone file for each corner and mode into build/views/touchstone |
| `make touchstone-check` | writes the Touchstone files from the last `make signoff` run, reads them back and compares them with its loss, isolation and return-loss rows |
| `make symbol` | writes the macro's xschem symbol, build/views/notrsw.sym |
| `make model-view` | lints and compiles the real-number model and copies it with the sequencer's RTL into build/views |
| `make tables` | prints the results tables of this file and the datasheet from the last `make signoff` run's figures |
| `make plots` | draws the datasheet's curves and layout plot from the last `make signoff` run's build folder |
| `make pad` | the S-parameter bench on the schematic core at ss_85C_1v62 and fs_85C_1v62, for the attenuator's values |
| `make alloff` | the cold_antenna bench at +15, +16 and +17 dBm at the five corners and 1.98 V, and the power at which the peak across an off gate in the first 10 ns of sleep, behind 1 nF DC blocks, reaches 1.98 V |
| `make startup` | the bias after power-up at ff_85C_1v62 |
| `make stress` | the model bench at ff_85C_1v62 and 1.98 V, for the gate stress above +17 dBm |
| `make crossings` | the block benches at the crossings of the operating ranges in doc/crossings.rst |

CI (.ci/run) installs its packages, builds from source, runs `make test`,
then `signoff run` on each configuration in signoff/, and then
`make touchstone-check`.
