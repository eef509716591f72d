Crossings and startup
=====================

The sign-off corners cover typical, slow and fast. The crossings below run
each block's shortest bench at the other combinations that the operating
ranges allow (supply 1.62 to 1.98 V, -40 to 85 C, processes tt, ss, ff, sf
and fs, resistors and capacitors high or low). The configuration is
benches/crossings.toml, which CI never runs and which holds no limit.
Every figure in this document is from the schematic, except the one startup
figure that names the extracted core.

The crossing figures come from run X3 (``make crossings``, signoff 1.6c,
2026-12-22), which took 206 s on three cores. The startup figure on the
extracted core comes from ``make startup`` of the same run (about 2 s).
Run X3 predates the sequencer's path-register change and the move of the
transistor benches to the routed flow's netlist. The seq crossing bench,
which simulates that netlist, has not been run again since, so its
figures below are those of the synthesised sequencer before the change.

Crossings
---------

===================== ======= =========== ====== ======================
Crossing              Process Temperature Supply Resistors, capacitors
===================== ======= =========== ====== ======================
tt_27C_1v80           tt      27 C        1.80 V typical
ss_m40C_1v62          ss      -40 C       1.62 V high
ss_85C_1v62           ss      85 C        1.62 V high
ff_85C_1v62           ff      85 C        1.62 V low
ff_m40C_1v98          ff      -40 C       1.98 V low
sf_85C_1v62           sf      85 C        1.62 V typical
sf_m40C_1v62          sf      -40 C       1.62 V typical
fs_85C_1v62           fs      85 C        1.62 V typical
fs_m40C_1v62          fs      -40 C       1.62 V typical
ss_m40C_1v62_rc_low   ss      -40 C       1.62 V low
ff_85C_1v62_rc_high   ff      85 C        1.62 V high
===================== ======= =========== ====== ======================

The typical row is a reference, and the four sign-off corners are repeated
so that each table reads on its own. The last two rows set the passives
against the transistors.

Switch leg
----------

The leg_sparam bench measures one sw_leg between two 50 ohm ports, with its
well diodes and the cm_bias feeds. Ron is the real part of the on leg's
series branch at 2.4 GHz and Coff comes from the off leg's series branch at
5.9 GHz. Loss is the worst on-state transmission and isolation the least
off-state attenuation from 2.4 to 5.9 GHz.

===================== ========= ========= ========= ============== ===
Crossing              Ron (ohm) Coff (fF) Loss (dB) Isolation (dB) Run
===================== ========= ========= ========= ============== ===
tt_27C_1v80           8.21      42.0      0.783     16.44          X3
ss_m40C_1v62          11.26     44.6      1.021     15.94          X3
ss_85C_1v62           13.89     45.5      1.217     15.78          X3
ff_85C_1v62           12.39     40.1      1.120     16.83          X3
ff_m40C_1v98          4.72      38.5      0.508     17.17          X3
sf_85C_1v62           11.01     37.9      0.998     17.28          X3
sf_m40C_1v62          7.81      37.3      0.755     17.44          X3
fs_85C_1v62           13.42     47.7      1.188     15.41          X3
fs_m40C_1v62          9.82      46.7      0.919     15.57          X3
ss_m40C_1v62_rc_low   11.27     44.6      1.049     15.98          X3
ff_85C_1v62_rc_high   12.39     40.1      1.095     16.80          X3
===================== ========= ========= ========= ============== ===

Slow devices at 85 C give the leg's highest on-resistance and loss, and fs
at 85 C its highest off capacitance and least isolation. The leg works at
every crossing.

Common-mode bias
----------------

The cm_bias bench holds cm_bias alone with its six feeds on RF nodes that
sit behind 1 nF fixture DC blocks into 50 ohm. The ratio is VCM over VDD at
the DC operating point. The settling time runs from the start of a 100 ns
supply ramp to the last time VCM lies outside 1% of its final DC value,
which is the operating point at full supply with every DC block charged.
That time is set by the fixture's 1 nF blocks charging through the 20 kohm
feeds, so it is a bench figure and not the bias-ready time of an
application, which the startup run gives.

===================== ======= ============= ===
Crossing              VCM/VDD Settling (us) Run
===================== ======= ============= ===
tt_27C_1v80           0.300   1233          X3
ss_m40C_1v62          0.300   1320          X3
ss_85C_1v62           0.300   1402          X3
ff_85C_1v62           0.300   1123          X3
ff_m40C_1v98          0.300   1058          X3
sf_85C_1v62           0.300   1273          X3
sf_m40C_1v62          0.300   1199          X3
fs_85C_1v62           0.300   1273          X3
fs_m40C_1v62          0.300   1199          X3
ss_m40C_1v62_rc_low   0.300   990           X3
ff_85C_1v62_rc_high   0.300   1498          X3
===================== ======= ============= ===

The ratio rests on matched resistors, so it stays at 0.300 at every
crossing.

Gate driver
-----------

