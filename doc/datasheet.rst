notrsw datasheet
================

notrsw is a differential series-only transmit/receive switch for 2.4 to
5.9 GHz. Four nfet_01v8 switches in deep n-well connect the antenna pair
(ANTP, ANTN) to the transmit pair (TXP, TXN) or to the receive pair (RXP,
RXN). Every RF node sits at VCM = 0.30 VDD from an on-chip divider, so every
neighbour must be AC-coupled. A sequencer synthesised to sky130_fd_sc_hd
cells turns the mode pins into gate commands, and a real-number
SystemVerilog model (model/notrsw_model.sv) stands for the whole switch in
chip-level simulation. Runs L2, D1, X4, ST2 and C1 are named in the design
review and the crossings document. Every other figure here is from run S12,
the CI script (.ci/run) on a fresh clone of commit da8474d with an empty
HOME, signoff 1.6c, 2026-12-23.

Ports
-----

=============== ========= ====================================================
Port            Direction Description
=============== ========= ====================================================
ANTP, ANTN      RF        antenna pair, 100 ohm differential
TXP, TXN        RF        power amplifier pair
RXP, RXN        RF        low-noise amplifier pair
TX, RX, SLEEP   in        mode pins, asynchronous to CLK
CLK             in        200 MHz clock
RST_N           in        asynchronous reset, low active, both paths off
VDD, VSS        supply    1.62 to 1.98 V, VSS is also the substrate
=============== ========= ====================================================

Modes
-----

===== ====== ====== ========= ===== =====
SLEEP TX     RX     Mode      GTX   GRX
===== ====== ====== ========= ===== =====
1     x      x      sleep     0     0
0     1      0      transmit  VDD   0
0     0      1      receive   0     VDD
0     equal  equal  off       0     0
===== ====== ====== ========= ===== =====

The pins pass through two-flop synchronisers. The old path turns off on the
second clock edge after its pin edge and the new path turns on two cycles
later, so both paths are off for at least two full cycles at every change.
The bias stays on in sleep, so that a path turns on within the switching
time.

A pin edge just after a rising clock edge reaches the new path's gate
command five clock edges later (25 ns at 200 MHz), and the path then settles
to 90% of its final amplitude within the analog close time of 1.99 to 2.84
ns (model bench, extracted core). The whole circuit with the routed
sequencer's cells settles within 28.5 ns over the five corners (modes
bench).

Operating conditions
--------------------

============================ ============================================
Condition                    Value
============================ ============================================
Supply                       1.62 to 1.98 V
Temperature                  -40 to 85 C
Clock                        200 MHz
Differential input power     at most +17 dBm in transmit mode
Power during a mode change   below +10 dBm, as given below
Coupling                     every RF port AC-coupled outside
============================ ============================================

Cold switching. The carrier at TX must be below +10 dBm before any change of
TX, RX, SLEEP or RST_N that takes the switch out of transmit mode, and must
stay below +10 dBm until 40 ns after the pins and reset select transmit
mode again. A transmit leg turned off under +17 dBm lets its TX node swing
towards the open-circuit peak of the source and puts more than 1.98 V across
the off gate (2.386 V at ss_85C_1v62 and 1.98 V, cold bench, run C1).

Bias after power-up. VCM and the outside coupling capacitors charge through
the divider and the 20 kohm feeds. With 10 pF of coupling on every RF port
the bias is within 1% of its final value 12.4 us after the supply starts to
rise at ff, 85 C, 1.62 V, and within 16.8 us at the slowest crossing of the
operating ranges (fast devices with high resistors), both on the extracted
core in run X4. The first transmission must wait 17 us.

Power above +17 dBm. The specification holds the switch to +17 dBm. Gate
stress is worst at fast devices, 85 C and the highest supply. There the
transistor power table (run ST2, extracted core) reaches a peak gate-source
or gate-drain voltage of 1.98 V at +22.3 dBm, and 2.29 V at +26 dBm, with
P1dB at +25.1 dBm. At fs_85C_1v62 and 1.98 V the limit is reached at
+22.6 dBm. Input power above +22 dBm therefore overstresses the off gates
at the highest supply before the switch compresses by 1 dB.

Results
-------

Every row of the specification at each corner, from run S12, which ended
SIGNOFF PASS on signoff/notrsw.toml and signoff/trsw_core.toml in 2265 s on
8 cores. The core is simulated from its Magic extraction (capacitance only)
with the series resistance of its drawn RF paths. The gate drivers, the well
diodes and the sequencer's cells are not drawn and stay schematic, which is
why the sign-off table calls these rows met on the schematic. The fifth
corner, fs_85C_1v62 (slow n and fast p devices, 85 C, resistors and
capacitors high), gives the switch its highest off capacitance. The
conversion row is the worst of 30 fixed-seed mismatch samples at typical,
gate stress is the worse of 1.62 V and 1.98 V at each corner, and rows with
no process corner are printed under the typical one.

