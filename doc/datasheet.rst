notrsw datasheet
================

notrsw is a differential series-only transmit/receive switch for 2.4 to
5.9 GHz. Four nfet_01v8 switches in deep n-well connect the antenna pair
(ANTP, ANTN) to the transmit pair (TXP, TXN) or to the receive pair (RXP,
RXN). Every RF node sits at VCM = 0.30 VDD from an on-chip divider, so every
neighbour must be AC-coupled. A sequencer synthesised to sky130_fd_sc_hd
cells turns the mode pins into gate commands, and a real-number
SystemVerilog model (model/notrsw_model.sv) stands for the whole switch in
chip-level simulation. Runs L2 and X3 are named in the design review and
the crossings document. Every other figure here is from the sign-off run
named in the results section.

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
command five clock edges later (25 ns at 200 MHz), and the path then
settles to 90% of its final amplitude within the analog close time of
2.0 to 3.0 ns (model bench, extracted core, run S4). The whole circuit with
the routed sequencer's cells settles within 28.5 ns over the four
corners (modes bench, run S4).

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
the off gate.

Bias after power-up. VCM and the outside coupling capacitors charge through
the divider and the 20 kohm feeds. With 10 pF of coupling on every RF port
the bias is within 1% of its final value 12.4 us after the supply starts to
rise at ff, 85 C, 1.62 V (extracted core, run X3), and within 16.7 us at the
slowest crossing of the operating ranges (fast devices with high resistors,
schematic core, run X3). The first transmission must wait 17 us.

Power above +17 dBm. The specification holds the switch to +17 dBm. Gate
stress is worst at fast devices, 85 C and the highest supply. There the
transistor power table (run ST1: ``make stress``, the model bench at
ff_85C_1v62 and 1.98 V on commit 7ed3b30, extracted core) gives a peak
gate-source or gate-drain voltage of 1.57 V at +17 dBm, 1.69 V at +20 dBm
and 1.94 V at +22 dBm, the top of the table, so gate stress stays below
1.98 V up to +22 dBm. The power at which it reaches 1.98 V lies above the
table and is not stated. Compression at +22 dBm is 0.30 dB in the same run.

Results
-------

Every row of the specification, worst over the corners, from run S4: the
CI script (.ci/run) on a fresh clone of commit 7ed3b30 with an empty HOME,
signoff 1.6c, 2026-12-22, which ended SIGNOFF PASS on both configurations
in 1117 s on 8 cores.
The core is simulated from its Magic extraction (capacitance only) with the
series resistance of its drawn RF paths. The gate drivers, the well diodes
and the sequencer's cells are not drawn and stay schematic, which is why
the sign-off table calls these rows met on the schematic.

=================================================== ============ ============== ================= ===========================
Row                                                 Limit        Worst          Where             Source
=================================================== ============ ============== ================= ===========================
Insertion loss ANT to TX, 2.4 to 5.9 GHz            at most 2.2  1.669 dB       ss_85C_1v62       extracted core
Insertion loss ANT to RX, 2.4 to 5.9 GHz            at most 2.2  1.670 dB       ss_85C_1v62       extracted core
Isolation TX to RX, transmit mode                   at least 15  20.12 dB       ss_m40C_1v62      extracted core
Return loss at ANT (stretch, gates nothing)         at most -15  -15.07 dB      ss_85C_1v62       extracted core
Conversion, on path, 5.8 GHz, 30 samples            at most -25  -61.2 dB       tt_27C_1v80       extracted core, mismatch
Compression at +17 dBm                              at most 1    0.252 dB       ss_m40C_1v62      extracted core
Gate stress at +17 dBm, 1.62 and 1.98 V             at most 1.98 1.569 V        ff_85C_1v62, 1.98 extracted core
Switching time                                      at most 40   28.5 ns        ss_m40C_1v62      extracted core, routed cells
Mode faults, typical and every corner               0            0              all               extracted core, routed cells
Static current, worst mode                          at most 40   9.01 uA        tt_27C_1v80       extracted core, routed cells
Model against transistors, loss at 5.8 GHz          at most 0.3  0.015 dB       ss_85C_1v62       model and extracted core
P1dB at 2.45 GHz                                    at least 17  above 17.99    ss_85C_1v62       model
Logic testbench, failed checks                      0            0              Icarus            model and RTL
Unknown outputs after reset                         0            0              Icarus            RTL and routed netlist
Setup slack, slow and fast, 5% derate               at least 0   0.045 ns       slow corner       routed sequencer
Hold slack, slow and fast, 5% derate                at least 0   0.181 ns       fast corner       routed sequencer
Routing and DRC violations                          0            0                                routed sequencer
Gate stress, transmit leg opened at +10 dBm (own)   at most 1.98 1.506 V        ff_85C_1v62, 1.98 extracted core
Well diode remainder against the kit diode (own)    at most 2.5  1.67%          ss_m40C_1v62      extracted core
Drawn leg's wiring share (own, trsw_core.toml)      at most 33   26.1%          ff_85C_1v62       extracted core
=================================================== ============ ============== ================= ===========================

