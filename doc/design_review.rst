Design review
=============

notrsw connects a differential antenna pair to a transmit or a receive pair
through four series nfet_01v8 legs (W 160 um in 32 fingers of 5 um, L
0.15 um), each in its own deep n-well pocket with its P-well, deep n-well
and gate floating on res_high_po resistors, and the antenna pair to the
receive pair through a switched 12 dB pad (att_pad) of six more such
switches and generic poly resistors. A resistor divider holds every RF node
and the pad's centre at 3/11 VDD, four inverter chains drive the gates, and
a sequencer keeps every path off for two clock cycles at each change to or
from transmit, changes between the two receive paths make-before-break, and
leads the transmit path's turn-off with PA_EN. The core (legs, pad, bias and
decap) is drawn by layout/trsw_core.tcl and signed off on its Magic
extraction, with the series resistance of its drawn RF ports' paths added by
scripts/path_res.py. The whole switch is drawn as one macro by
layout/notrsw.tcl (the core, four drawn gate drivers and the sequencer's
routed cells) and signed off in signoff/notrsw_macro.toml, and the straps
from the core's ports to the macro's pins enter the same path resistors.

The design was reviewed four times: before the circuit (R1 to R11), by
reading and hand calculation from the kit's model cards, before the core
was drawn, with one kit-generated device extracted as a probe (R12 to
R17), and once every row stood signed off on the extracted core (R18 to
R23), with runs of the power, cold and S-parameter benches at the slow and
fast hot corners and a mutation run of the measurement code, and once more
on the plan for the attenuated receive path and PA_EN (R24 to R27), by
reading and hand calculation, and a fifth time on the plan for the drawn
macro and the antenna's mismatch (R28 to R36), with review runs of the
power bench at mismatched loads and a mutation run of the measurement
code. The failing cases of the fifth round, and R38 from a later review run
on the extracted macro, are those reviews' figures, not runs of this
project. The failing cases of the first two rounds
and of the fourth are those readings' estimates unless a run is named.
Every finding has been worked into the design except R28, R33 and R34,
which stay open in signoff/pending (vswr, ratings) until the mismatch
bench and the ratings are built.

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
D1    hand runs of the model bench's prepared power and carrier decks at ss_85C_1v62
      with the sign-off's ngspice start-up file (2026-12-23), see the failure log
X4    ``make crossings`` (signoff 1.6c, 2026-12-23), see the crossings document
ST2   ``make stress``, the model bench at ff_85C_1v62 and 1.98 V (signoff 1.6c,
      2026-12-23, commit db131ab), and the same bench at fs_85C_1v62 and 1.98 V
S8    .ci/run on a fresh clone of commit 97f36e9 with an empty HOME (signoff 1.6c,
      2026-12-23), at five corners, which ended SIGNOFF FAIL on the cold bench at
      ss_85C_1v62 and 1.98 V (see the failure log)
S9    .ci/run on a fresh clone of commit 6a892fd with an empty HOME (signoff 1.6c,
      2026-12-23), cut off by a machine shutdown before it ended
S10   the same command on the same commit, cut off by a machine shutdown before it
      ended
S11   .ci/run on a fresh clone of commit 6a892fd with an empty HOME (signoff 1.6c,
      2026-12-23), at five corners, which ended SIGNOFF PASS on both configurations
      in 2631 s with the +26 dBm run at ss_85C_1v62 out of its time points (see the
      failure log)
D2    a hand run of that +26 dBm deck from run S11 with a budget of 25000 time points
      (2026-12-23)
S12   .ci/run on a fresh clone of commit da8474d with an empty HOME (signoff 1.6c,
      2026-12-23), at five corners
C1    ``signoff sim`` of the cold bench at ss_85C_1v62 and 1.98 V (signoff 1.6c,
      2026-12-23, commit da8474d)
P0    hand sweeps of the pad's sizes at five corners before its layout: a trial pad
      of ideal and then kit resistors beside the extracted legs, three modes
      of S-parameters, and one +15 dBm attenuated copy at ss_85C_1v62 and
      ff_85C_1v62, 1.98 V (2026-12-23)