========================================================= =============== ====== ====== ====== ====== ====== ==============================
Row                                                       Limit           tt     ss_m40 ss_85  ff_85  fs_85  Source
========================================================= =============== ====== ====== ====== ====== ====== ==============================
Insertion loss ANT to TX, 2.4 to 5.9 GHz                  at most 2.2 dB  1.067  1.346  1.579  1.371  1.559  extracted core
Insertion loss ANT to RX, 2.4 to 5.9 GHz                  at most 2.2 dB  1.067  1.344  1.580  1.372  1.558  extracted core
Isolation TX to RX, transmit mode                         at least 15 dB  20.22  20.12  20.18  20.83  19.87  extracted core
Return loss at ANT (stretch)                              at most -15 dB  -17.73 -16.28 -15.33 -16.74 -15.30 extracted core
Conversion on the on path, 5.8 GHz, 30 samples            at most -25 dB  -60.8                              extracted core, mismatch
Compression at +17 dBm                                    at most 1 dB    0.097  0.276  0.221  0.150  0.215  extracted core
Gate stress at +17 dBm, 1.62 and 1.98 V                   at most 1.98 V  1.547  1.541  1.568  1.570  1.564  extracted core
Switching time                                            at most 40 ns   27.3   28.5   28.4   27.5   28.3   extracted core, routed cells
Mode faults, typical run                                  0               0                                  extracted core, routed cells
Mode faults, every corner                                 0               0      0      0      0      0      extracted core, routed cells
Static current, worst mode                                at most 40 uA   9.01                               extracted core, routed cells
Model against transistors, loss at 5.8 GHz                at most 0.3 dB  0.048  0.051  0.048  0.047  0.046  model and extracted core
P1dB at 2.45 GHz, 1 dB crossing of the model's sweep      at least 17 dBm 24.67  24.57  24.67  24.40  24.68  model
Logic testbench, failed checks                            0               0                                  model and RTL, Icarus
Unknown outputs after reset                               0               0                                  RTL and routed netlist, Icarus
Setup slack, slow and fast corners, 5% derate             at least 0 ns   0.045                              routed sequencer
Hold slack, slow and fast corners, 5% derate              at least 0 ns   0.181                              routed sequencer
Routing and DRC violations                                0               0                                  routed sequencer
Gate stress, transmit leg opened at +10 dBm, 1.98 V (own) at most 1.98 V  1.493  1.488  1.500  1.508  1.497  extracted core
Well diode remainder against the kit diode (own)          at most 2.5%    0.32   1.67   0.58   0.86   0.55   extracted core
Drawn leg's wiring share (own, trsw_core)                 at most 33%     25.1   24.0   23.6   26.1   22.7   extracted core
========================================================= =============== ====== ====== ====== ====== ====== ==============================

The four planted faults are caught in the same run: the receive driver fed
from TX_ON by the isolation row (5.61 to 6.75 dB, below 15 dB at all five
corners), the P-wells tied to ground by the P1dB row (15.33 dBm at
ss_85C_1v62, below 17 dBm at four of five corners), every finger pair at the
kit's minimum metal spacing by the wiring-share row (36.8 to 40.9%, above
33% at all five corners), and a one-cycle gap in the sequencer by the logic
testbench (4368 failed checks).

Real-number model
-----------------

model/notrsw_model.sv models the whole switch for chip-level simulation in
Icarus Verilog. The pins drive the sequencer's RTL, each gate command
reaches its RF path after the analog close or open time, and the
differential transmission between ANT, TX and RX comes from a three-node
admittance network. Each of its six elements (the ANT-TX, ANT-RX and TX-RX
branches and the shunts at ANT, TX and RX) follows

   z(f) = r0 + r2 f^2 + j (2 pi f l - s / (2 pi f))

and with every port loaded by 100 ohm the transmission from port j to port
i is S_ij = 2 [(I + 100 Y)^-1]_ij. In transmit mode the ANT-TX path loses
the compression of the transistor power table and the TX-RX path gains its
leakage, both interpolated linearly in input power.

=========== ====== ============================================================
Port        Type   Description
=========== ====== ============================================================
clk, rst_n  logic  sequencer clock and reset, as on the chip
tx, rx      logic  mode pins
sleep       logic  sleep pin
freq_hz     real   carrier frequency, 2.4 to 5.9 GHz
pin_dbm     real   available input power of the carrier
tx_on       logic  the sequencer's transmit gate command
rx_on       logic  the sequencer's receive gate command
tx_path     logic  transmit path closed, after the close or open time
rx_path     logic  receive path closed
ant_tx_db   real   transmission ANT to TX (dB, 0 or negative)
ant_rx_db   real   transmission ANT to RX
tx_rx_db    real   transmission TX to RX
valid       logic  the outputs lie inside the modelled range
=========== ====== ============================================================