The four planted faults are caught in the same run: the receive driver fed
from TX_ON by the isolation row (5.7 to 6.8 dB at every corner), the
P-wells tied to ground by the P1dB row (15.8 dBm at ss_85C_1v62, three
corners outside), every finger pair at the kit's minimum metal spacing by
the wiring-share row (37.9 to 40.9%), and a one-cycle gap in the sequencer
by the logic testbench (4368 failed checks).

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
i is S_ij = 2 [(I + 100 Y)^-1]_ij. The on path then loses the compression
of the transistor power table, interpolated linearly in input power.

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
=========== ====== ============================================================

The model reads its parameters from a table named by +model_table=FILE.
The model bench (benches/model.py) writes that table at each corner from
three block simulations of the extracted core with its drivers and well
diodes: the six-port S-parameters in both modes, from which r0, r2, l and s
of every element are fitted exactly at 2.4 and 5.9 GHz; the power bench's
transmit-path transient at 2.45 GHz from +14 to +22 dBm in 1 dB steps (the
power table); and the gate commands switched under a 0 dBm carrier
(benches/switch.sp), which give the close time (90% of the final amplitude)
and the open time (half the amplitude). The model then runs in Icarus and
is compared with the transistors at 5.8 GHz.

The model never extrapolates. Outside 2.4 to 5.9 GHz and above the top of
the power table its outputs are NaN, and below the table's lowest large
point the compression falls linearly to zero at the small-signal point
(-10 dBm). The compression of the transmit path, taken at 2.45 GHz, is
applied to the receive path and at every frequency. With both paths open,
each leg's elements come from the mode in which that leg is open, and the
antenna shunt and the TX-RX branch are the mean of the two modes.

A power run in the table gets at most 12000 time points, 1.8 times those of
a plain run, and the table ends below the first run that does not finish
within them. P1dB is then reported only inside the table: where the
compression stays below 1 dB up to the table's top, the top is printed as a
lower bound.

Model against the transistors at each corner (model bench, run S4).
Loss is the differential loss at 5.8 GHz, compression the transistor
table's value at +17 dBm, and P1dB a lower bound at the table's top:

============== ============ ============= ========== ========= =========== =========== ========
Corner         Model TX     Transistor TX Difference Table top P1dB        Compression Close
               loss (dB)    loss (dB)     (dB)       (dBm)     (dBm)       +17 (dB)    (ns)
============== ============ ============= ========== ========= =========== =========== ========
tt_27C_1v80    1.218        1.206         0.012      21        above 21    0.091       1.98
ss_m40C_1v62   1.476        1.462         0.014      20        above 20    0.255       2.82
ss_85C_1v62    1.674        1.659         0.015      18        above 18    0.206       2.78
ff_85C_1v62    1.540        1.527         0.013      21        above 21    0.137       2.17
============== ============ ============= ========== ========= =========== =========== ========

