Mismatch sensitivity
====================

The untrimmed output of the first circuit spreads by 14.7 mV (sigma_1v0, 30 samples at tt). Most of
it is flat in temperature and comes from the amplifier, so the one-point PTAT trim turns it into
slope. The table gives every contributor that was perturbed, its shape over temperature and the
output sigma that the kit's mismatch figures give it.

Method
------

``tools/sensitivity.py`` copies the cell netlists into ``build/sensitivity/`` and inserts one small
source per run in the copy:

- a flat source in series with the gate of a device, or with the common gate of a group (for
  example the four devices of one side of the pair),
- a source in series with a resistor that follows the resistor's own drop, which is a change of R by
  a set percentage at every temperature,
- a source of V_T ln(1 + error) in series with a pnp's emitter, made with ``temper``, which is the
  V_BE step of a saturation-current error.

Each copy runs with the kit's combined models at tt and 1.8 V, in the deck of the trim bench (pins at
the default code 17, 1.000 V range, 300 us start-up) at -40, 27 and 125 C. Every contributor is run
at plus and minus one unit (1 mV, 1 % or 1 % of Is), and the central difference is the sensitivity.
The script stops on a failed run, a missing point, a vref outside 0.97 to 1.03 V, or a value that
repeats the nominal run or the run before it.

The shape comes from a fit of a + b T / 300.15 K to the three points. The PTAT share b / (a + b) is 0
for a flat error, 1 for a PTAT one and -0.83 for a CTAT one (the fit to V_BE of Q1 in the nominal run).
The output sigma is the sensitivity at 27 C times the 1 sigma of the perturbation, from these kit
figures:

- threshold: 10.89 mV um (pfet_01v8_lvt), 5.46 mV um (nfet_01v8_lvt), over sqrt(W L),
- resistors: 2.06 % um (res_high_po) and 12 % um (res_generic_po), over sqrt(W L),
- pnp_05v5: 0.22 % of Is a device.

A group that shares one source has the sigma of one device over the square root of its count. The
tap ratio is that of the three lower string units to all five, 0.4 times the sum in quadrature of
the two parts. The slope after trim is the box slope, over the three points, of the 1 sigma error
less the PTAT term that zeroes it at 27 C.

Results
-------

Run it from the project's root after ``make netlists`` (about 70 s, two runs at a time)::

   python3 tools/sensitivity.py