C2    ``signoff sim`` of the cold_antenna bench at the five corners and 1.98 V,
      extracted core with the bias at 0.30 VDD (2026-12-23, commit 9ce1153)
C3    ``signoff sim`` of the cold_antenna bench at ss_85C_1v62 and of the power
      bench at ff_85C_1v62, schematic core, bias at 0.30 VDD and at 3/11 VDD
      (2026-12-23)
C4    ``signoff sim`` of the cold_antenna bench at ss_85C_1v62 and 1.98 V,
      extracted core, bias at 3/11 VDD (2026-12-23, commit 7afb662)
P1    ``make pad``, the sparam bench on the schematic core at ss_85C_1v62 and
      fs_85C_1v62 (2026-12-23, commit 7afb662)
M1    ``signoff sim`` of the modes bench at tt_27C_1v80 (2026-12-23, commit
      7afb662)
M2    ``signoff sim`` of the sparam bench at tt_27C_1v80, ss_85C_1v62 and
      ff_85C_1v62 on the schematic core, with and without resistors for the
      pad's own metal estimated from the drawn geometry (2026-12-23)
A1    ``make alloff``, the cold_antenna bench at +15, +16 and +17 dBm at the
      five corners and 1.98 V (2026-12-23, commit 64f60c5)
ST3   ``signoff sim`` of the model bench at ff_85C_1v62 and 1.98 V (the
      command of ``make stress``), extracted core with the attenuator drawn
      (2026-12-23, commit 52ebf0d)
X5    ``signoff sim`` of the crossings' seq bench at tt_27C_1v80 (2026-12-23,
      commit 52ebf0d)
A2    ``signoff sim`` of the cold_antenna bench at +17 dBm, ss_85C_1v62 and
      1.98 V, extracted core (2026-12-23, commit 52ebf0d)
U1    ``signoff sim`` of the startup bench at ff_85C_1v62, extracted core, bias at
      3/11 VDD (the command of ``make startup``, 2026-12-23, commit 7afb662)
U2    ``signoff sim`` of the crossings' startup bench at ff_85C_1v62_rc_high and
      fs_85C_1v62, extracted core, bias at 3/11 VDD (2026-12-23, commit 60cc9fd)
S14   .ci/run on a fresh clone of commit 60cc9fd with an empty HOME (signoff
      1.6c, 2026-12-23), stopped after the spec check of signoff/notrsw.toml
      ended in error: every modes run hit the 30-minute time-out (failure
      log), every other row was met
M3    ``signoff sim`` of the modes bench at tt_27C_1v80 at a 10 ps and a 20 ps
      step, on an idle machine (2026-12-23, commit 60cc9fd)
S15   .ci/run on a fresh clone of commit 52ebf0d with an empty HOME (signoff
      1.6c, 2026-12-23), SIGNOFF PASS on both configurations in 2486 s
S16   .ci/run on a fresh clone of commit 3f05860 with an empty HOME (signoff
      1.6c, 2026-12-23), the same design as S15, SIGNOFF PASS on both
      configurations in 2518 s
T1    ``signoff sim signoff/notrsw.toml modes --corner ss_85C_1v62`` on commit
      3f05860 with ``option reltol=1e-4`` added to the deck (signoff 1.6c,
      2026-12-23)
S17   .ci/run on a fresh clone of commit ddbc518 with an empty HOME (signoff
      1.6c, 2026-12-23), the drawn macro: SIGNOFF PASS on gate_drv, and
      SIGNOFF FAIL on notrsw, whose modes bench stopped at two corners (see
      the failure log), stopping after notrsw in 3088 s
G1    ``signoff sim signoff/notrsw.toml modes --corner tt_27C_1v80`` on the
      tree of S17 with ``option method=gear`` added to the deck (signoff
      1.6c, 2026-12-24)
S18   .ci/run on a fresh clone of commit aa2fb88 with an empty HOME (signoff
      1.6c, 2026-12-24), SIGNOFF PASS on all four configurations