The receive path agrees to within 0.015 dB as well. At every corner the
power run above the table's top stopped at its budget of time points
(at tt_27C_1v80 and ff_85C_1v62 the +22 dBm run, at ss_m40C_1v62 +21 dBm,
at ss_85C_1v62 +19 dBm), so the table does not reach +22 dBm there, and the
P1dB figure (20.99, 19.99, 17.99 and 20.99 dBm as printed) is the last
point of the model's sweep inside the table. The compression at the top of
the table is 0.29, 0.38, 0.26 and 0.36 dB. The open time is 0.42 to 0.50 ns.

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
corners. In run S4 the routed sequencer has 45 ps of setup slack at the
slow corner and 181 ps of hold slack at the fast corner, with no routing,
DRC or antenna violation left. The setup slack is small because each
output must settle within half a clock cycle, a budget set in
flow/constraint.sdc. The routed netlist of run S4 has 46 cells (621
transistors with the clock tree and the port buffers), and its SPICE
netlist is what the modes and idle benches simulate.

The self-checking testbench (tests/logic/notrsw_logic_tb.sv) runs the model
with the sequencer's RTL through every pin combination at 5.8 and 2.45 GHz,
every mode change, reset, sleep, runt pulses, TX and RX raised together and
40000 random pin events, and counts 82629 checks with no failure in run
S4. The reset test (tests/logic/notrsw_reset_tb.sv) starts four copies from unknown
and random inputs, on the RTL and on the routed netlist with the kit's cell
models, and finds no unknown output in 4096 samples of each after reset.

Typical curves
--------------

.. image:: sparam.png
   :alt: differential insertion loss and isolation against frequency at four corners

Differential insertion loss in both modes and isolation from TX to RX in
transmit mode, from the extracted core in run S4.

.. image:: compression.png
   :alt: compression and peak gate stress against input power at four corners

Compression of the transmit path against available input power at 2.45 GHz
(the model's sweep as lines, the transistor power table as points) and the
peak gate stress of the same transistor runs, each at its corner's supply,
extracted core, run S4.

.. image:: modes.png
   :alt: pins, gate driver outputs and RF at TX and RX through a change from transmit to receive and back

A change from transmit to receive and back at tt_27C_1v80 with a 0 dBm
carrier at ANT, the whole circuit with the routed sequencer's cells,
extracted core, run S4.

Layout
------

.. image:: layout.png
   :alt: the drawn core, four switch pockets around the bias block and its decap

The core measures 115 by 63 um (7268 um2, run S4). The transmit legs sit
above the antenna buses and the receive legs below them, P on the left and
N mirrored on the right, with the divider, the feeds and the 5 pF decap
between the pairs. Each leg is a 32-finger nfet_01v8 in its own deep n-well
pocket with a P-well tap ring and an n-tap ring. Its diffusion stays at the
kit's contacted width, and its drain and source first-metal combs reach in
from opposite sides, each covering 3 of the 5 um of a finger, so drain and
source metal face each other over only 1 um of every finger.

Off-state drain-source capacitance at 5.8 GHz, with the P-well at AC ground
except where stated (offcap bench, run S4):

=================================== ============ ============
Device                              tt_27C_1v80  ss_85C_1v62
=================================== ============ ============
schematic device                    11.4 fF      11.0 fF
kit-generated device, extracted     38.7 fF      38.2 fF
  of which wiring                   27.3 fF      27.3 fF
drawn leg, extracted                26.3 fF      25.8 fF
  of which wiring                   14.9 fF      14.8 fF
drawn leg, wells floating           59.4 fF      62.9 fF
=================================== ============ ============

Static current
--------------

With the clock stopped the switch draws 9.0 uA at tt, 1.8 V and 27 C in its
worst mode (idle bench, extracted core, run S4). The divider's 1.8 V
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
Signal bias         0.5 V from outside       0.30 VDD from an on-chip    no bias pin, and the ratio keeps 0.176 V of margin
                                             divider                     on the off device at ff, 85 C, 1.62 V (run L2)
P-well bias         0.5 V through 5 kohm     VSS through 10 kohm         body junctions stay reverse-biased at
                                                                         +17 dBm
Deep n-well bias    2 V through 5 kohm       VDD through 10 kohm         highest voltage on chip
Band                DC to 20 GHz             2.4 to 5.9 GHz              application
=================== ======================== =========================== ===========================================
