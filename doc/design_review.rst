Design review
=============

notrsw connects a differential antenna pair to a transmit or a receive pair
through four series nfet_01v8 legs (W 160 um in 32 fingers of 5 um, L
0.15 um), each in its own deep n-well pocket with its P-well, deep n-well
and gate floating on res_high_po resistors. A resistor divider holds every
RF node at 0.30 VDD, two inverter chains drive the gates, and a sequencer
keeps both paths off for two clock cycles at every mode change. The core
(four legs, bias and decap) is drawn by layout/trsw_core.tcl and signed off
on its Magic extraction, with the series resistance of its drawn RF paths
added by scripts/path_res.py.

The plan was reviewed twice before design work, by reading and hand
calculation from the kit's model cards: once before the circuit (R1 to
R11), and once before the core was drawn, with one kit-generated device
extracted as a probe (R12 to R17). The failing cases below are those
readings' estimates unless a run is named. Every finding has been worked
into the design.

Runs named here:

===== ==================================================================================
Run   Command and source
===== ==================================================================================
L2    ``make leg`` (signoff 1.6c, 2026-12-22), one schematic leg
S2    ``signoff run`` on signoff/notrsw.toml and signoff/trsw_core.toml (signoff 1.6c,
      2026-12-22, commit a40fa7e), the drawn core from its extraction
X3    ``make crossings`` and ``make startup`` (signoff 1.6c, 2026-12-22), see the
      crossings document
S4    .ci/run on a fresh clone of commit 7ed3b30 with an empty HOME (signoff 1.6c,
      2026-12-22), both configurations SIGNOFF PASS
