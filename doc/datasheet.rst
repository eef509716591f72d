notrsw datasheet
================

notrsw is a differential series-only transmit/receive switch for 2.4 to 5.9
GHz. Four nfet_01v8 switches in deep n-well connect the antenna pair (ANTP,
ANTN) to the transmit pair (TXP, TXN) or to the receive pair (RXP, RXN), and
a switched 12 dB resistive pad of six more switches connects the antenna
pair to the receive pair in attenuated receive, for signals too strong for
the low-noise amplifier. Every RF node sits at VCM = 3/11 VDD from an
on-chip divider, so every neighbour must be AC-coupled. A sequencer
synthesised to sky130_fd_sc_hd cells turns the mode pins into gate commands,
and a real-number SystemVerilog model (model/notrsw_model.sv) stands for the
whole switch in chip-level simulation. It is delivered as one hard macro
of 270 by 185 um. Runs L2, D1, X4, X5, ST2, ST3, C1, A1, A2, M2, U1, U2,
G1 and P2 are named in the design review and the crossings document. Every
other figure here is from run S18, the CI script (.ci/run) on a fresh clone of
commit aa2fb88 with an empty HOME, signoff 1.6c, 2026-12-24. Runs X4, ST2
and C1 predate the attenuated path and the bias at 3/11 VDD, and their
figures are marked as such. Runs A1, A2, ST3, X5, U1 and U2 predate the
drawn gate drivers and the macro's straps: they simulate the schematic
drivers and the core's paths from its own ports.

Ports
-----

=============== ========= ====================================================
Port            Direction Description
=============== ========= ====================================================
ANTP, ANTN      RF        antenna pair, 100 ohm differential
TXP, TXN        RF        power amplifier pair
RXP, RXN        RF        low-noise amplifier pair
TX, RX, SLEEP   in        mode pins, asynchronous to CLK
ATT             in        with RX, selects attenuated receive
CLK             in        200 MHz clock
RST_N           in        asynchronous reset, low active, every path off
PA_EN           out       power amplifier enable, high only while the
                          transmit path is on
VDD, VSS        supply    1.62 to 1.98 V, VSS is also the substrate
=============== ========= ====================================================

Modes
-----

===== ====== ====== === ================== ===== ===== ===== ===== =====
SLEEP TX     RX     ATT Mode               GTX   GRX   GATT  GSH   PA_EN
===== ====== ====== === ================== ===== ===== ===== ===== =====
1     x      x      x   sleep              0     0     0     0     0
0     1      0      x   transmit           VDD   0     0     VDD   1
0     0      1      0   receive            0     VDD   0     0     0
0     0      1      1   attenuated receive 0     0     VDD   VDD   0
0     equal  equal  x   off                0     0     0     0     0
===== ====== ====== === ================== ===== ===== ===== ===== =====

GATT drives the pad's series switches and receive-end shunts, GSH its inner
shunts. GSH is also high in transmit, where the inner shunts keep the off
series switch's leakage away from RX. The pins pass through two-flop
synchronisers, and every output of the sequencer comes from a flip-flop. At
a change to or from transmit, or to or from off or sleep, the old path turns
off on the third clock edge after its pin edge and the new path turns on
two cycles later, so every path is off for at least two full cycles. A
change between receive and attenuated receive is make-before-break: the new
path turns on at the third edge and the old one turns off one cycle later,
so the antenna is never left unterminated. The bias stays on in sleep, so
that a path turns on within the switching time.

PA_EN rises one clock cycle after the transmit gate command and falls one
cycle before it on every exit from transmit by pin or by SLEEP, on the
second clock edge after the pin edge. RST_N clears every register at once,
PA_EN included, so every gate command is low from power-up whether the
clock runs or not, and a reset gives no lead.

At a change to or from transmit, a pin edge just after a rising clock edge
reaches the new path's gate command five clock edges later (25 ns at
200 MHz), and the path then settles to 90% of its final amplitude within
the analog close time of 1.85 to 2.65 ns (the transmit and receive paths,
model bench, extracted core, run S18). Between receive and attenuated
receive the new path's command comes at the third edge. The whole circuit
with the routed sequencer's cells and the drawn drivers settles within
28.4 ns at the changes to and from transmit and within 21.5 ns
between the two receive paths, over the five corners (modes bench, run
S18). On the extracted macro, from the TX pin edge to the transmit gate
rail at 90% of VDD at the core takes 26.3 to 27.3 ns over the five corners
(macro_mode bench, run S18).

Operating conditions
--------------------