P2    ``python3 scripts/path_res.py`` on build/layout/trsw_core.gds and its paths
      alone, without the macro's straps, at commit ddbc518 (2026-12-23)
S19   .ci/run on a fresh clone of commit f4fbe78, which differs from aa2fb88
      in its documents only, with an empty HOME (signoff 1.6c, 2026-12-24),
      SIGNOFF PASS on all four configurations, values.csv files equal to
      S18's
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
       With the divider of 220 kohm at 3/11 VDD the worst crossing takes
       17.5 us (U2), and the datasheet asks for 18 us.
     - ``make startup`` (X3, U1), the crossings' startup bench (U2)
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
     - None needed, the row is a stretch goal. The extracted core met it
       at every corner, by 0.07 dB at ss_85C_1v62 (S2) and by 0.30 dB at
       fs_85C_1v62 (S12). With the attenuator drawn and the bias at
       3/11 VDD it is missed at the three corners with slow n devices,
       -13.65 dB at worst, and met by 0.02 to 0.03 dB at tt and ff (S15).
       It is printed as it stands; no run has separated the attenuator's
       share from the bias change's.
     - return_loss at every corner (S2, S12, S15)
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
       (32 of them, against 10 to 16 in the first estimate), so the stretch that local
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
     - The model bench runs a transistor power table at each corner and
       the model interpolates it. In run S4 the table ended at +21, +20,
       +18 and +21 dBm with compression under 0.38 dB, so P1dB was a lower
       bound. Replaced by R18.
     - see R18
   * - R17
     - medium
     - Magic's devices carry no nrd or nrs, so on-resistance reads low.
     - The path resistance took in the diffusion between contact and
       gate. Replaced by R23, which found the diffusion counted twice.
     - see R23
   * - R18
     - high
     - The P1dB row rested on a simulator stall. At ss_85C_1v62 the
       +19 dBm power run stopped at its budget of time points while
       +20 dBm finished, so the table ended at +18 dBm and the row printed
       17.99 dBm as a lower bound (S4). No table reached 1 dB of
       compression.
     - Each point is its own one-copy carrier run with its own budget of
       25000 time points, and a run that does not finish is printed and
       left out while the table goes on above it, from +14 to +26 dBm.
       The stall came from the 1 nF fixture blocks once a step was cut at
       a carrier crest, and the runs above +20 dBm stopped on the picoohm
       series resistance of the kit's P-well diode (failure log, D1). With
       100 pF blocks, the driver inputs on the rails, reltol 1e-4 and
       abstol 1 uA no run stops on its time step, and with 25000 points
       the +26 dBm run at ss_85C_1v62, which needs about 21000 (S11, D2),
       finishes as well. P1dB is the interpolated 1 dB crossing,
       +24.40 to +24.68 dBm over the five corners (S12).
     - model_p1db at every corner (S12), fault pwell_tied_to_ground (S12),
       the finish pattern yes, yes, no, yes in tests/test_model.py
   * - R19
     - medium
     - The model gave NaN above its table and outside its band, its
       isolation did not depend on power, and the transmit path's
       compression was applied to the receive path.
     - A valid output falls outside the fitted band, above the table's
       top and above +10 dBm in receive mode, and the outputs hold the
       nearest modelled value. TX-to-RX isolation follows the leakage of
       the same power runs, which at +26 dBm leaves it 6.6 to 10.0 dB
       below its small-signal value at 2.45 GHz (S12). The receive path
       is held at its small-signal loss to +10 dBm, where its own run
       gives 0.028 to 0.059 dB of compression (S12).
     - tests/test_model.py (the valid output, isolation against the
       table), model bench (S12)
   * - R20
     - high
     - A reset or SLEEP during a +17 dBm burst turns the transmit leg off
       under full power, 2.386 V across an off gate at ss_85C_1v62 and
       1.98 V (the cold bench's +17 dBm copy, C1), and nothing tells the
       power amplifier.
     - PA_EN, the power amplifier's handshake, rises one clock cycle after
       the transmit gate command and falls on the edge at which the
       sequencer decides to leave transmit mode, one cycle before the
       command falls, on every exit by pin or by SLEEP. RST_N clears it
       with everything else (R27), so a reset gives no lead and stays under
       the cold-switching rule, which the datasheet keeps for every exit.
     - cold_switch_stress at +10 dBm (S15), the logic testbench's PA_EN
       checks, the modes bench's PA_EN fault count on transistors (S15),
       the sequencer's crossing bench (pa_en 4.96 ns after tx_on, 5.03 ns
       ahead of it, X5)
   * - R21
     - medium
     - The model-agreement row was a fit residual, since the network was
       fitted exactly at 5.9 GHz to the run whose 5.8 GHz loss it was
       compared with, and no test caught a dropped absolute value.
     - Each element is fitted by least squares over the S-parameter grid
       less the 5.8 GHz point, weighted by its own impedance, and the
       model's 5.8 GHz loss is compared with small-signal transients of
       the extracted core at 5.8 GHz in both modes: 0.046 to 0.051 dB
       (S12). The S-parameter and transient losses at 5.8 GHz agree to
       about 0.01 dB at tt (D1).
     - model_agreement at every corner (S12), tests/test_model.py (a wild
       5.8 GHz point leaves the fit alone, a model 0.5 dB below the
       transistors reads +0.5 dB, the receive error uses the receive
       loss, the switching delays land under their keys)
   * - R22
     - low
     - Isolation is lowest at slow n and fast p, 85 C, high passives,
       which no corner held.
     - fs_85C_1v62 (resistors and capacitors high) is the fifth locked
       corner of both configurations. Isolation there is 19.87 dB.
     - every row at five corners (S12)
   * - R23
     - low
     - Path resistance counted the diffusion contacts and diffusion that
       the kit's default nrd and nrs already give every extracted finger,
       and its metal ignored the corner and the temperature. Loss read
       0.06 to 0.14 dB high.
     - The paths end at the first-metal contacts, and the metal and via
       resistors take the corner's sheet resistances and the kit's
       temperature coefficients (table below).
     - tests/test_path_res.py (a path of known geometry simulated at
       nominal and 27 C and at res high and 85 C), the wells bench's
       check that no extracted device carries its own nrd or nrs, the
       loss rows (S12)

   * - R24
     - high
     - Receive with +15 dBm at ANT when ATT is raised, ss, 85 C, 1.98 V:
       during a two-cycle all-off gap the antenna carries only off
       devices and swings to its source's open-circuit peak, about 2.05 V
       across an off gate (estimate). Sleep, off and the gaps to and from
       transmit do the same while the signal lasts.
     - Make-before-break between receive and attenuated receive, the new
       path on one cycle before the old one turns off. The first 10 ns of
       sleep still gave 2.002 to 2.014 V at +15 dBm with the bias at
       0.30 VDD (C2), about VCM plus half the antenna's peak, so the
       divider now gives 3/11 VDD (C3, C4). Make alloff (A1) reads the
       first 10 ns of sleep; see R38.
     - cold_antenna_stress at every corner (S15), make alloff (A1), the
       logic testbench's make-before-break checks, the modes bench's
       break count (S15)
   * - R25
     - medium
     - The textbook pi values put behind a series switch give 67 ohm per
       side at tt and 96 ohm at ss and fs, 85 C (return loss about
       -10 dB), and 30 um shunt switches spread by 31 ohm.
     - Values derived for the drawn topology, a T with the series switch
       as its first arm: series switch W 70 um, inner shunt W 80 um with
       8 ohm of generic poly, 32 ohm of series poly and a receive-end shunt
       of W 20 um with 0.45 kohm (sweeps in the table below, P0). On the
       schematic core the pad gives 12.08 to 12.17 dB, and return loss of
       -19.6 dB or better, at ss_85C_1v62 and fs_85C_1v62 (P1).
     - attenuation_low, attenuation_high and the two attenuated return-loss
       rows at every corner (S15)
   * - R26
     - medium
     - With only GATT, the inner shunt is off in transmit and the series
       switch's off capacitance leaks through the series poly to RX,
       17.0 to 17.4 dB of isolation. Left on in receive it hangs about
       156 ohm on each RX node.
     - GSH, a fourth gate command from its own driver, holds the inner
       shunts on in transmit and attenuated receive and off in receive.
     - isolation_with_pad (at least 17 dB) and il_ant_rx at every corner
       (S15), fault shunt_driver_from_tx_on (S15)
   * - R27
     - medium
     - Power-up with RST_N low before the clock runs: path registers
       cleared only through a reset synchroniser keep their power-up state,
       so the transmit, receive and attenuated commands can all be high at
       once.
     - Every register is cleared asynchronously by RST_N, so every gate
       command and PA_EN is low from power-up with the clock stopped.
     - logic_reset (the reset test with the clock stopped, RTL and routed
       netlist, S15)
   * - R28
     - high
     - +17 dBm at TX into a mismatched antenna at 1.98 V. With both ANT
       loads at VSWR 3:1 (150 ohm) the off receive leg sees 1.83 V across
       its gate at ff_85C_1v62 and ss_m40C_1v62, at VSWR 6:1 2.03 to
       2.05 V, and with the antenna open 2.21 to 2.28 V, while the
       datasheet gives no mismatch rating.
     - Open. A vswr bench at VSWR 3:1 with its own row at every corner, a
       sweep for the datasheet's mismatch rating and up to three design
       attempts at 6:1 are planned, and signoff/pending holds them (vswr).
     - none yet; stays open until the vswr row stands
   * - R29
     - medium
     - Single slips in the measurement code passed the tests: the close and
       open delays swapped into the model's table, compression referred to
       the 5.8 GHz run, an unfinished carrier run kept in the table, the
       receive run and its reference swapped, a run judged finished inside
       its measured window, a via cut touching the box counted, the gate
       driver bench's gate-on check dropped, and a power window one cycle
       longer.
     - The model bench's figures after its simulations come from one
       function, tested on a folder of small recorded runs
       (tests/cases/model_bench) whose values each of those slips moves,
       with main() run on them. Further tests cover a run stopped inside
       its measured window, cuts straddling and touching the box, a gate on
       only after the off command, and an output still settling.
     - tests/test_model.py, tests/test_path_res.py,
       tests/test_gate_edge_post.py, tests/test_power_post.py; each slip
       was made by hand, one at a time, and fails them (no full mutation
       run was repeated)
   * - R30
     - low
     - read_info kept the last of two lines that give the same key.
     - read_info refuses a repeated key.
     - tests/test_rfdata.py
   * - R31
     - low
     - The modes, idle and startup benches keep the default tolerances,
       and no run showed that the switching time and fault count do not
       depend on them.
     - The modes bench at ss_85C_1v62 with reltol 1e-4 (T1) gave a
       switching time of 28.2149 ns against 28.2125 ns at the default
       tolerance (S16), both printed as 28.2 ns, and no fault in either,
       with every other figure within 0.05 ns or 0.003 V. The bench keeps
       the default tolerance.
     - T1 against S16
   * - R32
     - high
     - No locked row is judged on the drawn macro, and a second
       hand-written LVS netlist could carry the same slip as the layout (a
       pocket's P-well tied to VSS) while every RF row passes on trsw_rf.
     - The macro's LVS netlist is made from spice/trsw_rf.spice and
       spice/notrsw.spice by scripts/macro_netlist.py, with sw_wells
       removed and the path resistors joined, and a test has netgen match
       it with the simulated levels (the wells as an empty cell, the paths
       as zero-ohm resistors) and refuse it with one P-well tied to VSS.
       The drivers' and standard cells' taps tie to the supplies, and the
       pockets keep their resistors.
     - tests/test_macro_netlist.py, the macro's LVS in
       signoff/notrsw_macro.toml and its planted fault
       drivers_on_swapped_rails (S18)
   * - R33
     - medium-high
     - The all-off received-power limit comes from a matched source; at
       VSWR 3:1 the open-circuit swing for the same available power is
       4.8 dB larger.
     - Open for the ratings. The all-off rating as an open-circuit voltage
       or at the rated VSWR waits for the vswr sweep, and signoff/pending
       holds it (ratings); see R38.
     - none yet
   * - R34
     - medium-high
     - A VSWR row at eight phases and five corners would be 40 power runs,
       about 25% more CPU time in CI.
     - Open with R28. The planned row's deck holds three single copies at
       the worst phase and 45 degrees either side, one run a corner; eight
       phases stay in a make target.
     - none yet (vswr in signoff/pending)
   * - R35
     - medium
     - The pin plan put P beside N, but the core brings ANTP and ANTN out at
       the two ends of its antenna bus, so one-sided straps would break the
       P/N twin rule and stand outside every RF bench.
     - Pins where the core brings its pairs out, each P strap the twin of
       its N strap, VSS between neighbouring RF pins, and every strap from a
       core port to its pin counted in the path resistors from the drawn
       geometry (layout/notrsw.tcl writes the straps' elements,
       scripts/path_res.py adds them). The Touchstone files refer to the
       macro's pins. The drivers land near the middle of their rails
       rather than at the ends, since no rail end can be reached from the
       sequencer's side without crossing an RF strap.
     - every RF row on the macro's path resistance (S18),
       tests/test_path_res_macro.py, make touchstone-check (S18)
   * - R36
     - medium
     - The Touchstone files cannot reproduce the conversion row, and the
       macro places the sequencer of the Makefile's flow run while the
       slack rows judge a second run in the sign-off's folder.
     - Digit agreement is claimed for loss, isolation and return loss
       only. The flow bench prints whether its final netlist equals the
       build's byte for byte, as the row flow_netlist_placed.
     - make touchstone-check and flow_netlist_placed (S18)
   * - R38
     - medium
     - Run A1 read 10 ns of sleep behind 1 nF; with 10 pF coupling, +15 dBm
       at 1.98 V overstresses off gates (review run, extracted macro).
     - The datasheet rates no all-off power at ANT.
     - none; no project run repeats the 10 pF case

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

The drawn leg, one leg of the extracted core with its well diodes and path
resistors (leg_sparam, run X4), has Ron of 10.25, 13.63, 16.68, 14.05 and
16.29 ohm and Coff of 59.4, 61.9, 62.9, 57.5 and 65.1 fF at tt_27C_1v80,
ss_m40C_1v62, ss_85C_1v62, ff_85C_1v62 and fs_85C_1v62.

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

The offcap bench at 5.8 GHz, run S12. The schematic device, the kit-generated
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
fs_85C_1v62    11.51       38.71      27.20      26.28      14.77      65.09        22.7
============== =========== ========== ========== ========== ========== ============ ============

Path resistance
---------------

scripts/path_res.py reads the cut counts from the GDS and writes each
port's path as resistors per layer group. Their values take the corner's
sheet and via resistances from the kit's parameters
(sw_sky130_fd_pr__res_generic_m1_rs and the like) and the kit's temperature
coefficients, referred to its 30 C. The diffusion contacts and the
diffusion are left to the kit model's default nrd and nrs of every
extracted finger. The figures below are the generator's terms for the GDS
built in run S12, which tests/test_path_res.py checks in ngspice.

=================================== ======== ======== ========= =========
Element                             TXP tt   TXP ss   ANTP tt   ANTP ss
                                    (ohm)    85 C     (ohm)     85 C
                                             (ohm)              (ohm)
=================================== ======== ======== ========= =========
Third-metal strap                   none     none     0.158     0.218
Second-to-third-metal vias          none     none     0.015     0.033
First and second metal side by side 0.077    0.105    0.002     0.003
First-to-second-metal vias          none     none     0.010     0.027
First-metal fingers and combs       0.172    0.236    0.167     0.229
Local interconnect on the strips    0.482    0.599    0.467     0.581
Metal contacts                      0.072    0.152    0.070     0.147
Total                               0.803    1.092    0.889     1.237
=================================== ======== ======== ========= =========

Attenuator
----------

The pad is a T whose first series arm is the series switch's on-resistance,
about 23 to 38 ohm over the corners at W 70 um (the drawn legs' figures of
run X4 scaled by width). The inner shunt arm is its
switch and a generic poly resistor, and the receive-end arm, 0.45 kohm of
poly on a W 20 um switch, trims the match at RX. Generic poly (48 ohm/sq)
keeps the resistors short and wide for the +15 dBm current, at most about
1.1 mA rms per um of width in the inner shunt. The sweeps of run P0 set the
values on a trial pad beside the extracted legs, worst over the five
corners:

================================== ============== ========== ==========
Series W, inner W, inner R,        Attenuation    Return     Return
series R, receive-end R            (dB)           loss ANT   loss RX
                                                  (dB)       (dB)
================================== ============== ========== ==========
60, 60, 5, 40, 400 ohm (ideal)     11.93 to 12.79 -13.7      -18.0
70, 80, 8, 40, 400 ohm (ideal)     12.29 to 13.08 -15.3      -19.5
70, 80, 8, 40, 10 kohm (ideal)     11.85 to 12.62 -15.4      -16.4
70, 80, 8.1, 32.4, 449 ohm (kit)   11.69 to 12.40 -14.9      -18.7
================================== ============== ========== ==========

The last row is the drawn pad. In the same runs its series switch, off in
transmit, cost 0.03 to 0.06 dB of transmit loss and its receive-end switch
about 0.1 dB of receive loss, and the inner shunt held on in transmit raised
isolation by about 3 dB.

The capacitance-only extraction gives the pad's own metal no resistance,
and only the core's RF ports' paths enter as resistors. Estimated from the
drawn geometry, the series switch's antenna-side comb and strap carry about
2.6 ohm, its drain comb 1.7 ohm, the drain strap and the inner switch's
combs 1.8 ohm each and the receive strap 1.0 ohm. Added to the schematic
core, they moved the attenuation by -0.20 dB at tt_27C_1v80, -0.01 dB at
ss_85C_1v62 and -0.04 dB at ff_85C_1v62, and its return loss stayed at
-16.1 dB or better (M2). This stays in signoff/pending.

Run time
--------

The first review estimated 6 to 10 minutes a corner for the modes
transient, with the corners in parallel. In run S11 each modes run took 14
to 16 minutes beside the model bench. In run S12 the spec check of
signoff/notrsw.toml took 1715 s and the whole CI run 2265 s on 8 cores,
with 238 minutes of CPU time, so even a perfect spread over 8 cores would
take 30 minutes, and the run stays above the specification's aim. From the
run times of S11, about half of the CPU time is the model bench's carrier
runs and about a quarter the modes bench.

With the attenuated path the spec check of signoff/notrsw.toml took 1931 s,
its faults 318 s and the whole CI run 2486 s on 8 cores (S15), which is
still above the specification's aim of about 30 minutes. Summed from the
start and end times of each run's command and log in S15's build folder,
the modes runs took 66.6 minutes (15.3 minutes the longest), the model
bench's commands 66.5 minutes of wall time (18.3 the longest, each running
its own pool of carrier runs, so its CPU time is higher), att_power 48.0,
power 25.5, cold 15.6, cold_antenna 11.6 and idle 6.2 minutes, and every
other bench less than 3 minutes. These are wall times on a shared machine,
not CPU times. The landing check of commit 52ebf0d reported 5306 s on its
own machine.

With the drawn macro the whole CI run took 3162 s on 8 cores (S18), with
334 minutes of user CPU time as the shell's time reported. The spec check
of signoff/notrsw.toml took 2420 s and its faults 340 s. The two new
configurations add little: signoff/gate_drv.toml took about 10 s in all,
and signoff/notrsw_macro.toml about 180 s, 151 s of it its five macro_mode
runs of about 2 minutes each. The run stays above the specification's aim
of about 30 minutes. The same run on a later commit took 2506 s (S19),
with every figure equal to S18's, on a machine that no other work shared.
Cutting it is left to the ruggedness work, which adds
its own benches and must record each bench's CPU time.
