drift_1v0_mismatch, fourth attempt: the pnp array
=================================================

Circuit
   The matched amplifier and the drawn core with Q1 and Q2 grown to 16 and 128 units in one
   common-centroid array, R0 of nine unit strips and R0F, 95 string units and 88.04 um unit strips,
   the CTAT gain at the former centring. The core is simulated from its extraction.

Run
   The drift bench on the 30 mismatch samples at tt in the sign-off run, beside the slope bench and
   the pnp bench on the same samples.

Figure
   32.2 ppm/C worst (sample 7), 1 of 30 samples above 30 ppm/C, mean 15.9 ppm/C, with sigma_1v0 at
   2.67 mV (the third attempt's sign-off run: 35.8 worst, 2 of 30 above).

Why it missed
   The array did what it was built for. The slope at 27 C before trim now spreads by 4.62 ppm/C
   sigma over the samples (10.6 with one and eight units), and the pnps' own share is 2.51 ppm/C
   sigma (pnp bench). What is left above the limit comes from the one-point PTAT trim, which turns
   the flat and CTAT-shaped parts of the untrimmed spread into slope. The model puts them at
   2.24 mV and 1.32 mV sigma, which leave 7.4 and 8.9 ppm/C of slope sigma after the trim, against
   2.8 ppm/C from the pnps. The six largest boxes (21.5 to 32.2 ppm/C) all come with negative
   slopes after the trim, -14.8 to -26.0 ppm/C of quadratic slope at 27 C in the sweeps of the same
   seeds from a run of the drift bench alone. That is the side of the tt centring, which sits below
   the box's best slope so that ff_hot stays under 30 ppm/C (24.45 in the sign-off run), because
   the array moves ff_hot up against tt. Centring higher would trade the mismatch row for the
   locked drift row at ff_hot. A trim that scales the whole output instead of the PTAT term leaves
   the flat part no slope, which is the tight grade's gain trim, not this row's PTAT trim.