============================ ============================================
Condition                    Value
============================ ============================================
Supply                       1.62 to 1.98 V
Temperature                  -40 to 85 C
Clock                        200 MHz
Differential input power     at most +17 dBm at TX in transmit mode,
                             at most +15 dBm at ANT in attenuated receive
Power during a mode change   below +10 dBm at TX, as given below
Power at ANT, all paths off  not rated; +15 dBm from a matched source
                             fails (more than 1.98 V across an off gate),
                             as given below
Coupling                     every RF port AC-coupled outside
============================ ============================================

Cold switching. The carrier at TX must be below +10 dBm before any change of
TX, RX, SLEEP or RST_N that takes the switch out of transmit mode, and must
stay below +10 dBm until 40 ns after the pins and reset select transmit
mode again. PA_EN gives the order: the power amplifier may start when PA_EN
rises and must be ramped down when it falls, which comes one clock cycle
(5 ns) before the transmit path turns off. A power amplifier that needs
longer to ramp down must be turned down before the pins change. A transmit
leg turned off under +17 dBm lets its TX node swing towards the open-circuit
peak of the source and puts more than 1.98 V across the off gate (2.307 V at
ss_85C_1v62 and 1.98 V in the cold bench's +17 dBm copy, run S18; 2.386 V
with the earlier bias of 0.30 VDD, run C1). A reset clears PA_EN and the
transmit command together, so it gives no lead and falls under the same
rule.

Received power with every path off. In sleep, in off and in the two-cycle
gaps to and from transmit nothing terminates the antenna, so a signal
arriving there swings the antenna node to its source's open-circuit peak.
The junctions of the off devices also rectify that swing, and the antenna's
mean voltage rises through the 20 kohm feeds to a level set by the DC
balance at that node, whatever the coupling; behind 1 nF this takes tens of
microseconds (R38). Run A1 (make alloff, extracted core, 1.98 V, 1 nF DC
blocks) reads the first 10 ns of sleep, before that shift has built up:
there the peak across an off gate reaches 1.98 V at +15.13 dBm available
from a matched 100 ohm differential source at ss_85C_1v62, and at +15.13 to
+15.46 dBm over the five corners, an open-circuit peak of about 2.55 V a
side. With 10 pF coupling on every RF port, +15 dBm at 1.98 V fails: the
design review's run on the extracted macro gave more than 1.98 V across an
off gate at every corner (R38). At +17 dBm the first 10 ns of sleep put
2.230 V across an off gate and 2.255 V at the worst instant of the bench at
ss_85C_1v62 and 1.98 V (run A2, extracted core, 1 nF DC blocks). A
mismatched antenna raises the open-circuit voltage further for the same
available power. Receive and attenuated receive terminate the antenna and
hold +15 dBm with at most 1.777 V across any gate, at ss_85C_1v62
(cold_antenna bench at 1.98 V, 1 nF DC blocks, run S18).

Bias after power-up. VCM and the outside coupling capacitors charge through
the divider and the 20 kohm feeds. With 10 pF of coupling on every RF port
the bias is within 1% of its final value 12.9 us after the supply starts to
rise at ff, 85 C, 1.62 V (run U1), and within 17.5 us at the slowest
crossing of the operating ranges, fast devices with high resistors (run U2),
both on the extracted core. The first transmission must wait 18 us.

Power above +17 dBm. The specification holds the switch to +17 dBm. Gate
stress is worst at fast devices, 85 C and the highest supply. There the
transistor power table (the command of make stress, run ST3, extracted core
with the attenuator drawn and the bias at 3/11 VDD) reaches a peak
gate-source or gate-drain voltage of 1.98 V at +22.3 dBm, and 2.30 V at +26
dBm, with P1dB at +24.0 dBm. At fs_85C_1v62 and 1.98 V the limit was reached
at +22.6 dBm in run ST2, before the attenuator was drawn and with the bias
at 0.30 VDD, and that corner was not run again. Input power above +22 dBm
therefore overstresses the off gates at the highest supply before the switch
compresses by 1 dB.

Results
-------

