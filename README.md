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

Run S12 (.ci/run on a fresh clone with an empty HOME, described in the
datasheet), which ended SIGNOFF PASS on both configurations. The RF rows come
from the drawn core's Magic extraction with the series resistance of its
drawn paths, and the model rows compare the real-number model with those
transistors. signoff/pending lists the attenuated receive path and the power
amplifier handshake, which are not built yet.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_85C_1v62 | ff_85C_1v62 | fs_85C_1v62 | Source |
|---|---|---|---|---|---|---|---|
| Insertion loss ANT to TX, 2.4 to 5.9 GHz | at most 2.2 dB | 1.067 | 1.346 | 1.579 | 1.371 | 1.559 | extracted core |
| Insertion loss ANT to RX, 2.4 to 5.9 GHz | at most 2.2 dB | 1.067 | 1.344 | 1.580 | 1.372 | 1.558 | extracted core |
| Isolation TX to RX, transmit mode | at least 15 dB | 20.22 | 20.12 | 20.18 | 20.83 | 19.87 | extracted core |
| Return loss at ANT (stretch) | at most -15 dB | -17.73 | -16.28 | -15.33 | -16.74 | -15.30 | extracted core |
| Conversion on the on path, 5.8 GHz, 30 samples | at most -25 dB | -60.8 |  |  |  |  | extracted core, mismatch |
| Compression at +17 dBm | at most 1 dB | 0.097 | 0.276 | 0.221 | 0.150 | 0.215 | extracted core |
| Gate stress at +17 dBm, 1.62 and 1.98 V | at most 1.98 V | 1.547 | 1.541 | 1.568 | 1.570 | 1.564 | extracted core |
| Switching time | at most 40 ns | 27.3 | 28.5 | 28.4 | 27.5 | 28.3 | extracted core, routed cells |
| Mode faults, typical run | 0 | 0 |  |  |  |  | extracted core, routed cells |
| Mode faults, every corner | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, routed cells |
| Static current, worst mode | at most 40 uA | 9.01 |  |  |  |  | extracted core, routed cells |
| Model against transistors, loss at 5.8 GHz | at most 0.3 dB | 0.048 | 0.051 | 0.048 | 0.047 | 0.046 | model and extracted core |
| P1dB at 2.45 GHz, 1 dB crossing of the model's sweep | at least 17 dBm | 24.67 | 24.57 | 24.67 | 24.40 | 24.68 | model |
| Logic testbench, failed checks | 0 | 0 |  |  |  |  | model and RTL, Icarus |
| Unknown outputs after reset | 0 | 0 |  |  |  |  | RTL and routed netlist, Icarus |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.045 |  |  |  |  | routed sequencer |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.181 |  |  |  |  | routed sequencer |
| Routing and DRC violations | 0 | 0 |  |  |  |  | routed sequencer |
| Gate stress, transmit leg opened at +10 dBm, 1.98 V (own) | at most 1.98 V | 1.493 | 1.488 | 1.500 | 1.508 | 1.497 | extracted core |
| Well diode remainder against the kit diode (own) | at most 2.5% | 0.32 | 1.67 | 0.58 | 0.86 | 0.55 | extracted core |
| Drawn leg's wiring share (own, trsw_core) | at most 33% | 25.1 | 24.0 | 23.6 | 26.1 | 22.7 | extracted core |

## Sign-off

The project needs the `signoff` command (signoff 1.6c), which runs every
bench at every corner and holds each figure to the specification's limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list
(signoff/pending), which CI prints.

## Use

A machine needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, Magic,
KLayout's Python module, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts at FLOW_HOME (and the Debian packages time and
python3-yaml that the flow calls) and Python 3 with pip.

| Command | Does |
|---|---|
| `make sparam` | builds the netlists, installs the Python packages and runs the S-parameter bench at typical |
| `make test` | builds the netlists, the layouts and the sequencer's routed flow, installs the Python packages and runs the tests |

CI (.ci/run) installs its packages, builds from source, runs `make test` and
then `signoff run` on each configuration in signoff/.
