notrsw datasheet
================

notrsw is a differential series-only transmit/receive switch for 2.4 to
5.9 GHz. Four nfet_01v8 switches in deep n-well connect the antenna pair
(ANTP, ANTN) to the transmit pair (TXP, TXN) or to the receive pair (RXP,
RXN). Every RF node sits at VCM = 0.30 VDD from an on-chip divider, so every
neighbour must be AC-coupled. The measured figures are in the results table
of the README.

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

The pins pass through two-flop synchronisers. A path opens on the second
clock edge after its pin edge and the new path closes two cycles later, so
both paths are off for at least two full cycles at every change. The bias
stays on in sleep, so that a path closes within the switching time.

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
mode again. A transmit leg opened under +17 dBm lets its TX node swing
towards the open-circuit peak of the source and puts more than 1.98 V across
the off gate.

Bias after power-up. VCM settles through the divider's 42 kohm and the 5 pF
decap in about 0.2 us, and the outside coupling capacitors then charge from
VCM through the 20 kohm feeds. With 10 pF on each RF node a hand estimate
gives about 3 us. The first transmission must wait for the bias. Neither time
has been simulated yet.

Typical curves
--------------

.. image:: sparam.png
   :alt: differential insertion loss and isolation against frequency at four corners

Differential insertion loss in both modes and isolation from TX to RX in
transmit mode, from the schematic in sign-off run S1 (see the README).

Static current
--------------

With the clock stopped the switch draws 9.0 uA at tt, 1.8 V and 27 C in its
worst mode (idle bench, schematic, sign-off run S1). The divider's 1.8 V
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
Signal bias         0.5 V from outside       0.30 VDD from an on-chip    no bias pin; the ratio keeps 0.165 V of margin
                                             divider                     on the off device at ff, 85 C, 1.62 V (run L1)
P-well bias         0.5 V through 5 kohm     VSS through 10 kohm         body junctions stay reverse-biased at
                                                                         +17 dBm
Deep n-well bias    2 V through 5 kohm       VDD through 10 kohm         highest voltage on chip
Band                DC to 20 GHz             2.4 to 5.9 GHz              application
=================== ======================== =========================== ===========================================