===== ==================================================================================

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - Isolation at ss, 5.9 GHz. With the P-well floating, the drain and
       source junctions sit in series across the off device, which the
       first budget left out. W of 200 to 250 um with widened diffusion
       gives about 14.2 to 15.1 dB against 15 dB.
     - Off capacitance budgeted as the overlap term plus the junctions in
       series with the well. W 160 um, set from one leg, with the
       diffusion at the kit's contacted width (R12). One leg's off
       capacitance is in the table below.
     - isolation row at every corner (S2), leg_sparam (L2)
   * - R2
     - medium
     - Insertion loss budgeted at ss, -40 C, while the kit's temperature
       terms make ss, 85 C, 1.62 V the corner that sets the least W.
     - Loss budgeted at ss_85C_1v62, where one schematic leg has 13.9 ohm
       (L2).
     - il_ant_tx and il_ant_rx at every corner (S2)
   * - R3
     - medium
     - Off-device margin at ff, 85 C, 1.62 V and +17 dBm. VCM of 0.33 VDD
       lets the off gate rise about 0.32 V above the antenna-side terminal
       with the body forward-biased.
     - VCM = 0.30 VDD from one leg's +17 dBm run at ff_85C_1v62, the
       lowest ratio that keeps 0.1 V of margin (table below).
     - compression and gate_stress at every corner (S2), leg_power (L2)
   * - R4
     - medium
     - Magic's linear well capacitances and the sw_wells diodes count the
       same junctions twice.
     - Replaced by R13.
     - see R13
   * - R5
     - medium
     - Switching time at ss, -40 C, 1.62 V: a 10 kohm gate resistor and a
       5 ns driver edge give 36 to 43 ns against 40 ns.
     - 5 kohm gate resistor, driver edge under 1 ns (0.26 to 0.57 ns at
       every crossing, X3), pin edges 0.25 ns after a rising clock edge in
       the bench.
     - switching_time at every corner (S2, and S4 with the routed
       sequencer's cells, 28.5 ns worst)
   * - R6
     - medium
     - A mode change with +17 dBm still at TX puts 2.0 to 2.15 V across
       the off gate.
     - Cold switching is an operating condition of the datasheet, widened
       by R11.
     - cold_switch_stress (S2)
   * - R7
     - medium
     - Transmission 100 ns after power-up at ff, 85 C, before VCM and the
       outside coupling capacitors have charged.
     - The first transmission waits for the bias. With 10 pF on every RF
       port the bias is ready 12.4 us after the supply starts to rise at
       ff_85C_1v62 on the extracted core (X3), and the datasheet states it.
     - ``make startup`` (X3)
   * - R8
     - medium
     - A transient started with uic leaves every DC block uncharged.
     - RST_N low from time zero and a normal operating point. No bench
       uses uic.
     - modes bench counts a VCM away from its operating point as a fault
       (S2 and S4, none counted)
   * - R9
     - stretch
     - Return loss at ANT at ss, 85 C, estimated at -14.1 to -14.5 dB
       against -15 dB.
     - None needed, the row is a stretch goal. The extracted core meets it
       at every corner, by 0.07 dB at ss_85C_1v62 (S2).
     - return_loss at every corner (S2)
   * - R10
     - medium
     - Magic's capacitance-only extraction writes no wire or contact
       resistance, so an extracted core could pass at 2.1 dB and lose
       2.3 dB.
     - The resistance of every drawn RF path is computed from the GDS and
       the kit's sheet and contact resistances and enters trsw_rf as
       series resistors (table below). The wire-load estimates are gone.
     - tests/test_path_res.py (paths of known geometry to 1%), loss rows
       (S2)
   * - R11
     - high
     - Leaving transmit mode through SLEEP, RX or reset with +17 dBm still
       at TX puts 2.22 to 2.33 V across the off gate at 1.98 V.
     - The cold-switching rule covers every change that leaves transmit
       mode and 40 ns after re-entry. At +10 dBm the peak is 1.49 to
       1.51 V on the extracted core (S2).
     - cold_switch_stress at every corner (S2)
   * - R12
     - high
     - Widened spacing made by widening the diffusion gives back more
       junction capacitance through the floating P-well than the metal
       saves (probe at tt: kit device 38.5 fF, diffusion at 0.58 um
       40.2 fF).
     - Diffusion at the kit's contacted width (0.33 um between gates).
       The metal is spread instead: drain and source first-metal combs
       reach in from opposite sides and each covers 3 of the 5 um of its
       finger, so drain and source metal face each other over 1 um, and
       no metal is stacked over the fingers. The fingers are 5 um long
       (32 of them, against the plan's 10 to 16), so the stretch that local
       interconnect carries alone stays 2 um long. One leg was drawn and
       extracted against the kit device before the other three. The
       drawn leg carries 14.9 fF of wiring against the kit device's
       27.3 fF (S2, tt).
     - wiring_share row (S2), isolation at every corner (S2)
   * - R13
     - high
     - Stripping Magic's well capacitances leaves too little of Magic's
       total for an own netlist, and keeping them with the full diodes
       raises the P-well shunt.
     - Magic's netlist is signed off as it is. sw_wells carries only the
       remainder: each diode is scaled so that it plus Magic's linear
       capacitance equals the full kit diode at reverse bias VDD, from
       the corner's own junction parameters. ngspice sets subcircuit
       parameters before the temperature is known, so the temperature
       terms stay at the model's 30 C reference.
     - well_remainder row at every corner (S2, worst 1.67%),
       tests/test_wells.py (drawn well areas and perimeters against the
       GDS)
   * - R14
     - medium
     - The reference device's body is the substrate, so its junctions go
       to ground, while the drawn leg's sit in series through the floating
       P-well, and the two can't be compared as measured.
     - The offcap bench measures the schematic device, the kit-generated
       device and the drawn leg in one fixture with the P-well at AC
       ground, and the drawn leg again with its wells floating on their
       resistors and the sw_wells diodes.
     - offcap bench in signoff/trsw_core.toml (S2)
   * - R15
     - medium
     - A single finger pair at the kit's spacing moves no row, and an
       unbounded off-capacitance row can't fail, so no layout fault can be
       caught.
     - Row wiring_share: the drawn leg's wiring (extracted less schematic
       device, P-well at AC ground) stays under a third of its
       floating-well off capacitance, so metal coupling no longer dominates
       it (the kit device's 27.3 fF would be 38% of the same figure, from
       S2's numbers at tt). The planted
       fault draws every finger pair over the whole strip at the kit's
       0.14 um minimum metal spacing and reads 39.8% at tt.
     - fault fingers_at_minimum_spacing (S2)
   * - R16
     - medium
     - A model P1dB fitted to the one +17 dBm point lands past where the
       transistors fail.
     - The model bench runs the power bench's transmit-path transient from
       +14 to +22 dBm in 1 dB steps at each corner, the model interpolates
       that table and reports P1dB only inside it, as a lower bound at the
       table's top where compression stays under 1 dB. In run S4 compression stays under 0.38 dB up to each
       table's top, which is +21, +20, +18 and +21 dBm at the four corners
       because the next run did not finish within its 12000 time points.
       The planted P-wells tied to ground give 15.8 dBm at ss_85C_1v62.
       The shortfall stands in signoff/pending as model_power_table.
     - model bench, model_p1db at every corner, fault pwell_tied_to_ground (S4)
   * - R17
     - medium
     - Magic's devices carry no nrd or nrs, so on-resistance reads low.
     - The path resistance includes the diffusion between contact and
       gate that the schematic's nrd and nrs give (0.06 ohm a side).
     - tests/test_path_res.py, loss rows (S2)

One leg
-------

Schematic leg, run L2. Ron is the on leg's series branch at 2.4 GHz and
Coff the off leg's at 5.9 GHz with its full well diodes.

============== ========= =========
Corner         Ron (ohm) Coff (fF)
============== ========= =========
tt_27C_1v80    8.21      42.0
ss_m40C_1v62   11.26     44.6
ss_85C_1v62    13.89     45.5
ff_85C_1v62    12.39     40.1
============== ========= =========

Margin of the off leg's gate below its threshold at the crest of +17 dBm at
ff_85C_1v62 (leg_power, run L2):

======== ============
VCM/VDD  Margin (V)
======== ============
0.20     0.022
0.25     0.095
0.30     0.176
0.36     0.278
======== ============

Off capacitance
---------------

The offcap bench at 5.8 GHz, run S2. The schematic device, the kit-generated
device and the drawn leg sit in one fixture with the P-well at AC ground.
Wiring is the extracted figure less the schematic device. The floating-well
figure is the drawn leg with its wells on their resistors and the sw_wells
diodes, and the wiring share is the wiring over it.

============== =========== ========== ========== ========== ========== ============ ============
Corner         Schematic   Kit device Kit wiring Drawn leg  Drawn      Drawn leg,   Wiring share
               device (fF) (fF)       (fF)       (fF)       wiring     floating     (%)
                                                            (fF)       wells (fF)
============== =========== ========== ========== ========== ========== ============ ============
tt_27C_1v80    11.39       38.66      27.27      26.33      14.93      59.38        25.1
ss_m40C_1v62   10.78       37.95      27.17      25.64      14.86      61.95        24.0
ss_85C_1v62    10.95       38.22      27.27      25.78      14.83      62.90        23.6
ff_85C_1v62    11.96       39.42      27.46      26.94      14.98      57.42        26.1
============== =========== ========== ========== ========== ========== ============ ============

Path resistance
---------------

scripts/path_res.py reads the cut counts from the GDS and the sheet and
contact resistances from the kit's Magic technology file. The largest part
is the diffusion contacts (185 ohm each, 14 on every strip). The kit's
transistor model may already hold part of this in its source and drain
resistance, so the figure errs towards more loss.

=========================================== =============== ================
Element                                     TXP, TXN, RXP,  ANTP, ANTN (ohm)
                                            RXN (ohm)
=========================================== =============== ================
Third-metal strap to the edge and its vias  none            0.19
Spine or antenna bus                        0.08            0.00
First-metal fingers beyond the diffusion    0.12            0.12
Combs and local interconnect on the strips  0.55            0.54
Metal contacts                              0.07            0.07
Diffusion contacts                          0.83            0.80
Diffusion to the gate edge                  0.06            0.06
Total                                       1.71            1.78
=========================================== =============== ================

Run time
--------

The plan estimated 6 to 10 minutes a corner for the modes transient, with
the corners in parallel. Run S2's spec check of signoff/notrsw.toml took
218 s on 8 cores. The README gives the time of the whole CI run.
