notrsw datasheet
================

notrsw is a differential series-only transmit/receive switch for 2.4 to
5.9 GHz. Four nfet_01v8 switches in deep n-well connect the antenna pair
(ANTP, ANTN) to the transmit pair (TXP, TXN) or to the receive pair (RXP,
RXN). Every RF node sits at VCM = 0.30 VDD from an on-chip divider, so every
neighbour must be AC-coupled. The simulated figures are in the results table
of the README, which also names run S2. Runs L2 and X3 are named in the
design review and the crossings document.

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

Typical curves
--------------

.. image:: sparam.png
   :alt: differential insertion loss and isolation against frequency at four corners

Differential insertion loss in both modes and isolation from TX to RX in
transmit mode, from the extracted core in run S2 (see the README).

Layout
------

.. image:: layout.png
   :alt: the drawn core, four switch pockets around the bias block and its decap

The core measures 115 by 63 um (7268 um2, run S2). The transmit legs sit
above the antenna buses and the receive legs below them, P on the left and
N mirrored on the right, with the divider, the feeds and the 5 pF decap
between the pairs. Each leg is a 32-finger nfet_01v8 in its own deep n-well
pocket with a P-well tap ring and an n-tap ring. Its diffusion stays at the
kit's contacted width, and its drain and source first-metal combs reach in
from opposite sides, each covering 3 of the 5 um of a finger, so drain and
source metal face each other over only 1 um of every finger.

Off-state drain-source capacitance at 5.8 GHz, with the P-well at AC ground
except where stated (offcap bench, run S2):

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
worst mode (idle bench, extracted core, run S2). The divider's 1.8 V
across 200 kohm accounts for 9.0 uA of it at nominal resistance, so the gate
drivers and the sequencer add only leakage.

Porting note
------------

=================== ======================== =========================== ===========================================
Item                Published design         notrsw                      Reason
=================== ======================== =========================== ===========================================
Process             0.13 um triple-well CMOS SKY130 nfet_01v8 in deep    open PDK
                                             n-well
Control levels      2 V and 0 V              VDD and 0 V from on-chip    single 1.8 V supply
                                             drivers
Signal bias         0.5 V from outside       0.30 VDD from an on-chip    no bias pin, and the ratio keeps 0.176 V of margin
                                             divider                     on the off device at ff, 85 C, 1.62 V (run L2)
P-well bias         0.5 V through 5 kohm     VSS through 10 kohm         body junctions stay reverse-biased at
                                                                         +17 dBm
Deep n-well bias    2 V through 5 kohm       VDD through 10 kohm         highest voltage on chip
Band                DC to 20 GHz             2.4 to 5.9 GHz              application
=================== ======================== =========================== ===========================================