Every row of the specification and the project's own rows at each corner,
from run S18, which ended SIGNOFF PASS on signoff/notrsw.toml,
signoff/trsw_core.toml, signoff/gate_drv.toml and signoff/notrsw_macro.toml.
The core, attenuator included, and the four gate drivers are simulated from
their Magic extraction (capacitance only), with the series resistance of the
drawn RF paths from the macro's pins to the fingers; the attenuator's own
metal carries no resistance, which stays open in signoff/pending (its
estimate moved the attenuation by at most 0.2 dB, run M2). The well diodes
and the sequencer's cells are not drawn as leaves and stay schematic, which
is why the sign-off table of signoff/notrsw.toml calls these rows met on the
schematic. The fifth corner, fs_85C_1v62 (slow n and fast p devices, 85 C,
resistors and capacitors high), gives the switch its highest off
capacitance. The conversion row is the worst of 30 fixed-seed mismatch
samples at typical, gate stress is the worse of 1.62 V and 1.98 V at each
corner, and rows with no process corner, and the macro's area, are printed
under the typical one. Rows marked (own) are the project's, beyond the
specification's locked rows. The table is printed
by make tables (scripts/results_table.py) from the run's figures.

========================================================================================================================== ================= ====== ====== ====== ====== ====== ==============================
Row                                                                                                                        Limit             tt     ss_m40 ss_85  ff_85  fs_85  Source
========================================================================================================================== ================= ====== ====== ====== ====== ====== ==============================
Insertion loss ANT to TX, 2.4 to 5.9 GHz                                                                                   at most 2.2 dB    1.130  1.349  1.638  1.388  1.620  extracted core
Insertion loss ANT to RX, 2.4 to 5.9 GHz                                                                                   at most 2.2 dB    1.329  1.550  1.867  1.574  1.855  extracted core
Isolation TX to RX, transmit mode                                                                                          at least 15 dB    24.26  23.50  22.97  24.30  22.73  extracted core
Return loss at ANT (stretch)                                                                                               at most -15 dB    -14.90 -14.13 -13.53 -14.83 -13.42 extracted core
Conversion on the on path, 5.8 GHz, 30 samples                                                                             at most -25 dB    -61.0                              extracted core, mismatch
Compression at +17 dBm                                                                                                     at most 1 dB      0.075  0.216  0.175  0.121  0.170  extracted core
Gate stress at +17 dBm, 1.62 and 1.98 V                                                                                    at most 1.98 V    1.593  1.586  1.611  1.616  1.607  extracted core
Switching time                                                                                                             at most 40 ns     27.7   28.4   28.3   27.4   28.2   extracted core, routed cells
Mode faults, typical run                                                                                                   0                 0                                  extracted core, routed cells
Mode faults, every corner                                                                                                  0                 0      0      0      0      0      extracted core, routed cells
Static current, worst mode                                                                                                 at most 40 uA     8.19                               extracted core, routed cells
Model against transistors, loss at 5.8 GHz                                                                                 at most 0.3 dB    0.075  0.075  0.072  0.078  0.068  model and extracted core
P1dB at 2.45 GHz, 1 dB crossing of the model's sweep                                                                       at least 17 dBm   23.64  23.32  23.51  23.07  23.46  model
Logic testbench, failed checks                                                                                             0                 0                                  model and RTL, Icarus
Unknown outputs after reset                                                                                                0                 0                                  RTL and routed netlist, Icarus
Setup slack, slow and fast corners, 5% derate                                                                              at least 0 ns     0.303                              routed sequencer
Hold slack, slow and fast corners, 5% derate                                                                               at least 0 ns     0.179                              routed sequencer
Routing and DRC violations                                                                                                 0                 0                                  routed sequencer
Attenuation ANT to RX, attenuated receive, least (own)                                                                     at least 10.5 dB  12.64  12.34  12.28  11.94  12.31  extracted core
Attenuation ANT to RX, attenuated receive, most (own)                                                                      at most 13.5 dB   12.67  12.37  12.30  11.97  12.33  extracted core
Return loss at ANT, attenuated receive (own)                                                                               at most -10 dB    -14.54 -16.67 -16.07 -17.81 -16.07 extracted core
Return loss at RX, attenuated receive (own)                                                                                at most -10 dB    -21.77 -21.18 -17.90 -22.15 -18.05 extracted core
Isolation TX to RX with the pad drawn (own)                                                                                at least 17 dB    24.26  23.50  22.97  24.30  22.73  extracted core
Compression at +15 dBm at ANT, attenuated receive (own)                                                                    at most 1 dB      0.446  0.668  0.717  0.519  0.697  extracted core
Gate stress at +15 dBm at ANT, attenuated receive, 1.62 and 1.98 V (own)                                                   at most 1.98 V    1.748  1.743  1.778  1.778  1.774  extracted core
Gate stress, +15 dBm at ANT through receive, attenuated receive and the first 10 ns of sleep, 1.98 V, 1 nF DC blocks (own) at most 1.98 V    1.954  1.957  1.959  1.931  1.948  extracted core
Gate stress, transmit leg opened at +10 dBm, 1.98 V (own)                                                                  at most 1.98 V    1.544  1.539  1.549  1.558  1.546  extracted core
Well diode remainder against the kit diode (own)                                                                           at most 2.5%      0.39   1.67   0.64   0.94   0.60   extracted core
Drawn leg's wiring share (own, trsw_core)                                                                                  at most 33%       24.9   23.7   23.3   25.8   22.4   extracted core
Timed netlist equals the placed one (own)                                                                                  1                 1      1      1      1      1      routed sequencer
Driver output edge into its path's gates (own, gate_drv)                                                                   at most 1 ns      0.36   0.54   0.50   0.42   0.34   extracted driver
TX pin edge to the transmit rail at 90% (own, notrsw_macro)                                                                at most 30 ns     26.3   27.3   27.1   26.3   26.5   extracted macro
Macro area (own, notrsw_macro)                                                                                             at most 50000 um2 49950                              drawn macro
========================================================================================================================== ================= ====== ====== ====== ====== ====== ==============================

