Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. The
table keeps what they found, in the plan's names, and the test or run that now covers each case.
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
       the start-up (see the release notes in the README).
   * - DR6
     - Trim switches with 0.1 V of overdrive at ss, -40 C move R0 by 0.2 % over temperature.
     - medium
     - Switches 100 um wide with their bodies on s5, about 20 ohm at ss, -40 C.
     - The drift row at ss_cold. The drift run with codes 00000 and 11111 at ss_cold has not been made
       yet.
   * - DR7
     - A model with V_T ln 8 and without the output leg's channel-length modulation misses by 4 to 5 mV.
     - medium
     - Not built yet.
     - model_agreement, pending with the model.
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
     - 1600 um2 lvt pair a side, degenerated mirrors, 777 kohm generic halves.
     - sigma_1v0 on the 30 samples.
   * - DR10
     - With code 10000 as default the trim range is off centre.
     - medium
     - Default code 10001 centres the typical value, 56 mV down and 57 mV up (operating bench at tt, schematic).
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
     - None yet. The crossings are run so the next tuning of f and the strip widths sees them.
     - signoff/bandgap_crossings.toml, drift at both crossings.
   * - SR2
     - Trimming out a flat mismatch error with the PTAT resistor leaves a slope of about 25 ppm/C per
       sigma of amplifier offset.
     - high
     - None yet beyond the larger pair.
     - drift_1v0_mismatch, the drift bench on the 30 samples at tt.
   * - SR3
     - The trim switches' R_on follows the pins, which follow vdd, so PSRR can fail at code 31.
     - medium
     - The pins are driven from the bench's supply node, and the switches are wider with their bodies
       on s5.
     - psrr_1khz_code31 at every corner.
