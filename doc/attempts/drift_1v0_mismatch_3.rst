drift_1v0_mismatch, third attempt: the matched amplifier
========================================================

Circuit
   The matched amplifier: a pfet_01v8 pair of four 400 x 4 um units a side (6,400 um2), its n-wells
   on the common source, degenerated NMOS loads and second-stage mirrors. The drawn core, simulated
   from its extraction; generic share 0.25 with 1.46 um strips, tt slope centred near -10 ppm/C.

Run
   The drift bench on the 30 mismatch samples at tt in the sign-off run (extracted core).

Figure
   40.5 to 41.7 ppm/C worst over the runs of this circuit, 4 of 30 samples above 30 ppm/C, with
   sigma_1v0 at 3.04 mV. With the output leg's cascodes later made four units each, the sign-off run
   on a clean clone gave 35.8 ppm/C worst (sample 14), 2 of 30 above, and sigma_1v0 at 2.53 mV.

Why it missed
   The flat spread is now at the plan's 3 mV, and the slope that the samples keep is no longer set by
   it alone. The model of errors and noise, from the kit's mismatch coefficients, splits the
   untrimmed spread into 2.4 mV flat, 1.2 mV CTAT-shaped (the top against the bottom half of each
   R1) and 0.4 mV PTAT-shaped. After the one-point PTAT trim the flat part leaves 8.0 ppm/C and the
   CTAT part 7.5 ppm/C of slope sigma, about 11 ppm/C in all, around a typical slope of -10 ppm/C
   that keeps the process combinations under 20 ppm/C. The model puts 3.4 % of parts above 30
   ppm/C. Holding every part under the limit needs about half that slope sigma, which takes about
   four times the matched area of R1's halves, the pair and the mirror legs. The core and the
   amplifier were not grown again.