.. table:: Change of the untrimmed output per unit, tt, 1.8 V, code 17 (schematic, first circuit with 100 um trim switches)

   ======================================  =======  =======  =======  =======  =================  ==========  ============  =================  ========================
   Contributor                             Unit     -40 C    27 C     125 C    Shape              PTAT share  1 sigma       Output sigma (mV)  Slope after trim (ppm/C)
   ======================================  =======  =======  =======  =======  =================  ==========  ============  =================  ========================
   amplifier pair, inn side (M1A to M1D)   mV/mV    20.097   20.090   20.087   flat               -0.00       0.2722 mV     5.47               18.2
   amplifier pair, inp side (M2A to M2D)   mV/mV    -20.097  -20.090  -20.087  flat               -0.00       0.2722 mV     5.47               18.2
   amplifier load M3                       mV/mV    6.274    7.085    7.670    flat to PTAT       0.36        0.6825 mV     4.84               10.3
   amplifier load M4                       mV/mV    -6.229   -7.032   -7.608   flat to PTAT       0.36        0.6825 mV     4.80               10.3
   second-stage mirror M6                  mV/mV    -6.348   -7.168   -7.837   flat to PTAT       0.38        0.6825 mV     4.89               10.1
   second-stage mirror M7                  mV/mV    6.303    7.115    7.774    flat to PTAT       0.38        0.6825 mV     4.86               10.1
   second-stage mirror M8 stack            mV/mV    5.215    5.312    5.295    flat               0.02        0.8609 mV     4.57               14.8
   second-stage mirror M9 stack            mV/mV    -5.252   -5.353   -5.340   flat               0.03        0.8609 mV     4.61               14.9
   load degeneration R3                    mV/%     -7.610   -8.799   -9.860   flat to PTAT       0.47        0.09599 %     0.84               1.5
   load degeneration R4                    mV/%     7.541    8.718    9.762    flat to PTAT       0.47        0.09599 %     0.84               1.5
   mirror degeneration R6                  mV/%     7.712    8.933    10.135   flat to PTAT       0.50        0.09599 %     0.86               1.4
   mirror degeneration R7                  mV/%     -7.655   -8.865   -10.049  flat to PTAT       0.49        0.09599 %     0.85               1.4
   leg A mirror units                      mV/mV    -1.933   -1.805   -1.662   CTAT to flat       -0.27       0.9625 mV     1.74               7.4
   leg B mirror units                      mV/mV    5.485    5.116    4.709    CTAT to flat       -0.27       0.9625 mV     4.92               20.9
   output leg mirror units                 mV/mV    -3.556   -3.315   -3.045   CTAT to flat       -0.28       0.9625 mV     3.19               13.6
   leg A degeneration                      mV/%     -3.603   -3.398   -3.190   flat               -0.22       0.06787 %     0.23               0.9
   leg B degeneration                      mV/%     10.223   9.634    9.037    flat               -0.22       0.06787 %     0.65               2.7
   output leg degeneration                 mV/%     -6.627   -6.243   -5.849   flat               -0.22       0.06787 %     0.42               1.7
   leg A cascode                           mV/mV    -0.008   -0.014   -0.034   steeper than PTAT  2.83        2.723 mV      0.04               0.3
   leg B cascode                           mV/mV    0.023    0.039    0.095    steeper than PTAT  2.81        2.723 mV      0.11               0.8
   output leg cascode                      mV/mV    -0.015   -0.026   -0.065   steeper than PTAT  2.90        2.723 mV      0.07               0.6
   R1A top half, high_po                   mV/%     -23.039  -19.798  -14.509  CTAT               -0.79       0.01837 %     0.36               2.2
   R1A top half, generic                   mV/%     -15.347  -12.815  -9.100   CTAT               -0.89       0.04794 %     0.61               3.9
   R1A bottom half, high_po                mV/%     25.137   21.575   15.794   CTAT               -0.80       0.01837 %     0.40               2.4
   R1A bottom half, generic                mV/%     16.740   13.965   9.906    CTAT               -0.89       0.04794 %     0.67               4.2
   R1B top half, high_po                   mV/%     21.127   18.175   13.339   CTAT               -0.79       0.01837 %     0.33               2.0
   R1B top half, generic                   mV/%     14.073   11.765   8.366    CTAT               -0.88       0.04794 %     0.56               3.5
   R1B bottom half, high_po                mV/%     -27.057  -23.210  -16.981  CTAT               -0.80       0.01837 %     0.43               2.5
   R1B bottom half, generic                mV/%     -18.020  -15.023  -10.650  CTAT               -0.89       0.04794 %     0.72               4.5
   R0 fixed part                           mV/%     -3.337   -4.303   -5.731   PTAT               1.01        0.05777 %     0.25               0.0
   R0 trim units in series (code 17)       mV/%     -0.405   -0.518   -0.679   PTAT               0.97        0.2026 %      0.10               0.0
   R_out (string RS1 to RS5)               mV/%     9.986    9.993    9.977    flat               -0.00       0.05351 %     0.53               1.8
   string 60 % tap ratio (0.600 V output)  mV/%     5.993    5.998    5.993    flat               -0.00       0.04369 %     0.26
   Q1                                      mV/% Is  -1.931   -2.487   -3.300   PTAT               1.00        0.22 % Is     0.55               0.0
   Q2 units (all eight)                    mV/% Is  1.771    2.282    3.032    PTAT               1.01        0.07778 % Is  0.18               0.0
   Sum in quadrature (1.000 V)                                                                                              15.49              48.1
   ======================================  =======  =======  =======  =======  =================  ==========  ============  =================  ========================