The return-loss row is a stretch row of the specification. With the
macro's straps in the paths it is missed at every corner, by most at
fs_85C_1v62 (-13.42 dB against -15 dB) and by least at tt_27C_1v80
(-14.90 dB). Before the attenuator was drawn it was met at every corner, by
0.30 dB at that corner (run S12), and with the core's own ports it was met
at tt_27C_1v80 and ff_85C_1v62 (-15.03 and -15.02 dB, run S15). Since then
the attenuator's series switches, off in transmit and receive, hang on the
antenna bus with their straps, the bias moved from 0.30 VDD to 3/11 VDD, and
the straps from the core's ports to the macro's pins add 0.75 ohm at ANT and
0.29 ohm at TX on each side; no run has separated these shares. The row is
printed and gates nothing.

The six planted faults are caught in the same run: GSH driven from the
transmit command alone by the attenuation_low row (4.57 to 5.53 dB, below
10.5 dB at all five corners), the receive driver fed from TX_ON by the
isolation row (8.28 to 8.97 dB, below 15 dB at all five corners), the
P-wells tied to ground by the P1dB row (15.35 dBm at ss_85C_1v62, below
17 dBm at four of five corners), a one-cycle gap in the sequencer by the
logic testbench (2538 failed checks), every finger pair at the kit's
minimum metal spacing by the wiring-share row (36.4 to 40.6%, above 33% at all five corners), and two
drivers' output straps landed on each other's gate rails in the macro
script by the macro's LVS.

Real-number model
-----------------

model/notrsw_model.sv models the whole switch for chip-level simulation in
Icarus Verilog. The pins drive the sequencer's RTL, each gate command
reaches its RF path after the analog close or open time, and the
differential transmission between ANT, TX and RX comes from a three-node
admittance network, fitted in each of the three modes. Each of its six
elements (the ANT-TX, ANT-RX and TX-RX branches and the shunts at ANT, TX
and RX) follows

   z(f) = r0 + r2 f^2 + j (2 pi f l - s / (2 pi f))

