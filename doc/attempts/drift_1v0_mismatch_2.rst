drift_1v0_mismatch, second attempt: the redrawn core
====================================================

Circuit
   The core redrawn for corners and matching: the output string, R0 and its trim made of equal unit
   strips, R1's halves interdigitated strip by strip, still with the first amplifier.

Run
   The drift bench on the 30 mismatch samples at tt.

Figure
   93.7 ppm/C worst, 17 of 30 samples above 30 ppm/C, as the pending list recorded it; the netlist of
   that run is not recorded. The sign-off run on the extracted core of this circuit gave 73.7 ppm/C
   worst, 12 of 30 samples above.

Why it missed
   The samples drifted as far as in the first circuit, so the core's own matching was not what
   limited them. The mismatch sensitivity run of the first circuit had traced the flat part of the
   untrimmed spread mostly to the amplifier, and the next attempt therefore went to the amplifier.
