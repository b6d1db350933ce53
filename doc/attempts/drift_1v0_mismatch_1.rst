drift_1v0_mismatch, first attempt: the first circuit
====================================================

Circuit
   The first circuit, on the schematic: the first amplifier, R1 with 2 um generic strips, R_out of
   1 um high_po, default code 17.

Run
   The drift bench on the 30 mismatch samples at tt, in the sign-off run of that circuit.

Figure
   90.8 ppm/C worst, 14 of 30 samples above 30 ppm/C. sigma_1v0 was 14.7 mV.

Why it missed
   The untrimmed spread was mostly flat (the amplifier's pair and the mirror legs). Over the 30
   samples the change of the trimmed output from -40 to 125 C was -0.40 times the untrimmed error at
   27 C, so a flat error of 14.7 mV sigma left a slope far above the limit. The plan's budget under
   "Drift under mismatch" was written from this run: the flat part must come down to about 3 mV.
