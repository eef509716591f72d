Design failures
===============

Each failure met while designing the switch, with its cause and its fix.

Gate overstress when the transmit leg turns off under power
   The cold bench turned the transmit leg off with +17 dBm still applied at
   1.98 V. The leg's peak gate-drain or gate-source voltage reached 2.22 V
   at ff_85C_1v62 and 2.33 V at ss_85C_1v62 (sign-off run S1, schematic),
   above the 1.98 V limit. The TX node swings towards the open-circuit peak
   of its source once the leg no longer loads it, and the first statement of
   the cold-switching rule only followed the TX pin. The rule now covers
   every way out of and into transmit mode (design review R11), and the
   cold_switch_stress row holds the +10 dBm case at 1.98 V.

Gate and well resistors extracted as generic poly
   The first extraction of a drawn leg found res_generic_po where the
   schematic has res_high_po, and LVS failed. The leg's GDS had been
   written after Magic's DRC style was switched to its full rules, which
   changes the output style, and the resistors lost their RPM implant. The
   layout script now writes the GDS in the default style, and the kit
   resistors are flattened into the leg, so the implant is generated in the
   same cell as the resistor body.

Decap too close to the gate rails
   The first floorplan ran the GTX and GRX rails on third metal 0.8 um from
   the MIM decap. The kit requires 1.34 um between a MIM capacitor and
   unrelated third metal (capm.11). The rails moved outwards and the two
   rows of capacitors apart, so the VCM via stack between them also clears
   the rule.

Via arrays overlapping across the hierarchy
   The antenna bus's first-to-second-metal via array overlapped the via
   arrays of the legs' source spines, which Magic refuses between cells.
   The bus array now stops short of the spines, which keep their own.

Isolation fault no longer caught on the extracted core
   The planted fault that took the RXN leg's gate from GTX patched the
   core's schematic. Once the core was simulated from its extraction the
   patch changed nothing, and sign-off reported the fault uncaught. The
   fault now sits where a slip still reaches the simulated circuit: the
   receive driver's input taken from TX_ON in trsw_rf.

Zero-width gate command at a quick second pin change
   The first logic testbench around the model counted 492 gate commands
   that rose and fell in the same instant (benches/logic.py on commit
   2bb92ec, before the fix). When the pins changed about
   three cycles after entering a mode, the path register set on the same
   clock edge at which the decode left the mode, and the output AND of the
   two gave a pulse one gate delay wide at gate level (the synthesised
   netlist of 2bb92ec showed it at 38.5 ns of the failing case in Icarus). The path register
   now sets only while the first synchroniser stage still wants its mode,
   which keeps the three-cycle gap and removes the pulse.

Model path held closed after a zero-width command
   The same testbench found the model's TX path closed while its command
   was low. The model stamped each command change with its time, so two
   changes in one instant both passed the check, and the close, which
   finishes later than the open, won. Each change is now counted, and only
   the last one moves the path.

Power table stalled at +21 dBm
   The first model bench run (``signoff sim`` of the model bench at
   tt_27C_1v80 on commit 2bb92ec) hung at +21 dBm: ngspice's trapezoidal
   integration held the time step near 3.8 ns for more than ten minutes.
   Gear integration alone stalled the same way at +22 dBm at ff_85C_1v62.
   Hand runs of the bench's prepared power decks, on the working tree
   after commit 97c06bb, found that gear with a 1 Tohm shunt at every node
   (rshunt) finished +22 dBm at ff_85C_1v62 in 150 s and gave 0.1356 dB
   of compression at +17 dBm against the power bench's 0.1344 dB, while a
   looser reltol of 3e-3 finished but gave 0.116 dB (14% off), so it was
   not taken. The model bench runs its power table with gear and rshunt,
   and each run gets a budget of time points (next entry).

Switching run stopped at a command edge
   The model bench's switching run (``signoff sim`` at tt_27C_1v80 on
   commit 3228931) stopped at 60 ns with its time step too small, at the
   transmit command's falling edge, in a run that had passed at tt
   before. Hand runs of the prepared switching deck on the same tree
   finished at all four corners with the 1 Tohm node shunt (rshunt), and
   at tt failed with gear integration, so the bench runs it with the shunt.

