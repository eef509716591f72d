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

Every figure below comes from the schematic (no layout is drawn yet) in
the sign-off run S1: `signoff run signoff/notrsw.toml` with signoff 1.6c on
2026-12-22. The conversion row is the worst of 30 fixed-seed mismatch samples
at typical. Gate stress is the worse of 1.62 V and 1.98 V at each corner.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_85C_1v62 | ff_85C_1v62 | Netlist |
|---|---|---|---|---|---|---|
| Insertion loss ANT to TX, 2.4 to 5.9 GHz | at most 2.2 dB | 1.157 | 1.397 | 1.617 | 1.356 | schematic |
| Insertion loss ANT to RX, 2.4 to 5.9 GHz | at most 2.2 dB | 1.157 | 1.397 | 1.617 | 1.356 | schematic |
| Isolation TX to RX, TX mode | at least 15 dB | 21.57 | 21.22 | 21.21 | 22.30 | schematic |
| Return loss at ANT (stretch) | at most -15 dB | -17.72 | -16.38 | -15.39 | -17.14 | schematic |
| Conversion, on path, 5.8 GHz | at most -25 dB | -60.4 | | | | schematic, mismatch |
| Compression at +17 dBm | at most 1 dB | 0.095 | 0.253 | 0.209 | 0.150 | schematic |
| Gate stress at +17 dBm | at most 1.98 V | 1.550 | 1.542 | 1.572 | 1.564 | schematic |
| Switching time | at most 40 ns | 27.0 | 28.0 | 27.9 | 27.1 | schematic |
| Mode faults, typical (function_tt) | 0 | 0 | | | | schematic |
| Mode faults, every corner (function) | 0 | 0 | 0 | 0 | 0 | schematic |
| Static current, worst mode | at most 40 uA | 9.01 | | | | schematic |
| Gate stress, TX leg opened at +10 dBm, 1.98 V (own row) | at most 1.98 V | 1.494 | 1.488 | 1.500 | 1.505 | schematic |

The specification asks for the RF rows on the extracted layout. The drawn
core, the real-number model, the logic testbench and the sequencer's flow
are not built yet, so those rows and parts stand in signoff/pending, which
CI prints. In run S1 the sign-off verdict with that list in place is
SIGNOFF OPEN.

## Sign-off

The project needs the `signoff` command (signoff 1.6c), which runs every
bench at every corner and holds each figure to the specification's limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list.

## Use

A fresh machine needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, Yosys
and Python 3 with pip. Two commands do all the set-up and the work:

| Command | Does |
|---|---|
| `make sparam` | builds the netlists, installs the Python packages and runs the S-parameter bench at typical, printing loss, isolation, return loss and conversion |
| `make test` | builds the netlists, installs the Python packages and runs the tests of the measurement scripts and the sequencer |

Further targets: `make signoff` runs the whole sign-off, and `make leg` runs
the one-leg design benches recorded in doc/design_review.rst. The Python
packages are numpy, scikit-rf and matplotlib at the versions in
requirements.txt.

CI (.ci/run) installs its packages, builds from source, runs `make test` and
then `signoff run` on each configuration in signoff/. On 8 cores run S1 took
about 9 minutes for the benches. The slowest bench is the modes transient at
ss_85C_1v62, about 9 minutes on its own core.

## Files

| Path | Contents |
|---|---|
| xschem/ | sw_leg schematic and symbol |
| spice/ | cm_bias, sw_wells, gate_drv, trsw_core, trsw_rf and the notrsw top |
| rtl/ | trsw_seq sequencer |
| scripts/ | Yosys synthesis script and the generator of the sequencer's SPICE netlist |
| benches/ | ngspice testbenches, and their measurement scripts in benches/post |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts and the sequencer, planted faults in tests/faults |
| doc/ | datasheet, design review and design failures |