The gate_drv bench drives gate_drv from a sky130_fd_sc_hd__inv_2 and loads
it with the gates of one pair of sw_leg, whose drains and sources sit at
VCM from cm_bias behind fixture DC blocks. Rise and fall are the 10-90%
edges at the driver output, on the gate-resistor side. The gate times run
from the driver input's 50% crossing to the later of the two switch gates
(inner node g of each leg) at 90% of VDD when the pair turns on and at 10%
when it turns off.

===================== ========= ========= ================= ================= ===
Crossing              Rise (ns) Fall (ns) Gate at 90% (ns)  Gate at 10% (ns)  Run
===================== ========= ========= ================= ================= ===
tt_27C_1v80           0.339     0.051     2.57              1.86              X3
ss_m40C_1v62          0.513     0.063     2.65              1.95              X3
ss_85C_1v62           0.472     0.126     2.85              2.12              X3
ff_85C_1v62           0.398     0.100     2.41              1.79              X3
ff_m40C_1v98          0.258     0.032     2.29              1.62              X3
sf_85C_1v62           0.484     0.097     2.73              1.97              X3
sf_m40C_1v62          0.548     0.062     2.61              1.81              X3
fs_85C_1v62           0.380     0.129     2.56              1.95              X3
fs_m40C_1v62          0.391     0.053     2.37              1.78              X3
ss_m40C_1v62_rc_low   0.570     0.108     2.15              1.51              X3
ff_85C_1v62_rc_high   0.285     0.054     3.04              2.30              X3
===================== ========= ========= ================= ================= ===

The edge at the gate resistors stays under 1 ns at every crossing, so the
gate resistors set the gate's slope as intended. The rising edge is the
slower one. The output jumps most of the way at once and then reaches 90%
only as the gates' charging current through the 5 kohm resistors falls,
because the output stage's p-channel device is weaker than its n-channel
device. The slowest gate is at fast devices with high resistors.

Sequencer
---------

The seq bench runs the sequencer's kit cells (build/spice/trsw_seq.spice)
at 200 MHz with pins through kit inverters and each output driving its
gate_drv. Reset is held from time zero and released at 12.5 ns, the mode
changes from transmit to receive at 50.25 ns and back at 100.25 ns, just
after rising clock edges. A fault is an output high during reset, an
output that moves more than once in a mode or ends a mode at a level other
than the mode table's, both outputs high at once, or less than two full
clock cycles between the old output falling and the new one rising. The
gap is the same for both changes. The delay runs from the pin edge to the
new output rising.

===================== ====== ========= ========== ===
Crossing              Faults Gap (ns)  Delay (ns) Run
===================== ====== ========= ========== ===
tt_27C_1v80           0      15.01     25.14      X3
ss_m40C_1v62          0      15.04     25.42      X3
ss_85C_1v62           0      15.01     25.35      X3
ff_85C_1v62           0      15.00     25.14      X3
ff_m40C_1v98          0      15.01     25.04      X3
sf_85C_1v62           0      15.02     25.25      X3
sf_m40C_1v62          0      15.06     25.37      X3
fs_85C_1v62           0      14.99     25.20      X3
fs_m40C_1v62          0      15.01     25.21      X3
ss_m40C_1v62_rc_low   0      15.04     25.42      X3
ff_85C_1v62_rc_high   0      15.00     25.14      X3
===================== ====== ========= ========== ===

The gap is three clock cycles at every crossing, against the two that the
mode table asks for.

Startup
-------

The startup bench ramps the supply from zero to 1.62 V in 100 ns with the
drivers' inputs held for transmit mode by kit inverters on the same supply.
Every RF port is terminated in 50 ohm behind 10 pF of outside coupling. The
bias-ready time runs from the start of the ramp to the last time any of
VCM, ANTP, ANTN, TXP, TXN, RXP and RXN lies outside 1% of its final DC
value, the operating point at full supply with every coupling capacitor
charged (0.300 VDD).

At ff_85C_1v62 on the extracted core with its path resistance (signoff/
notrsw.toml, ``make startup``, run X3) the bias is ready 12.4 us after the
supply starts to rise. The same bench at every crossing (schematic core,
benches/crossings.toml, run X3) gives:

===================== ================ ===
Crossing              Bias ready (us)  Run
===================== ================ ===
tt_27C_1v80           13.7             X3
ss_m40C_1v62          14.8             X3
ss_85C_1v62           15.7             X3
ff_85C_1v62           12.4             X3
ff_m40C_1v98          11.6             X3
sf_85C_1v62           14.1             X3
sf_m40C_1v62          13.3             X3
fs_85C_1v62           14.2             X3
fs_m40C_1v62          13.3             X3
ss_m40C_1v62_rc_low   10.9             X3
ff_85C_1v62_rc_high   16.7             X3
===================== ================ ===

The nodes rise with a time constant of about 2.5 us, set by the divider and
the six 10 pF couplings charging through their 20 kohm feeds, so 1% takes
about five time constants. High resistors slow it most, and the datasheet
states the worst crossing, 16.7 us.