CTAT reference: V_BE of Q1 in the nominal run, PTAT share -0.83; nominal vref 998.81, 999.74, 998.77 mV. The tap row acts on the 0.600 V output only and is left out of the sums.

The sum of 15.5 mV agrees with the 14.7 mV of the 30 samples, whose sigma is uncertain by about
13 %. The trimmed slope of 48 ppm/C sigma matches drift_1v0_mismatch, where 14 of 30 samples exceed
30 ppm/C.

The contributors fall into five groups:

.. list-table::
   :header-rows: 1

   * - Group
     - Shape
     - Output sigma (mV)
     - Slope after trim (ppm/C)
   * - Amplifier loads, second-stage mirrors and their degeneration (M3, M4, M6 to M9, R3, R4, R6, R7)
     - flat to PTAT
     - 11.7
     - 29
   * - Amplifier pair, both sides
     - flat
     - 7.7
     - 26
   * - Mirror units of legs A, B and out, with their degeneration
     - flat, a little CTAT
     - 6.2
     - 26
   * - R1 halves, both kinds, both legs
     - CTAT
     - 1.5
     - 9
   * - R_out, R0, its trim units, Q1 and Q2
     - flat (R_out), PTAT (the rest)
     - 0.8
     - 2

The amplifier's loads and mirrors add more than the pair. Each 64 um2 nfet_01v8_lvt unit has
0.68 mV of threshold sigma, 2.5 times a pair side, and reaches the output with a gain of 5 to 7
against the pair's 20, so the 150 kohm degeneration does not bring these devices down to a quarter of
the pair. Leg B's mirror counts almost three times leg A's, because node B has about three times the
small-signal resistance of node A, so the loop answers a current error in leg B with a larger change
of every leg. The cascodes, the PTAT group and the tap are small. Only the PTAT group is trimmed without
slope, and the flat part must come down to about 3 mV before every sample can hold 30 ppm/C.

Present circuit
---------------

The same run on the present circuit (matched amplifier, redrawn core with 0.2 V mirror degeneration,
default code 16, schematic netlists) gives, by group:

.. list-table::
   :header-rows: 1

   * - Group
     - Shape
     - Output sigma (mV)
     - Slope after trim (ppm/C)
   * - Amplifier pair, both sides
     - flat
     - 2.05
     - 6.8
   * - Amplifier loads, second-stage mirrors and their degeneration
     - flat
     - 0.83
     - 2.4
   * - Mirror units of legs A, B and out, with their degeneration and cascodes
     - flat, leg B a little PTAT
     - 1.54
     - 6.1
   * - R1 halves, both kinds, both legs
     - CTAT
     - 1.13
     - 7.1
   * - R_out, R0, its trim units, Q1 and Q2
     - flat (R_out), PTAT (the rest)
     - 0.59
     - 0.3
   * - Sum in quadrature
     -
     - 2.98
     - 11.8

The sum agrees with sigma_1v0 of the sign-off run of that circuit (3.04 mV over 30 samples; the
present circuit gives 2.53 mV). The untrimmed spread is now small, so the slope that the samples keep after trim is no longer set by the flat part alone: the
R1 halves' CTAT-shaped mismatch counts as much as the pair, and the slope spread of about 12 ppm/C
around the typical slope of -10 ppm/C left 4 of 30 samples above 30 ppm/C in that run.

This table was run with one cascode of W/L 10 in each leg. The cascodes are now four such units
each, and ``python3 tools/sensitivity.py --only cascode`` on that circuit gives 0.02 to 0.05 mV of
output sigma a leg, which does not move the sums. The other groups were not run again. The model of
errors and noise (see its own design notes) gives the same split from the kit's coefficients at
every sign-off run: 2.4 mV flat, 1.2 mV CTAT-shaped and 0.4 mV PTAT-shaped at tt.
