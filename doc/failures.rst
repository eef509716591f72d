Design failures
===============

Each failure met while building the switch, with its cause and its fix.

Gate overstress when the transmit leg opens under power
   The cold bench opened the transmit leg with +17 dBm still applied at
   1.98 V. The opened leg's peak gate-drain or gate-source voltage reached
   2.22 V at ff_85C_1v62 and 2.33 V at ss_85C_1v62 (sign-off run S1), above
   the 1.98 V limit. The cause is the TX node swinging towards its open-
   circuit peak once the leg no longer loads it. The first statement of the
   cold-switching rule only followed the TX pin, so leaving transmit mode
   through SLEEP, RX or reset was allowed. The rule now covers every way
   out of and into transmit mode (design review R11), and the
   cold_switch_stress row holds the +10 dBm case at 1.98 V.

S-parameter analysis with nothing saved
   A ``save none`` line ahead of the ``sp`` analysis left ngspice with no
   S-parameter vectors to write. The sparam bench carries no save line,
   because the analysis keeps only its port vectors.

ngspice variable in a file name
   In the one-leg power bench, ``wrdata leg_power_$r.dat`` was read as a
   reference to a variable named ``r.dat``. The file name now ends at the
   variable, and the post script reads the files under that name.

DC leak in the one-leg DFT
   The first carrier measurement of the one-leg power bench took a DFT
   without removing the mean. The source and drain sit at VCM, so the DC
   level leaked into the carrier bin whenever the window missed a whole
   period by a step. The mean is now removed first.

Threshold sweep with the current sign reversed
   The threshold sweep of one finger took the drain current with the
   wrong sign. It now reads the current as the negative of the drain
   source's branch current, which is positive for an on device.

Carrier amplitude twice too large in the mode measurement
   The modes measurement took the carrier amplitude at the source's
   open-circuit voltage rather than at the matched port, so the settled
   amplitude it expected was twice the real one. It now takes the carrier
   power and the source impedance from the bench's own info file, and a
   test with a known amplitude catches a factor of 2.

CI stopped at the pending list
   The first CI run of the switch stopped after 8 s because .ci/run prints
   signoff/pending before the sign-off and the list had not been written.
   The list now exists and holds every row and part not met or built yet.