Power table read as finished from the linearised grid
   The first time-point budget for the power runs let the model bench
   take +21 and +22 dBm runs at ss_m40C_1v62 as finished although ngspice
   had stopped them at the budget (``signoff sim`` of the model bench on
   commit 3228931). The check read the last time of the written data,
   and linearize fills the output grid up to the stop time whatever the
   run reached. Each power run now writes its own last time point before
   linearize, and the check reads that.

Power table stalled at +19 dBm
   In run S4 the +19 dBm power run at ss_85C_1v62 stopped at its budget
   of 12000 time points at 7.04 ns of its 12.24 ns, while +20 dBm
   finished. Hand runs of the prepared two-copy deck of commit 44d2a2a
   (run D1, ngspice with the sign-off's start-up file) repeated the stop
   exactly, at 7.04218 ns after 235 s of CPU, against 119 s for the whole
   +20 dBm run. At the crest of the TX node the step fell from 2 ps to
   4 fs and then to about 1e-20 s, and the last 7612 points advanced
   0.25 fs while node voltages wandered in both copies, the -10 dBm
   reference copy included (1.2 V summed on its TXN node). At such a step
   the 1 nF fixture blocks have a companion conductance near 1e11 S
   against the ports' 20 mS, so rounding noise set the truncation error
   and the step never grew back. Raising the Newton limit (itl4 100)
   stopped at the same 7.04218 ns, and 100 pF blocks (0.65 ohm at
   2.45 GHz) finished +19 dBm in 59 s. The model bench now runs one copy
   a point (the carrier deck) with 100 pF blocks. In that deck the driver
   inputs first sat on voltage sources, and +19 dBm ended with its time
   step too small at 2.5 ns, at the branch current of the receive
   driver's input source, so the inputs are tied to the rails instead,
   which finished +19 dBm in 28 s.

Power runs stopped above +20 dBm
   With the stall mended, every run from +20 to +26 dBm at ss_85C_1v62
   and tt_27C_1v80 still ended with its time step too small near a
   carrier crest (run D1 and the model bench of the working tree after
   commit 97d7faa), the node named being the supply's branch or a gate
   driver transistor's inner source. The wells were reverse-biased by at
   least 0.58 V throughout (P-well to deep n-well, +22 dBm). No step,
   method, Newton-limit, pivoting, shunt or reltol setting helped. A
   diagnostic copy of the kit's P-well diode with its series resistance
   removed finished +22 dBm in 6 s, and the same copy of the substrate
   diode did not help. The kit gives the series resistance per area with
   the same 1e-12 factor as the junction terms, so at the drawn well it
   comes to about 9 pohm (a 104 um2 diode carries 20 A at 1.0 V forward
   in ngspice), joining the floating P-well to the diode's inner node
   with some 1e11 S. Rounding noise on the P-well became current noise
   that the 1 pA absolute current test could not pass. The carrier and
   switching runs and the power bench now use an absolute current
   tolerance of 1 uA, far below every current that these runs measure,
   and no run up to +26 dBm stops on its time step. The cold bench,
   whose +17 dBm copy turns the transmit leg off under power, then ended
   the same way at ss_85C_1v62 and 1.98 V in run S8, at the inner node of
   a gate driver, and takes the same tolerances.

Compression read low at the default tolerance
   At the default reltol of 1e-3 the +19 dBm transmit loss at
   ss_85C_1v62 came out between 1.721 and 1.780 dB in runs that differed
   only in their step history, and between 1.793 and 1.796 dB at 1e-4
   (run D1). The carrier, switching and power runs now use reltol 1e-4.

Path resistance counted twice
   The path resistors held the diffusion contacts and the diffusion of
   every finger (about 0.85 ohm a port), which the kit model's default
   nrd and nrs already give each extracted finger, and fixed nominal
   metal values at every corner (found by the third design review, R23).
   The paths now end at the first-metal contacts, and the metal and via
   resistors take the corner's sheet resistances and the kit's
   temperature coefficients. At tt_27C_1v80 a transmit path fell from
   1.714 to 0.803 ohm and loss by 0.146 dB, and at ss_85C_1v62 to
   1.092 ohm and loss by 0.090 dB (``signoff sim`` of the sparam bench
   before and after, extracted core). The wells bench now fails if an
   extracted device carries its own nrd or nrs.

The +26 dBm point out of time points
   In run S11 the +26 dBm carrier run at ss_85C_1v62 used up its budget
   of 20000 time points at 11.75 of its 12.24 ns and was left out of the
   corner's table, which then ended at +25 dBm. The highest powers take
   the smallest steps, and this run needs about 21000 points. The budget
   is now 25000, and the same prepared deck finished with it, at 1.29 dB
   of compression (run D2, a hand run of that deck with the sign-off's
   header, extracted core).

Gate overstress in sleep with a strong signal at the antenna
   With every path off, nothing terminates the antenna, and a signal
   arriving there swings the node to its source's open-circuit peak. The
   cold_antenna bench (+15 dBm at ANT, 1.98 V, through receive, attenuated
   receive and sleep) gave 2.002 to 2.014 V across the off legs and the
   attenuator's series switches in sleep at the five corners, with the
   bias at 0.30 VDD (run C2, extracted core). The stress in that state is
   about VCM plus half the antenna's peak, so the divider now gives
   3/11 VDD (eight units over three). On the schematic core at
   ss_85C_1v62 the sleep peak fell from 2.020 to 1.960 V, and the
   transmit path's +17 dBm compression at ff_85C_1v62 and 1.62 V fell from
   0.144 to 0.115 dB, since the on legs gain overdrive (run C3). On the
   extracted core the sleep peak is 1.961 V at ss_85C_1v62 (run C4).

VCM shorted to ground through a decap's bottom-plate strip
   The first drawn attenuator took VCM to its centre feed on fourth metal
   down the gap between the lower decaps. The decap generator draws a
   fourth-metal strip on each capacitor's bottom plate there, and LVS
   found VCM merged with VSS and every MIM capacitor shorted. The drop now
   runs on fifth metal past the decaps and changes to fourth metal below
   the rails.

Sequencer decode refused by the flow's Verilog reader
   A function that returned the mode enum passed Icarus but the flow's
   Yosys reader refused it (syntax error, unexpected TOK_ID), and Icarus
   refused an enum chosen by a ternary without a cast. The mode decode is
   a combinational block.

Transmit gap read 14 ps short of two cycles
   With the gap cut from three cycles to two, the modes bench at
   tt_27C_1v80 read 9.986 ns from GATT falling to GTX rising and
   9.990 ns from GRX falling to GTX rising, against a check of two clock
   periods (run M1). The sequencer's outputs change on clock edges exactly
   two cycles apart, and the drivers' rise and fall delays into their
   loads differ by 10 to 14 ps. The check now counts the rising clock
   edges between the fall and the rise, which must be at least two, as the
   sequencer's crossing bench does.

Bias slower to settle with the larger divider
   The eighth divider unit of the 3/11 VDD bias raised the divider to
   220 kohm, and the bias at the slowest crossing (fast devices with high
   resistors) took 17.5 us to settle within 1% after power-up (run U2),
   past the 17 us that the datasheet asked the first transmission to wait.
   The datasheet now asks for 18 us.

Modes bench past its time-out
   With all six changes between receive, attenuated receive and transmit
   the modes bench runs 320 ns of the whole circuit, and at a 10 ps step
   it took 1115 s of one core at tt_27C_1v80 on an idle machine. In run
   S14 every corner's run was stopped by the sign-off's 30-minute
   time-out while the other benches shared the machine. At a 20 ps step,
   twenty points in a carrier period, the same run took 631 s and moved
   the settling times by at most 0.03 ns and the amplitudes by 0.2%
   (run M3), and the bench's time-out is now 60 minutes.

Driver port vias missing from the first GDS
   The first layout of the gate driver drew the vias under its IN and OUT
   landings at the cut's own size, 0.15 um. Magic's via1 layer holds the
   cut with its 0.055 um border, so Magic found no room for a cut and wrote
   the GDS without one, which left both landings unconnected. Magic's DRC
   of that GDS found nothing, and the missing cut showed only as a warning
   in the layout script's log. The vias are now drawn 0.26 um square, as
   in the core, and LVS matches all four ports.

Driver edge row held to the schematic
   The first configuration of the driver's sign-off listed sw_leg and
   att_pad as schematic cells, because xschem writes them as top-level
   netlists that a deck cannot include as subcircuits (unknown subckt).
   The sign-off then judged the output-edge row on the schematic, since
   those cells have no layout, and failed it although every corner was
   under 1 ns. The build now also writes the two schematics as
   subcircuits, the edge bench includes them, and the configuration lists
   the driver alone.

Macro via stacks without cuts
   The first LVS of the drawn macro found the four drivers' supplies and
   the sequencer's commands open: the drivers' n-well and rails formed a
   net of their own, and tx_on, rx_on, att_on and sh_on matched nothing.
   The macro script drew its via1 and via2 contacts 0.26 and 0.2 um
   square, too small for Magic to place a cut in the GDS, and Magic's DRC
   of that GDS found nothing. The stacks now use the core's contact sizes
   (0.4 um for via1 and via2, 0.6 um for via3, 1.6 um for via4), and LVS
   matches (signoff/notrsw_macro.toml).

Gate rail landings too close to the decaps
   The drivers' straps first landed on the GTX and GRX rails with third
   metal pads 0.8 um square, 0.1 um wider than the rails on each side.
   That brought third metal within 1.34 um of the MIM decaps (capm.11 in
   Magic, capm.2b in KLayout), which the rails themselves just clear. The
   landings are now no wider than the rails.

Sequencer pins read off the def as integers
   The macro script divided the def's coordinates by its units with Tcl's
   integer division, so every strap to the sequencer's pins and supply
   stripes sat up to 0.9 um off its target. DRC found second-metal and
   fifth-metal spacing errors at the sequencer's edge. The coordinates are
   now divided as real numbers.

Hold buffers refused by Magic's rules
   The sequencer's hold repair used the kit's clkdlybuf4s15_1, and Magic's
   full rules flagged licon.8a inside those cells as the kit draws them,
   while the KLayout deck passed. The flow no longer uses the
   clkdlybuf4s15 cells, and hold repair picks clkdlybuf4s25_1 with a hold
   slack of 0.179 ns (run S18).

Antenna strap beside the attenuator's centre drop
   The first antenna straps were 6 um of fourth metal, and their edge came
   0.2 um from the fourth-metal pad of the attenuator's via stack to its
   fifth-metal centre drop (met4.2, and 0.4 um for a wide strap in
   met4.5b). The straps are now 5.2 um wide.

Macro row with no bench
   The first macro configuration held only the area row, and the sign-off's
   spec check refused it because no bench measured a binding row. A
   transient of one change from receive to transmit on the macro's
   extraction (macro_mode) now holds its own row beside the area row.

Modes bench stopped with the drawn drivers
   With the gate drivers simulated from their extraction, the modes bench
   stopped on a timestep too small at tt_27C_1v80 (157.5 ns) and
   ss_85C_1v62 (227.5 ns), both at a falling clock edge, while the other
   three corners and every other bench finished (run S17). The same bench
   with the schematic drivers had finished at every corner. Hand runs of
   the prepared deck at tt_27C_1v80, with the sign-off's start-up file,
   found that the drawn drivers without their extracted coupling
   capacitors went through, as did damped trapezoidal integration (xmu
   0.49) and gear integration, which lowered the carrier amplitude by 0.6%,
   while a current tolerance of 1 nA and the sparse solver still stopped.
   With gear integration at the same 20 ps step the run at tt_27C_1v80
   finished with a switching time of 27.65 ns and no fault (run G1),
   against 27.6 ns with the schematic drivers (S15), and the bench now uses
   it.

All-off received-power rating read from too short a fixture
   The datasheet rated +15 dBm from a matched source at ANT with every path
   off, from make alloff (run A1), which holds sleep for 10 ns behind 1 nF
   DC blocks. With nothing terminating the antenna, the off devices'
   junctions rectify the swing and the antenna's mean rises through the
   20 kohm feeds to a level set by the DC balance at that node, not by the
   coupling; behind 1 nF this takes tens of microseconds, so the bench read
   only the first moments of sleep. A later review run on the extracted
   macro with 10 pF coupling gave 2.02 to 2.06 V across off gates at every
   corner at +15 dBm and 1.98 V, and 1.947 V with 1 nF over the same 30
   cycles (the review's figures, R38). The datasheet now rates no power at
   ANT with every path off and names the fixture of each figure that came
   from the short run.
