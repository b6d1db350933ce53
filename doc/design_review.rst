Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. The
table keeps what they found, in the plan's names, and the test or run that now covers each case.
DR1 to DR11 come from the first review. SR1 to SR3 were found in the first circuit's sign-off run and
its waveforms, and DR12 to DR16 come from the second review, of the plan as it was rewritten around
the first circuit's results. DR22 was found by measurement on the 30 samples before the stages beyond
the specification, and the pnp array answers it.
Severity is high where a limit of the specification fails outright, medium where the margin goes, and
low for a stretch row. Where the run is not built yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 8 30 6 28 28

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - Loop polarity: with tap_a on the non-inverting input the feedback is positive, because node B
       moves about three times as far as node A, and the loop leaves its operating point.
     - high
     - tap_b drives the non-inverting input in the top level.
     - The planted fault that swaps the inputs must fail vref_1v0_typical. The loop bench prints a
       failing phase margin when the loop gain at 1 Hz is not positive and above one.
   * - DR2
     - A start-up that releases once any current flows hands over while both pnps are off, and the
       amplifier's offset then decides the state.
     - high
     - The start-up compares the sense drop, through a replica diode that cancels the comparator's
       threshold, against tap_a, and releases once Q1 takes about a quarter of leg A's current.
     - startup at every corner, both ramps and ranges; startup_mismatch on the 30 samples at tt.
   * - DR3
     - The two poly kinds shift apart at the res corners and with poly CD, and the one-point trim turns
       a CTAT gain error into slope at ss_cold and ff_hot.
     - high
     - Generic share f near 0.4 and 2 um generic strips, recorded beside the core. The tt slope is not
       centred yet.
     - drift_1v0 and drift_0v6 at every corner; the drift rows of the crossed corners.
   * - DR4
     - At ss, 1.62 V, -40 C an NMOS or a pfet_01v8 gate cannot pass 1.0 V.
     - high
     - The 1.000 V gate is pfet_01v8_lvt with an nfet beside it.
     - The operating bench switches the range while running at every corner; startup on range 0 at
       ss_cold.
   * - DR5
     - Benches that pass a dead core: a supply current of the start-up leg, an .ac around a dead point,
       a failed measure keeping an old value, a repeated sweep point shrinking the drift box.
     - high
     - Every deck checks vref against the corner window where it takes its figure and prints a failing
       value otherwise; figures start from failing values; the command benches exit non-zero on a
       failed run, a missing or repeated point, and a fallback to a transient operating point.
     - tests/test_drift.py, test_trim.py and test_ngspice.py; each bench run once on a copy without
       the start-up (see Checks run outside CI in the overview).
   * - DR6
     - Trim switches with 0.1 V of overdrive at ss, -40 C move R0 by 0.2 % over temperature.
     - medium
     - Switches 160 um wide with their bodies on s5, 19 ohm at ss, -40 C; four on change R0 by 0.047 %
       from -40 to 125 C.
     - The drift row at ss_cold; the drift run with codes 00000 and 11111 at ss_cold (Checks run outside
       CI in the overview).
   * - DR7
     - A model with V_T ln 8 and without the output leg's channel-length modulation misses by 4 to 5 mV.
     - medium
     - The model takes dV_BE from a block run of Q1's 16 units against the 128 Q2 units at the
       loop's current, and the output leg's ratio from the mirror block with its drains at the loop's
       voltages. At 27 C dV_BE exceeds V_T ln 8 by 0.77 to 1.01 mV over the three corners.
     - model_agreement at every corner, with the model bench's delta_vbe_excess_mv and ratio_out; the
       planted fault of seven Q2 units moves delta_vbe_excess_mv to -2.86 mV and fails
       vref_1v0_typical.
   * - DR8
     - Above the dominant pole a ground-referenced output stage holds the mirror gate to ground, so
       PSRR is the loop gain at 1 kHz over g_m R_out.
     - high
     - Cascoded output leg and a vdd-referenced amplifier output stage, so the gate follows vdd above
       the dominant pole.
     - psrr_1khz at every corner and range, loop crossing recorded beside it.
   * - DR9
     - The midpoint split and leg matching made the sigma sum 13 to 17 mV against 15 mV.
     - high
     - A pfet_01v8 pair of 6,400 um2 a side, degenerated 400 um2 mirror units, R1 halves at about
       0.017 % sigma; sigma_1v0 is 3.0 mV.
     - sigma_1v0 on the 30 samples.
   * - DR10
     - With code 10000 as default the trim range is off centre.
     - medium
     - The default code 10000 (16) is the one nearest 1.000 V untrimmed at tt; code 00000 gives 48 mV
       less and 11111 55 mV more (operating bench at tt, extracted core), against 9 mV of 3 sigma and
       corner shifts of 3 to 4 mV.
     - trimmed_1v0 and trimmed_0v6 on the 30 samples.
   * - DR11
     - Each tap sits on R1/4 and reaches the output 17 to 20 times over, about 1.3 uV/rtHz.
     - low
     - None in the first circuit; the planned currents are kept.
     - noise_1khz_stretch, printed.
   * - SR1
     - Crossed corners (ss with res low, ff with res high) are outside the locked corners, and the CTAT
       gain error there is larger than at ss_cold and ff_hot.
     - high
     - Generic share 0.25 with 1.46 um strips, which null the poly CD term, and the tt slope centred
       near -10 ppm/C. The crossings now drift 16.9 and 15.0 ppm/C.
     - signoff/bandgap_crossings.toml, drift at both crossings.
   * - SR2
     - Trimming out a flat mismatch error with the PTAT resistor leaves a slope of about 25 ppm/C per
       sigma of amplifier offset.
     - high
     - The matched amplifier cut the untrimmed spread from 14.7 to about 3 mV sigma (2.53 mV in the
       present sign-off run), and the worst sample from 90.8 to 35.8 ppm/C; 2 of 30 samples are still
       over 30 ppm/C, from the flat part (the pair and the legs) and the CTAT-shaped mismatch of R1's
       halves, which the model puts at 8.0 and 7.5 ppm/C of slope sigma. Out of reach after three
       recorded attempts.
     - drift_1v0_mismatch, the drift bench on the 30 samples at tt.
   * - SR3
     - The trim switches' R_on follows the pins, which follow vdd, so PSRR can fail at code 31.
     - medium
     - The pins are driven from the bench's supply node. The switches are 160 um wide with their
       bodies on s5, the mirror degeneration is 0.2 V, and PSRR at code 31 is 46.3 dB at ss_cold.
     - psrr_1khz_code31 at every corner.
   * - DR12
     - A pfet_01v8 pair at ss, 1.62 V, -40 C on a 0.40 V tap leaves its tail 0.02 to 0.15 V.
     - high
     - The pair is pfet_01v8, four 400/4 um instances a side, in weak inversion, with its wells on the
       common source; the whole circuit at ss, 1.62 V, -40 C leaves the tail 0.262 V.
     - An operating point of the whole circuit at ss_cold with the tail's V_SD recorded in the design
       notes; phase_margin, vref_1v0_corners and startup at ss_cold.
   * - DR13
     - With the pair's wells on vdd, the gate-to-well capacitance injects supply current into taps of
       unequal impedance, an offset that the loop cannot remove (35 dB at the new pair area).
     - high
     - Each side's n-well is tied to the pair's common source.
     - psrr_1khz and psrr_1khz_code31 at every corner; one run with the wells on vdd, outside CI
       (Checks run outside CI in the overview).
   * - DR14
     - Full centring of the tt slope puts 14 ppm/C under every part, and a mismatch sample on the
       unfavourable side then exceeds 30 ppm/C.
     - high
     - The tt slope is centred near -10 ppm/C with a generic share of 0.25, which keeps the process
       combinations under 19 ppm/C; the mismatch row is out of reach at 35.8 ppm/C worst, 2 of 30 over.
     - drift_1v0_mismatch on the 30 samples; drift_1v0 and drift_0v6 at every corner and crossing.
   * - DR15
     - Narrow R1 high_po strips for the poly CD null raise the mismatch between R1's halves, a
       CTAT-shaped error at twice the slope of a flat one.
     - medium
     - R1's high_po stays at 1.41 um in three parallel strings; the CD null comes from 5.73 um R_out
       strips and 1.46 um generic strips, and each half is near 0.017 % sigma.
     - The sensitivity run on each R1 half (design notes); drift_1v0_mismatch and sigma_1v0.
   * - DR16
     - The generic strips' substrate capacitance, missing from Magic's extraction and from the
       generic model, puts a tap pole below the loop crossing and overstates the margin.
     - high
     - The compensation is set from the whole tap capacitance at cap high, and the extracted netlist
       gets each generic strip's p2ps capacitance from its drawn size.
     - phase_margin at every corner and on the 30 samples, on the extracted core with the strips'
       capacitance; the extracted tap capacitance is printed beside the schematic's estimate.
   * - DR22
     - At a fixed code the slope at 27 C spreads by 10.6 ppm/C sigma over the 30 samples and does not
       follow the value at 27 C, because the kit's pnp mismatch turns each unit's V_BE about a
       temperature instead of shifting it by a PTAT amount. No trim at 27 C removes it.
     - high
     - Q1 and Q2 are 16 and 128 units in one common-centroid array with a ring of dummies; R0 and the
       string are centred again for the lower V_BE; the model takes each drawn term of the kit's pnp
       mismatch per unit.
     - The slope bench on the 30 samples with the row slope_spread (at most 5 ppm/C sigma):
       4.62 ppm/C sigma, correlation with the value at 27 C 0.02. The pnp bench on the 30 samples
       with the row pnp_slope_spread (at most 4 ppm/C sigma): 2.51 ppm/C sigma. Both in the
       sign-off run.