The model reads its parameters from a table named by +model_table=FILE.
The model bench (benches/model.py) writes that table at each corner from
block simulations of the extracted core with its drivers and well diodes:

- the six-port S-parameters in both modes, to which the elements are
  fitted by least squares over 2.4 to 5.9 GHz in 0.1 GHz steps less the
  5.8 GHz point, each weighted by its own impedance;
- one-copy transients of a single carrier (benches/carrier.sp), 30 cycles
  with the last ten measured: transmit mode at 2.45 GHz at -10 dBm and
  from +14 to +26 dBm (+14, +16, then 1 dB steps), which give the power
  table of compression, TX-to-RX leakage and gate stress, receive mode at
  -10 and +10 dBm at 2.45 GHz, and both modes at -10 dBm at 5.8 GHz, which
  the fit never sees;
- the gate commands switched under a 0 dBm carrier (benches/switch.sp),
  which give the close time (90% of the final amplitude) and the open time
  (half the amplitude).

Each carrier run has its own budget of 25000 time points. A run that does
not finish within it is printed with the power_NNdbm_finished figure at 0
and left out, and the table goes on above it. P1dB is the 1 dB crossing of
the model's sweep inside the table, and is printed only where there is
one, with its lower bound apart where there is none.

The model never extrapolates. Outside 2.4 to 5.9 GHz, above the power
table's top in transmit mode and above +10 dBm in receive mode, valid falls
and the outputs hold the value at the nearest modelled frequency or power,
so no NaN reaches the level above. Below +14 dBm the compression and the
leakage fall linearly to zero at -10 dBm. The receive path is held at its
small-signal loss, which its +10 dBm run confirms to within 0.059 dB. With
both paths open, each leg's elements come from the mode in which that leg is
open, and the antenna shunt and the TX-RX branch are the mean of the two
modes.

Model against the transistors at each corner (model bench, run S12). Loss
is the differential loss at 5.8 GHz, the model's against the small-signal
transient of the extracted core, and P1dB the model's crossing of 1 dB of
compression at 2.45 GHz:

============ ========= ============ ======== ======== ===== ============ ============ ============ ============= =====
Corner       Model TX  Transistor   TX error RX error P1dB  Compression  Isolation    Isolation    1.98 V        Close
             loss (dB) TX loss (dB) (dB)     (dB)     (dBm) +26 dBm (dB) -10 dBm (dB) +26 dBm (dB) reached (dBm) (ns)
============ ========= ============ ======== ======== ===== ============ ============ ============ ============= =====
tt_27C_1v80  1.025     1.073        -0.048   -0.048   24.67 1.31         27.7         19.5         23.4          1.99
ss_m40C_1v62 1.302     1.353        -0.051   -0.050   24.57 1.25         27.5         19.8         25.5          2.83
ss_85C_1v62  1.535     1.583        -0.048   -0.048   24.67 1.29         27.6         21.0         25.0          2.79
ff_85C_1v62  1.329     1.375        -0.047   -0.046   24.40 1.35         28.3         18.3         25.1          2.18
fs_85C_1v62  1.515     1.561        -0.046   -0.046   24.68 1.29         27.3         20.5         24.9          2.84
============ ========= ============ ======== ======== ===== ============ ============ ============ ============= =====

TX error is the model's 5.8 GHz loss less the transistors', and RX error the
same in receive mode. Isolation is the model's TX-to-RX isolation at 2.45
GHz at -10 dBm and at +26 dBm. Every power run of the table finished within
its budget at every corner, so P1dB is a crossing inside the table
everywhere. The 1.98 V column is the power at which the transistor table's
peak gate stress reaches 1.98 V at the corner's own supply, 1.8 V at
tt_27C_1v80 and 1.62 V elsewhere (23.4 to 25.5 dBm). At the 1.98 V supply it
is reached lower, as given under Operating conditions. The open time is 0.42
to 0.50 ns.

Sequencer
---------

rtl/trsw_seq.sv holds a synchroniser of two flip-flops on each pin, a mode
register with a gap flag, and one path register for each gate command. A
path register is set only after the gap and only while the first
synchroniser stage still selects its mode, and the gate command is the
path register gated by the decoded mode, so a command falls on the decode
and rises no earlier than three clock edges later. RST_N clears every
register asynchronously.

