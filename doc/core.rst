Core sizing
===========

The core sets VREF_1v0 = R_out (V_BE1 / R1 + dV_BE / R0). The one-point trim at 27 C adjusts the PTAT
term, so after trim the slope over temperature depends only on the CTAT gain R_out / R1 and on errors
that are not PTAT-shaped. Each 1 % of CTAT gain error leaves about 33 ppm/C of slope (drift bench,
schematic). This note gives the choices that set that gain at every process combination, and the
runs behind them.

Resistor strips
---------------

.. list-table::
   :header-rows: 1

   * - Resistor
     - Kind and strip
     - Count
     - Reason
   * - R_out, R0 and the trim
     - res_high_po 5.73 x 88.04 um (5.05 kohm)
     - 95 string units (out_0v6 at 57), 9 fixed R0 units and R0F of 7 units in parallel, trim
       segment k of 16 / 2^k units in parallel (LSB 316 ohm)
     - Equal strips make the PTAT and CTAT gains ratios of neighbours. 5.73 um is the widest fixed
       width, so R_out carries the least poly CD shift. The length sets the CTAT gain R_out / R1,
       and R0F sets the PTAT gain in steps finer than a strip.
   * - R1 half, high_po share
     - res_high_po 1.41 x 1050.6 um, five in series, three strings in parallel (405 kohm)
     - four halves
     - 1.41 um carries the same CD shift per unit of conductance as the generic share; three strings
       give the area for matching.
   * - R1 half, generic share
     - res_generic_po 1.46 x 883.2 um, forty in series (1.21 Mohm)
     - four halves
     - At a share f of 0.25, 1.46 um nulls the poly CD term exactly:
       -0.011 / 5.73 + 0.75 x 0.011 / 1.41 - 0.25 x 0.022 / (1.46 - 0.056) = 0.
   * - Mirror degeneration
     - res_high_po 1.41 x 866.1 um, two a unit (400 kohm)
     - 4 units a leg, 2 for the bias leg
     - 0.2 V at 0.5 uA (see the failure note on code 31).

Each R1 half then has a mismatch sigma of about 0.017 % (0.010 % from the high_po share and 0.013 %
from the generic share), inside the 0.02 % that the plan allows. The generic strips cover about
206,000 um2 in all, 0.8 times the first circuit's 250,000 um2, because the narrow strips that the
null needs at this share are short.

pnp array
---------

Q1 and Q2 are 16 and 128 units of pnp_05v5_W3p40L3p40, each its own instance, drawn as a 12 x 12
array of 3 x 3 blocks with one Q1 unit at the centre of each block and a ring of 52 dummies. The kit
draws each unit's saturation current and its temperature exponent from its own mismatch numbers, so
a unit's V_BE error turns over temperature and leaves a slope at 27 C that no trim at one temperature
removes. Its share of the output's slope falls with the square root of the unit count.

.. list-table:: Slope at 27 C before trim from the pnps alone, sigma over mismatch
   :header-rows: 1

   * - Array
     - pnp share, ppm/C
     - Run
   * - 1 and 8 units
     - 9.5
     - model bench on the former extracted core, kit mismatch terms
   * - 16 and 128 units
     - 2.5 (2.6 on the model)
     - pnp bench on the 30 samples at tt, and the model bench, sign-off run

The plan allows the pnps 4 ppm/C sigma, so that the whole slope spread at a fixed code stays under
5 ppm/C with the resistors' and FETs' share of about 3. Eight and 64 units would leave about 3.5 and
little margin, and the 196 units with their dummies take only 90 x 90 um, so 16 and 128 were drawn.

At the new current density each Q2 unit carries about 8 nA, where the kit's non-ideal base current
raises dV_BE above V_T ln 8 by 0.86, 0.89 and 1.05 mV at -40, 27 and 125 C (pnp bench, tt). Sixteen
times the emitter area lowers V_BE1 by V_T ln 16 and steepens its slope, so R0 and the string were
centred again: nine unit strips and R0F (seven in parallel) in R0, 95 in the string, and a unit strip
of 88.04 um instead of 112.4 um, which keeps the CTAT gain at its former centring relative to the
zero-slope value. The taps sit 36 mV lower, at 0.37 V at ss_cold and 0.20 V at ff_hot. The pair's
tail then has 0.289 V at ss_cold (0.262 V before), and at ff_hot the pair's drains sit 0.108 V below
its sources, about three thermal voltages, in weak inversion.

Share and centring
------------------

The generic share f and the tt slope were chosen from drift runs at the five process combinations:
the three corners and the two crossings (ss with res low, ff with res high). The res corners raise the
generic sheet against the high_po sheet, by 1.32 % at res high and 2.48 % at res low, which lowers the
CTAT gain by f times that. Centring sets the CTAT gain at tt above its zero-slope value, so tt slopes
negative and the res-low combinations positive.

.. list-table:: Box drift after trim, 1.000 V range, ppm/C (drift bench; the netlist of each row is given below)
   :header-rows: 1

   * - f, generic width
     - tt slope
     - tt
     - ss_cold
     - ff_hot
     - ss, res low
     - ff, res high
     - Worst mismatch sample
     - Generic area
   * - 0.40, 2.5 um
     - -10
     - 15.1
     - 11.0
     - 25.6
     - 22.8
     - 10.8
     - not run
     - 395,000 um2
   * - 0.33, 2.5 um
     - +3
     - 9.9
     - 19.1
     - 36.2
     - 30.0
     - 23.8
     - not run
     - 469,000 um2
   * - 0.25, 1.46 um
     - -10
     - 16.1
     - 14.2
     - 18.7
     - 16.9
     - 15.0
     - 35.8, 2 of 30 over 30
     - 206,000 um2
   * - 0.25, 1.46 um, pnp array of 16 and 128 units
     - -9
     - 13.0
     - 12.6
     - 24.5
     - 16.9
     - 8.8
     - 32.2, 1 of 30 over 30
     - 206,000 um2

The first two rows were run on the schematic with the first amplifier, before the matched one, and
are only compared among themselves. The third row is the sign-off run of the one-and-eight-unit
core, and the last row the sign-off run of this version, both on the extracted core. The tt slope
is that of a straight line fitted to the trimmed sweep. A lower share spreads the five combinations less but bows more, so the worst box at
the best centring comes out near 20 ppm/C for every share tried. The 0.25 share was kept because its
spread is smallest (about 25 ppm/C from tt to ff_hot against 37 at 0.4), which lets the tt slope sit
near -10 ppm/C, the value that the mismatch row prefers, while the worst corner stays under 20 ppm/C.
Centring at -1 ppm/C put ff_hot at 31.5 ppm/C when its trim code fell 1.4 mV high, so it was not used.

The pnp array kept the CTAT gain at that centring, but it moves the corners against tt: at a
quadratic slope at 27 C of -1.6 ppm/C at tt, ss_cold sits at +1.2 and ff_hot at +24.3 (the
one-and-eight-unit core: -2.2, +13.0 and +21.5, drift bench on the schematic). ff_hot is therefore
the worst corner at 24.5 ppm/C, and a higher centring, which the mismatch samples would prefer,
would take it toward the limit.

The trim step is 3.2 mV at the default code and half a step of PTAT error leaves up to 5.3 ppm/C,
which is why a corner's figure moves by a few ppm/C with its trim code.