and with every port loaded by 100 ohm the transmission from port j to port
i is S_ij = 2 [(I + 100 Y)^-1]_ij. In transmit mode the ANT-TX path loses
the compression of the transistor power table and the TX-RX path gains its
leakage, both interpolated linearly in input power. In attenuated receive
the ANT-RX path loses the compression of its own table, from -10 to
+15 dBm. Some fitted elements take a negative r0 or l (the attenuated
mode's off ANT-TX branch, for one); they fit the network over the band and
are no physical part. Every model file begins with ```default_nettype none``
and restores ``wire`` at its end.

=========== ====== ============================================================
Port        Type   Description
=========== ====== ============================================================
clk, rst_n  logic  sequencer clock and reset, as on the chip
tx, rx      logic  mode pins
att         logic  attenuated receive pin
sleep       logic  sleep pin
freq_hz     real   carrier frequency, 2.4 to 5.9 GHz
pin_dbm     real   available input power of the carrier
tx_on       logic  the sequencer's transmit gate command
rx_on       logic  the sequencer's receive gate command
att_on      logic  the sequencer's attenuated path command (GATT)
sh_on       logic  the sequencer's inner shunt command (GSH)
pa_en       logic  the power amplifier enable
tx_path     logic  transmit path closed, after the close or open time
rx_path     logic  receive path closed
att_path    logic  attenuated path closed
ant_tx_db   real   transmission ANT to TX (dB, 0 or negative)
ant_rx_db   real   transmission ANT to RX
tx_rx_db    real   transmission TX to RX
valid       logic  the outputs lie inside the modelled range, and the supply
                   inside 1.62 to 1.98 V
vdd, vss    real   supply and ground in volts; outside 1.62 to 1.98 V of vdd - vss
                   valid falls and every gate command counts as low, so the paths
                   open
=========== ====== ============================================================

The model reads its parameters from a table named by +model_table=FILE.
The model bench (benches/model.py) writes that table at each corner from
block simulations of the extracted core with its drivers and well diodes:

- the six-port S-parameters in all three modes, to which the elements are
  fitted by least squares over 2.4 to 5.9 GHz in 0.1 GHz steps less the
  5.8 GHz point, each weighted by its own impedance;
- one-copy transients of a single carrier (benches/carrier.sp), 30 cycles
  with the last ten measured: transmit mode at 2.45 GHz at -10 dBm and
  from +14 to +26 dBm (+14, +16, then 1 dB steps), which give the power
  table of compression, TX-to-RX leakage and gate stress, receive mode at
  -10 and +10 dBm at 2.45 GHz, attenuated receive at -10, +5, +10 and
  +15 dBm at 2.45 GHz, which give its own table, and transmit and receive
  at -10 dBm at 5.8 GHz, which the fit never sees;
- the gate commands switched under a 0 dBm carrier (benches/switch.sp),
  which give the close time (90% of the final amplitude) and the open time
  (half the amplitude).

Each carrier run has its own budget of 25000 time points. A run that does
not finish within it is printed with the power_NNdbm_finished figure at 0
and left out, and the table goes on above it. P1dB is the 1 dB crossing of
the model's sweep inside the table, and is printed only where there is
one, with its lower bound apart where there is none.

The model never extrapolates. Outside 2.4 to 5.9 GHz, above the power
table's top in transmit mode, above +10 dBm in receive mode and above +15
dBm in attenuated receive, with two paths closed at once (the one-cycle
overlap between the receive paths included), with an unknown path or with an
unknown power, valid falls and the outputs hold the value at the nearest
modelled frequency or power, so no NaN reaches the level above. Below +14
dBm the compression and the leakage fall linearly to zero at -10 dBm. The
receive path is held at its small-signal loss, which its +10 dBm run
confirms to within 0.045 dB. With every path open, each leg's elements come
from the mode in which that leg is open, and the antenna shunt and the TX-RX
branch are the mean of the transmit and receive modes. The attenuated path's
close and open times are taken equal to the other paths', which the
switching bench measures.

Model against the transistors at each corner (model bench, run S18). Loss
is the differential loss at 5.8 GHz, the model's against the small-signal
transient of the extracted core, and P1dB the model's crossing of 1 dB of
compression at 2.45 GHz:

============ ========= ============ ======== ======== ===== ============ ============ ============ ============= =====
Corner       Model TX  Transistor   TX error RX error P1dB  Compression  Isolation    Isolation    1.98 V        Close
             loss (dB) TX loss (dB) (dB)     (dB)     (dBm) +26 dBm (dB) -10 dBm (dB) +26 dBm (dB) reached (dBm) (ns)
============ ========= ============ ======== ======== ===== ============ ============ ============ ============= =====
tt_27C_1v80  1.081     1.137        -0.056   -0.075   23.64 1.84         31.7         22.5         23.2          1.87
ss_m40C_1v62 1.298     1.357        -0.059   -0.075   23.32 1.84         30.9         22.6         25.1          2.63
ss_85C_1v62  1.587     1.644        -0.057   -0.072   23.51 1.80         30.4         23.4         24.6          2.61
ff_85C_1v62  1.336     1.393        -0.057   -0.078   23.07 1.99         31.8         21.2         24.8          2.05
fs_85C_1v62  1.568     1.621        -0.053   -0.068   23.46 1.83         30.1         22.9         24.6          2.65
============ ========= ============ ======== ======== ===== ============ ============ ============ ============= =====

TX error is the model's 5.8 GHz loss less the transistors', and RX error the
same in receive mode. Isolation is the model's TX-to-RX isolation at 2.45
GHz at -10 dBm and at +26 dBm. Every power run of the table finished within
its budget at every corner, so P1dB is a crossing inside the table
everywhere. The 1.98 V column is the power at which the transistor table's
peak gate stress reaches 1.98 V at the corner's own supply, 1.8 V at
tt_27C_1v80 and 1.62 V elsewhere (23.2 to 25.1 dBm). At the 1.98 V supply it
is reached lower, as given under Operating conditions. The close time is
the slower of the transmit and receive paths', and the open time is 0.50
to 0.58 ns.

Attenuated receive in the model against the transistors (model bench, run
S18). Loss is the differential attenuation ANT to RX at 2.45 GHz and
-10 dBm, and compression the attenuation less its small-signal value, from
the one-copy carrier runs of the extracted core, which the model's table
holds up to its top at +15 dBm:

============ ========= ============ ======= ============= =============
Corner       Model     Transistor   Error   Compression   Compression
             loss (dB) loss (dB)    (dB)    +10 dBm (dB)  +15 dBm (dB)
============ ========= ============ ======= ============= =============
tt_27C_1v80  12.653    12.648       0.005   0.046         0.466
ss_m40C_1v62 12.351    12.349       0.002   0.392         0.722
ss_85C_1v62  12.297    12.302       -0.005  0.290         0.767
ff_85C_1v62  11.952    11.953       -0.001  0.190         0.548
fs_85C_1v62  12.327    12.327       0.000   0.297         0.737
============ ========= ============ ======= ============= =============

The attenuated_compression and attenuated_gate_stress rows come from their
own bench (att_power), whose fixture, with 1 nF DC blocks on every RF port,
differs from the one-copy carrier run's, and give 0.446 to 0.717 dB of
compression and at most 1.778 V across a gate at 1.62 and 1.98 V, at +15
dBm over the same corners (run S18).

Sequencer
---------

rtl/trsw_seq.sv holds a synchroniser of two flip-flops on each of TX, RX,
ATT and SLEEP, a mode register with a gap flag, and one register for each
of its five outputs, which drive the gate drivers and the PA_EN pin
directly. The mode is decoded from the second synchroniser stage, and a
second decode of the first stage looks one cycle ahead: PA_EN falls as soon
as that look-ahead leaves transmit, and a path turns on only while it is
still wanted there. After every change of the decoded mode the gap flag
holds every path off for two cycles, except that a receive path turns on
at once while the other receive path is on, and the other turns off on the
next edge. RST_N clears every register asynchronously.

The sequencer goes through the kit's stock OpenROAD flow (sky130hd, flow/)
with a 5 ns clock, 0.2 ns of setup uncertainty, a 5% derate and repair at
the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty
corners. Its pins are placed where the macro's straps land (flow/io.tcl),
the four gate commands on the top edge and the mode pins, CLK, RST_N and
PA_EN on the bottom edge, and hold repair does not use the clkdlybuf4s15
cells, which Magic's full rules refuse as the kit draws them. Each output is held to half a clock cycle from its clock edge in
flow/constraint.sdc, which keeps at least 7.5 ns of the two-cycle gap,
2.5 ns of the one-cycle overlap and 2.5 ns of PA_EN's lead whatever the
output delays. In run S18 the routed sequencer has 0.303 ns of setup
slack and 0.179 ns of hold slack, with no routing, DRC or antenna
violation left, and the flow bench's final netlist equals the build's that
the macro places. Its SPICE netlist from the flow is what the modes and
idle benches simulate. On transistors at tt_27C_1v80 (the sequencer's crossing
bench with the schematic gate drivers, run X5, before the pins were
placed for the macro) the gap at a transmit change is
10.0 ns, the overlap between the receive paths 5.0 ns, PA_EN rises 4.96 ns
after the transmit command and falls 5.03 ns before it.

The self-checking testbench (tests/logic/notrsw_logic_tb.sv) runs the model
with the sequencer's RTL. It checks every change between eleven pin
patterns edge by edge against the mode table's timing, the two-cycle gap at
every change to or from transmit, the make-before-break overlap of exactly
one cycle, PA_EN's lead and lag on every exit and entry, GSH with the
transmit or attenuated command, runt pulses on every pin from every mode
and 40000 random pin events, 1494652 checks with no failure in run S18.
The reset test (tests/logic/notrsw_reset_tb.sv) holds RST_N low from time
zero with the clock stopped and fails on any unknown output and on any gate
command or PA_EN high, then starts four copies from unknown and random
inputs, on the RTL and on the routed netlist with the kit's cell models,
and finds no unknown output in run S18.

Typical curves
--------------

.. image:: sparam.png
   :alt: differential insertion loss and isolation against frequency at five corners

Differential insertion loss in both modes and isolation from TX to RX in
transmit mode, from the extracted core referred to the macro's pins, run S18.

.. image:: attenuation.png
   :alt: attenuation and return loss of attenuated receive against frequency at five corners

Attenuation from ANT to RX and return loss at ANT and RX in attenuated
receive, from the extracted core referred to the macro's pins, run S18.

.. image:: compression.png
   :alt: compression and peak gate stress against input power at five corners

Compression of the transmit path against available input power at 2.45 GHz
up to +26 dBm (the model's sweep as lines, the transistor power table as
points) and the peak gate stress of the same transistor runs, each at its
corner's supply, extracted core, run S18.

.. image:: modes.png
   :alt: pins, gate driver outputs, PA_EN and RF at TX and RX through every change between receive, attenuated receive and transmit

Every change between receive, attenuated receive and transmit at
tt_27C_1v80 with a 0 dBm carrier at ANT, the whole circuit with the routed
sequencer's cells, extracted core and drivers, run S18.

Layout
------

.. image:: layout.png
   :alt: the drawn macro, the core above with the antenna straps to both sides, the four gate drivers in a row below it and the sequencer's routed cells at the bottom

notrsw is delivered as one hard macro of 270 by 185 um (49950 um2, run S18), drawn
by layout/notrsw.tcl from the drawn core, four copies of the drawn gate
driver and the sequencer's routed GDS from the OpenROAD flow. The core sits
at the top, the sequencer centred at the bottom, and the drivers in one row
between them, each with its input over the sequencer's command pin. Every
strap between them is a straight or L-shaped wire that the script names
(build/layout/notrsw/notrsw.straps lists them, and the distances below are
read from that list in run S18). The RF pins sit where the
core brings its pairs out: ANTP and ANTN at the two ends of the antenna
bus on fourth-metal straps 5.2 um wide over the attenuator halves, TXP and
TXN straight up from the transmit legs' drain spines, and RXP and RXN down
from the receive legs' drain spines and out to the sides below the core,
on fourth-metal straps 8 um wide. VSS pins sit between the antenna and
receive pins on each side and between the transmit pins. The mode pins,
PA_EN and the supplies leave at the bottom, below the sequencer, so no
clock or pin wire crosses an RF strap.

The drivers' outputs reach their rails from below, near the middle of each
rail rather than at its end: the antenna straps run out to both sides and
the transmit and receive straps up and down, so no rail end can be reached
from the sequencer's side without crossing an RF strap. The attenuator's
and the receive rails are met on fourth metal, and the transmit rail on
fifth metal over the decaps, whose top plates hold VCM. Each strap from
driver to rail keeps at least 11 um from the RF pin straps, and the
transmit rail's strap passes 7.8 um from the N side's antenna bus. The
drivers' and the standard cells' taps tie to VDD and VSS, and the switch
pockets keep their 10 kohm P-well and deep n-well resistors, with no pocket
tap on a supply strap.

The straps from the core's RF ports to the macro's pins enter the
simulation with the core's own paths, from the drawn geometry and the
kit's sheet and via resistances (scripts/path_res.py), so every RF figure
and the Touchstone files refer to the macro's pins. At the nominal corner
and 30 C each port's path from pin to fingers is (the totals as the build
of run S18 prints them, the core's share from scripts/path_res.py on the
core's paths alone, run P2):

====== =============== ================ ===========
Port   Core path (ohm) Macro strap      Total (ohm)
                       (ohm)
====== =============== ================ ===========
ANTx   0.893           0.747            1.641
TXx    0.807           0.287            1.093
RXx    0.807           0.920            1.727
====== =============== ================ ===========

Pins, with positions from the macro's lower left corner, as in its LEF
(run S18):

======= ====== ====== ========================= =========
Pin     Edge   Metal  Position (um)             Width (um)
======= ====== ====== ========================= =========
ANTP    left   met4   y 147.4 to 152.6          5.2
ANTN    right  met4   y 147.4 to 152.6          5.2
VSS     left   met3   y 107.6 to 108.4          0.8
VSS     right  met3   y 107.6 to 108.4          0.8
RXP     left   met4   y 93.0 to 101.0           8.0
RXN     right  met4   y 93.0 to 101.0           8.0
TXP     top    met4   x 92.175 to 100.175       8.0
VSS     top    met2   x 134.0 to 136.0          2.0
TXN     top    met4   x 169.825 to 177.825      8.0
VSS     bottom met5   x 101.75 to 103.75        2.0
CLK     bottom met2   x 111.53 to 111.81        0.28
RST_N   bottom met2   x 118.43 to 118.71        0.28
TX      bottom met2   x 125.33 to 125.61        0.28
RX      bottom met2   x 132.23 to 132.51        0.28
ATT     bottom met2   x 139.13 to 139.41        0.28
SLEEP   bottom met2   x 146.03 to 146.31        0.28
PA_EN   bottom met2   x 152.93 to 153.21        0.28
VDD     bottom met5   x 166.25 to 168.25        2.0
======= ====== ====== ========================= =========

The gate driver (layout/gate_drv.tcl) is one cell of 5.4 by 8.8 um (run S18) with
first-metal rails over its taps and its input and output on second-metal
landings. It is signed off on its own (signoff/gate_drv.toml) with a row on
its output edge into the gate network of its path, and every bench of
signoff/notrsw.toml simulates its extraction.

The core measures 252 by 80 um (20175 um2). The transmit legs sit
above the antenna buses and the receive legs below them, P on the left and
N mirrored on the right, with the divider, the feeds and the 5 pF decap
between the pairs. The attenuator's halves sit outward of the receive legs,
each with its series switch under the antenna strap and its inner and
receive-end shunts further out, and the two halves' centre joins on an
8 um fifth-metal line under the core, beside the attenuator's gate and
supply lines. Each of the six attenuator switches has its own pocket drawn
as the legs are. Each leg is a 32-finger nfet_01v8 in its own deep n-well
pocket with a P-well tap ring and an n-tap ring. Its diffusion stays at the
kit's contacted width, and its drain and source first-metal combs reach in
from opposite sides, each covering 3 of the 5 um of a finger, so drain and
source metal face each other over only 1 um of every finger.

Off-state drain-source capacitance at 5.8 GHz, with the P-well at AC ground
except where stated (offcap bench, run S18):

=============================== =========== =========== ===========
Device                          tt_27C_1v80 ss_85C_1v62 fs_85C_1v62
=============================== =========== =========== ===========
schematic device                11.4 fF     11.0 fF     11.5 fF
kit-generated device, extracted 38.7 fF     38.2 fF     38.7 fF
  of which wiring               27.3 fF     27.3 fF     27.2 fF
drawn leg, extracted            26.3 fF     25.8 fF     26.3 fF
  of which wiring               14.9 fF     14.8 fF     14.8 fF
drawn leg, wells floating       60.0 fF     63.6 fF     65.8 fF
=============================== =========== =========== ===========

Views
-----

Each view is built from the sources by a make target into build/views/ and
none is committed.

======================= ================================================================
Target                  View
======================= ================================================================
``make macro``          notrsw.gds and notrsw.lef, the LEF written by Magic with every
                        pin on its own net's metal and the rest as obstruction
``make touchstone``     notrsw_CORNER_MODE.s6p for the five corners in transmit, receive
                        and attenuated receive, six single-ended 50 ohm ports in the
                        order that the file's comment lines give (ANTP, ANTN, TXP, TXN,
                        RXP, RXN), from the S-parameter bench's own data and frequency
                        grid, referred to the macro's pins
``make symbol``         notrsw.sym, an xschem symbol with every pin in the subcircuit's
                        order
``make model-view``     the real-number model and the sequencer's RTL, after a lint with
                        Verilator and a compile with Icarus Verilog
======================= ================================================================

``make touchstone-check`` writes the Touchstone files from the last sign-off
run's own sparam runs, reads them back with scikit-rf and reproduces that
run's insertion loss, isolation and return-loss rows at every corner to the
printed digit. CI runs it after the sign-off. The conversion row is the
worst of 30 mismatch samples, which no nominal file holds, so the files do
not reproduce it.

Static current
--------------

With the clock stopped the switch draws 8.19 uA at tt, 1.8 V and 27 C in its
worst mode (idle bench, extracted core, run S18). The divider's 1.8 V
across 220 kohm accounts for 8.18 uA of it at nominal resistance, so the
gate drivers and the sequencer add only leakage.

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
Common-mode bias    0.5 V from outside       3/11 VDD from an on-chip    no bias pin; the ratio leaves about 0.13 V of
                                             divider                     margin on the off device at ff, 85 C, 1.62 V
                                                                         (interpolated in run L2's table)
P-well bias         0.5 V through 5 kohm     VSS through 10 kohm         body junctions stay reverse-biased at
                                                                         +17 dBm
Deep n-well bias    2 V through 5 kohm       VDD through 10 kohm         highest voltage on chip
Band                DC to 20 GHz             2.4 to 5.9 GHz              application
Attenuated receive  none                     switched 12 dB pad, ANT to  keeps the low-noise amplifier out of
                                             RX, with its own series and compression next to a strong transmitter
                                             shunt switches
PA handshake        none                     PA_EN output                orders the power amplifier against the
                                                                         transmit path
=================== ======================== =========================== ===========================================