The sequencer goes through the kit's stock OpenROAD flow (sky130hd, flow/)
with a 5 ns clock, 0.2 ns of setup uncertainty, a 5% derate and repair at
the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty
corners. In run S12 the routed sequencer has 45 ps of setup slack at the
slow corner and 181 ps of hold slack at the fast corner, with no routing,
DRC or antenna violation left. The setup slack is small because each output
must settle within half a clock cycle, a budget set in flow/constraint.sdc.
The routed netlist of run S12 has 46 cells (621 transistors with the clock
tree and the port buffers), and its SPICE netlist is what the modes and idle
benches simulate.

The self-checking testbench (tests/logic/notrsw_logic_tb.sv) runs the model
with the sequencer's RTL through every pin combination at 5.8 and 2.45 GHz,
every mode change, reset, sleep, runt pulses, TX and RX raised together and
40000 random pin events, and counts 82629 checks with no failure in run S12.
The reset test (tests/logic/notrsw_reset_tb.sv) starts four copies from
unknown and random inputs, on the RTL and on the routed netlist with the
kit's cell models, and finds no unknown output in 4096 samples of each after
reset.

Typical curves
--------------

.. image:: sparam.png
   :alt: differential insertion loss and isolation against frequency at five corners

Differential insertion loss in both modes and isolation from TX to RX in
transmit mode, from the extracted core in run S12.

.. image:: compression.png
   :alt: compression and peak gate stress against input power at five corners

Compression of the transmit path against available input power at 2.45 GHz
up to +26 dBm (the model's sweep as lines, the transistor power table as
points) and the peak gate stress of the same transistor runs, each at its
corner's supply, extracted core, run S12.

.. image:: modes.png
   :alt: pins, gate driver outputs and RF at TX and RX through a change from transmit to receive and back

A change from transmit to receive and back at tt_27C_1v80 with a 0 dBm
carrier at ANT, the whole circuit with the routed sequencer's cells,
extracted core, run S12.

Layout
------

.. image:: layout.png
   :alt: the drawn core, four switch pockets around the bias block and its decap

The core measures 115 by 63 um (7268 um2, run S12). The transmit legs sit
above the antenna buses and the receive legs below them, P on the left and
N mirrored on the right, with the divider, the feeds and the 5 pF decap
between the pairs. Each leg is a 32-finger nfet_01v8 in its own deep n-well
pocket with a P-well tap ring and an n-tap ring. Its diffusion stays at the
kit's contacted width, and its drain and source first-metal combs reach in
from opposite sides, each covering 3 of the 5 um of a finger, so drain and
source metal face each other over only 1 um of every finger.

Off-state drain-source capacitance at 5.8 GHz, with the P-well at AC ground
except where stated (offcap bench, run S12):

=============================== =========== =========== ===========
Device                          tt_27C_1v80 ss_85C_1v62 fs_85C_1v62
=============================== =========== =========== ===========
schematic device                11.4 fF     11.0 fF     11.5 fF
kit-generated device, extracted 38.7 fF     38.2 fF     38.7 fF
  of which wiring               27.3 fF     27.3 fF     27.2 fF
drawn leg, extracted            26.3 fF     25.8 fF     26.3 fF
  of which wiring               14.9 fF     14.8 fF     14.8 fF
drawn leg, wells floating       59.4 fF     62.9 fF     65.1 fF
=============================== =========== =========== ===========

Static current
--------------

With the clock stopped the switch draws 9.0 uA at tt, 1.8 V and 27 C in its
worst mode (idle bench, extracted core, run S12). The divider's 1.8 V
across 200 kohm accounts for 9.0 uA of it at nominal resistance, so the gate
drivers and the sequencer add only leakage.

Porting note
------------

=================== ======================== =========================== ===========================================
Item                Published design         notrsw                      Reason
=================== ======================== =========================== ===========================================
Supply              1.2 V                    1.8 V (1.62 to 1.98 V)      SKY130's thin-oxide devices
Devices             0.13 um triple-well CMOS SKY130 nfet_01v8 in deep    open PDK
                    nMOS                     n-well
Control levels      2 V and 0 V              VDD and 0 V from on-chip    single 1.8 V supply
                                             drivers
Common-mode bias    0.5 V from outside       0.30 VDD from an on-chip    no bias pin, and the ratio keeps 0.176 V of margin
                                             divider                     on the off device at ff, 85 C, 1.62 V (run L2)
P-well bias         0.5 V through 5 kohm     VSS through 10 kohm         body junctions stay reverse-biased at
                                                                         +17 dBm
Deep n-well bias    2 V through 5 kohm       VDD through 10 kohm         highest voltage on chip
Band                DC to 20 GHz             2.4 to 5.9 GHz              application
=================== ======================== =========================== ===========================================
