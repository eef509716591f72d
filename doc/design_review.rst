Design review
=============

The plan was reviewed before design work by reading and hand calculation
from the kit's model cards. A second reading of the plan added R10 and R11.
The figures in the failing-case column are hand estimates from those
readings, except for R11, which names its run. Every finding below has been
worked into the design. The one-leg runs named
here are design-time benches (``leg_sparam`` and ``leg_power``), run by
``make leg`` through ``signoff sim``, and no row uses them. Their figures
are from run L1 (``make leg``, signoff 1.6c, 2026-12-22) and the others from
the sign-off run S1 named in the README. Every figure is from the
schematic.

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
       source junctions sit in series across the off device and were left
       out of the off-capacitance budget. W of 200 to 250 um with widened
       diffusion gives 95 to 105 fF and about 14.2 to 15.1 dB against 15 dB.
     - Off capacitance budgeted at ss as the overlap term plus the two
       junctions in series with the well. Diffusion kept at twice the kit's
       contacted width (0.58 um inside, 0.29 um outside) and W set from one
       leg. The leg has W 160 um in 16 fingers: one leg's off capacitance is
       51.5 fF at tt, 55.3 fF at ss_m40C_1v62, 56.8 fF at ss_85C_1v62 and
       48.4 fF at ff_85C_1v62 (leg_sparam at each corner), well under the
       80 fF that 16.6 dB allows.
     - sparam bench, isolation row at every corner (run S1); leg_sparam
       (run L1)
   * - R2
     - medium
     - Insertion loss budgeted at ss, -40 C. The kit's temperature terms
       make Ron W 1.2 to 1.4 times higher at ss, 85 C, 1.62 V, which then
       sets the least W.
     - Loss budgeted at ss_85C_1v62. One leg's on-resistance at W 160 um is
       9.12 ohm at tt, 12.01 ohm at ss_m40C_1v62, 14.78 ohm at ss_85C_1v62
       and 11.77 ohm at ff_85C_1v62 (leg_sparam), so Ron W is 2365 ohm um
       at the hot slow corner, as the slow end of the budget assumed.
     - sparam bench, il_ant_tx and il_ant_rx at every corner (run S1);
       leg_sparam (run L1)
   * - R3
     - medium
     - Off-device margin at ff, 85 C, 1.62 V and +17 dBm. VCM of 0.33 VDD
       lets the gate rise about 0.32 V above the antenna-side terminal with
       the body forward-biased, so the off leg conducts at the crests.
     - VCM set from one leg's +17 dBm run at ff_85C_1v62 with the kit well
       diodes (leg_power). The margin of the off leg's gate below its
       threshold at the crest is 0.013, 0.083, 0.165 and 0.273 V for VCM of
       0.20, 0.25, 0.30 and 0.36 VDD. VCM = 0.30 VDD is the lowest ratio
       that keeps the planned 0.1 V margin, and it leaves the on devices
       more overdrive at ss than 0.36 VDD would.
     - power bench, compression and gate_stress rows at every corner
       (run S1); leg_power (run L1)
   * - R4
     - medium
     - Extracted simulation counts the well capacitance twice, once as
       Magic's linear area capacitances and once as the kit diodes in
       sw_wells, so the P-well shunt rises from about 55 to 90 fF and the
       bootstrap weakens.
     - The drawn core will be signed off on the project's own extracted
       netlist, Magic's less those capacitances. Not built yet, and listed
       as pending with the drawn core.
     - later: a test that no linear capacitor remains between the P-well,
       deep n-well and VSS nets, and the core's analog configuration
       (not run yet)
   * - R5
     - medium
     - Switching time at ss, -40 C, 1.62 V with the pin edge just after a
       clock edge. A 10 kohm gate resistor and a 5 ns driver edge give 36
       to 43 ns against 40 ns.
     - 5 kohm gate resistor, gate drivers with an edge under 1 ns, the old
       path opened on the second synchroniser edge and the new one closed
       two cycles later. The modes bench puts pin edges 0.25 ns after a
       rising clock edge.
     - modes bench, switching_time row at every corner (run S1)
   * - R6
     - medium
     - A mode change with the transmitter still at +17 dBm. The opened TX
       node swings towards its open-circuit peak and puts 2.0 to 2.15 V
       across the off gate, which the steady transmit-mode power bench
       never sees.
     - Cold switching is an operating condition of the datasheet, restated
       under R11. The cold bench opens the TX leg under +10 and +17 dBm.
     - cold bench, the project's cold_switch_stress row at 1.98 V
       (run S1)
   * - R7
     - medium
     - Transmission 100 ns after power-up at ff, 85 C. VCM and the outside
       coupling capacitors take microseconds to charge, so the off leg
       conducts at the crests.
     - The first transmission waits for the bias, an operating condition
       of the datasheet. The startup make target that measures the time is
       not built yet and is listed as pending.
     - later: startup make target at ff_85C_1v62 (not run yet)
   * - R8
     - medium
     - Starting the whole-circuit transient with uic leaves every DC block
       uncharged for microseconds, so the switches run at the wrong bias.
     - RST_N is held low from time zero and every bench starts from a
       normal operating point. No bench uses uic.
     - modes bench, which counts a VCM more than 50 mV from its operating
       point at the start as a mode fault (run S1, none counted)
   * - R9
     - stretch
     - Return loss at ANT at ss, 85 C, 5.9 GHz, estimated at -14.1 to
       -14.5 dB against -15 dB.
     - None needed, as the row is a stretch goal. The schematic meets it
       at every corner, worst at ss_85C_1v62.
     - sparam bench, return_loss row at every corner (run S1)
   * - R10
     - medium
     - Magic's normal extraction writes no wire or contact resistance. The
       first-metal fingers add about 0.6 ohm per device and the straps and
       antenna bus about 2.5 ohm, some 0.075 dB an ohm at ss, 85 C, so an
       extracted core could pass at 2.1 dB and really lose 2.3 dB.
     - The schematic carries a 1 ohm series estimate on each RF node in
       trsw_rf. The drawn core must add the extracted resistance of the
       ANT, TX and RX paths to its sign-off netlist, with a test on a path
       of known geometry. Not built yet, and listed as pending.
     - later: the core's analog configuration (not run yet)
   * - R11
     - high
     - The cold-switching rule followed only the TX pin. Raising SLEEP or
       RX, or asserting reset, with TX still high leaves transmit mode and
       opens the TX leg under full power. With +17 dBm at 1.98 V the
       peak gate-source or gate-drain voltage of the four devices is 2.27,
       2.31, 2.33 and 2.22 V at tt, ss_m40C_1v62, ss_85C_1v62 and
       ff_85C_1v62 (cold bench, second copy of the circuit, run S1).
     - The rule is stated for transmit mode: the carrier is below +10 dBm
       before any change of TX, RX, SLEEP or RST_N that leaves transmit
       mode, and until 40 ns after the pins and reset select it again. At
       +10 dBm the peak is 1.49 to 1.51 V at every corner with 1.98 V
       (run S1).
     - cold bench, cold_switch_stress row at every corner with 1.98 V
       (run S1)

Run time
--------

The plan estimated 6 to 10 minutes a corner for the modes transient. In
run S1 (see the README) the four modes runs took 6.9 to 9.6 minutes each
in parallel, and every row at every corner took 612 s on 8 cores.
