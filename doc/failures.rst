Design failures
===============

Each note gives what went wrong while the circuit was designed, why, and what was changed. The
figures come from ngspice runs of the circuit as it stood at the time, at the corner named, not from
the committed schematic. The first part covers the first circuit. The second covers the work on
corners and mismatch, and the third the drawn core.

Start-up current into the tap
-----------------------------

The first start-up compared the sense voltage with tap_a through an NMOS whose source sat on tap_a. Its
release current then flowed into the tap for good, and 20 nA on R1/4 moves the output by tens of
millivolts. The comparator now touches tap_a only with a PMOS gate.

Mirror gate at ground at ss, 1.62 V
-----------------------------------

With pfet_01v8 mirror units the amplifier had to pull the mirror gate to 16 mV at ss, -40 C, so its
output stage left saturation and VREF fell by 20 mV at the cold end. The mirror and cascodes are
pfet_01v8_lvt, which puts the gate near 0.6 V there.

Mirror units in triode
----------------------

Units of W/L 0.25 ran with 0.45 V of overdrive and only 0.3 V across them, so the output leg changed
its current with the supply and PSRR stayed near 35 dB. Units of W = L = 8 um run at 0.16 V of
overdrive.

Ground-referenced output stage
------------------------------

An NMOS common-source second stage holds the mirror gate to ground above the dominant pole, so every
leg's Vsg moves with vdd and PSRR at 1 kHz rests on the loop gain alone. The generic poly of R1 adds
about 6.6 pF at each end of each half, which puts the tap poles near 100 kHz, so the loop cannot cross
at the 1 MHz that this path needs. The amplifier now ends in a PMOS common-source stage whose source is
vdd (a symmetric OTA first stage drives it), so the gate follows vdd above the dominant pole, and the
loop crosses near 55 kHz.

Local positive loop through the amplifier bias
----------------------------------------------

The second-stage sink is mirrored from the bias leg, which the mirror gate itself drives. A lower gate
raises the bias current, and the sink then pulls the gate lower still. Above the main loop's crossing
this local loop had a gain above one, which showed as a flat loop gain up to 1 MHz and, without a
filter, as oscillation. The sink's gate is fed through a 4 Mohm, 7 pF filter.

Trim switches and supply rejection
----------------------------------

At ss, -40 C the trim switches had 0.1 V of overdrive, and their gates follow the pins, which are high
at the supply level. R_on then moved with vdd, and PSRR at the default code fell to 28 dB. The switches
are 100 um wide with their bodies on s5 (an isolated p-well), so the body effect is gone.

Amplifier offset
----------------

The kit gives pfet_01v8_lvt 10.9 mV um of threshold mismatch, twice that of pfet_01v8. With a 200 um2
pair and undegenerated mirrors in the symmetric OTA, VREF spread from 880 to 1085 mV over 30 samples.
The pair is now 1600 um2 a side, the NMOS mirrors are degenerated with 150 kohm, and the PMOS mirror is
a strong-inversion stack of L = 40 um.

Starved cascodes
----------------

A cascode bias derived from the bias-leg current goes to vdd minus a threshold while the core is off,
so the cascodes cut legs A and B off while the uncascoded sense leg still conducted. The start-up saw
current and released into a false state. A resistor from the mirror gate to the cascode bias fixed the
start-up but drew a current that rises as the gate falls, a positive feedback that made the loop gain
negative at DC. The cascode bias now comes from a native NMOS follower of the gate, which draws no
current from it, and the sense leg is cascoded like legs A and B.

Operating point at ff, 125 C
----------------------------

ngspice failed gmin and source stepping at ff, 125 C and fell back to a transient operating point with
vref at 0.89 V and no error. The .ac, .noise and loop benches seed the gate and the taps with .nodeset,
and every bench still checks vref against the corner window.

Replica diode wired as an off device
------------------------------------

The start-up's replica PMOS had its gate on its source, so it never conducted and the sense node
floated. The comparator then released as soon as any current flowed. The replica is now diode
connected.

Start-up limit cycle
--------------------

With a comparator that released at once, the start-up and the loop fell into a limit cycle on some
mismatch samples and at ff, -40 C, and the outcome changed with the simulator's time step. Three things
combined: tap_a lags node A by about a microsecond, so a fast pull-down tripped the comparator before
Q1 conducted; the Miller capacitor dragged the amplifier's internal node down with the gate, so after
release the output stage drove the gate back up while the filtered sink was still weak; and the
comparator's diode node held its charge for milliseconds, which left the pull-down half on. Capacitors
added inside the start-up loop made it oscillate with the main loop. The start-up now uses a matched
comparator with a fixed reference current and a gain stage, and it steers a 0.8 pF kick node up or down
at about 18 mV/us, so the release fades in over tens of microseconds and the amplifier takes over
smoothly. Its pull-down sinks two to three times what the amplifier can source.

Corners and mismatch
====================

Output string of the wrong length
---------------------------------

The first set of equal unit strips had 85 units in the output string, 1.7 % more than the first
circuit's R_out. The trim then took 17 mV of PTAT voltage out at tt and left a slope of -74 ppm/C.
Because the string, R0 and the trim are now whole numbers of one unit, the PTAT share is set by the
counts (75 string units, eight fixed R0 units and the default code) and only the CTAT gain by R1's
length.

Large generic share at the res corners
--------------------------------------

With a generic share of 0.4, res low moved the CTAT gain by about 1 % from tt, so the trimmed slopes
at the five process combinations spread over 37 ppm/C (drift bench, schematic). A share of 0.25
spreads them over 25 ppm/C and bows more at tt, and the worst box after centring was about the same.
The lower share was kept because it leaves less slope to add to the mismatch samples' own.

ff_hot noise twice the other corners
------------------------------------

The .noise bench read 5.3 uV/rtHz at ff_hot on the 1.000 V range. The transient start-up that the
bench uses for its operating point left junction charge current in the eight Q2 units' base currents
(141 nA against the true 8.6 nA), and .noise takes each pnp's base shot and 1/f noise from that
current. The small-signal benches now integrate their start-up with gear, and the figure is 2.9
uV/rtHz. No device leaks or sits near its threshold at 125 C.

Wide trim switches
------------------

Wider trim switches cut the share of R0 that moves with the pins, but their gate charge couples the
pin ripple into R0 and Q2's emitter, which sits on about 26 kohm. PSRR at code 31 at ss_cold peaked
near 44 dB at a width of 160 to 240 um and fell to 40 dB at 640 um. The switches stay at 160 um.

Mirror degeneration and code 31
-------------------------------

With 0.25 V of mirror degeneration the mirror units had only 0.13 V across them at ss, 1.62 V, -40 C
and code 31, and PSRR at code 31 stayed at 44.2 dB. At 0.2 V it is 46.0 dB. The default code lost
2 dB (51.8 to 49.9 dB), and the legs match about a fifth worse.

Amplifier: zero on the output pole
----------------------------------

With the larger pair and mirror gates the loop had 35 degrees of margin, because the zero resistor put
its zero on the output pole. The zero now sits near the tap poles.

Amplifier: zero resistor on the Miller node
-------------------------------------------

The zero resistor's substrate capacitance on the first stage's output, integrated by the Miller
capacitor, stopped the mirror gate following vdd and cost 11 dB of PSRR. The resistor now sits on the
output side of the capacitor.

Amplifier: slow mirror poles
----------------------------

The large degenerated NMOS loads put mirror poles near 50 kHz through their gate capacitance to
ground. Each load now has its body on its own source, which puts that capacitance across the
degeneration.

Amplifier: start-up limit cycle at ss_cold
------------------------------------------

About 30 pF of pair wells on the tail and the late PMOS mirror woke the amplifier 80 us after the
supply ramp. The output stage then lifted the gate, and it could source more than the start-up could
pull down. A tail boost that runs only while the pair draws no current, a clamp on the first stage's
output and a current limit on the output stage fixed it.

Amplifier: PSRR at ss_cold
--------------------------

At -40 C the load drains had 0.14 to 0.2 V, so the tail's supply-driven current leaked in as a
differential error and PSRR was 40 dB. Less degeneration in the PMOS mirror (950 to 750 kohm) and in
the loads (670 to 600 kohm) brought it back above 50 dB.

Amplifier: systematic offset at ff_hot
--------------------------------------

An lvt PMOS mirror diode of W/L 4 had only 84 mV across it at 125 C and gave 0.4 mV of systematic
offset. Units of W/L 1 fixed it.

Amplifier: no model bin
-----------------------

A pfet_01v8 of W = 1600 um, L = 4 um has no model bin even with four fingers, because the bin
follows the total width. The pair is four instances of 400 um a side.

Output leg at ff, 1.62 V, 125 C
-------------------------------

The run of every bench at the crossings gave 43.5 dB of PSRR at 1 kHz at ff, res low, 1.62 V, 125 C
on the 1.000 V range and 48.0 dB on the 0.600 V range (extracted core). The output leg has only
0.62 V between vdd and out_1v0 for its degeneration, mirror and cascode. An operating point and a
1 kHz run of that corner on the schematic showed the cascode MCO (one device of W/L 10) at 0.15 V
of V_SD against a V_DSAT of 0.14 V, with g_m/g_ds near 7. Its source therefore followed vdd by only
0.88 V/V, and the mirror units (0.27 V of V_SD against 0.19 V of V_DSAT) turned that into 15 nA/V of
output current.

Moving headroom from the mirror to the cascode does not help, because both sit near their V_DSAT. A
replica drop of 0.4 V instead of 0.45 V gave 43.2 dB (schematic). With the replica strips 15 %
shorter, the cascode had 0.22 V and followed vdd to 0.96 V/V, but the mirror fell to 0.20 V, its
g_ds rose fourfold and PSRR fell to 42.6 dB (schematic, the corner's psrr deck run by ngspice with
the strips edited in its netlist).

Shorter cascodes of the same width, for a larger W/L, lost more to channel-length modulation than
they gained in V_DSAT: 46.0 dB at L = 1 um and 44.5 dB at L = 0.5 um (schematic, same deck).

Each cascode (MCA, MCB, MCO) is now four units of W/L 10, one for each mirror unit, and MCR and
MCSE are four times as wide, so the replica keeps the cascodes' current density and the mirror keeps
its 0.27 V. A single device of W = 80 um would not fit the height of the mirror row. The output
cascode then runs in weak inversion with a V_DSAT of 0.09 V, and PSRR at that corner is 52.0 dB on
the 1.000 V range and 56.4 dB on the 0.600 V range (extracted core, `signoff sim
signoff/bandgap_crossings.toml psrr --corner ff_hot_low_supply --samples 0`). At tt, ss_cold and
ff_hot the extracted core gives at least 49.6 dB of PSRR (46.3 dB at code 31), at least 57.7 degrees
of phase margin and 14.2 to 18.7 ppm/C of drift, and on the schematic PSRR and phase margin moved by
at most 0.4 dB and 1.1 degrees against the former cascodes.

Drawn core
==========

Devices placed nowhere
----------------------

In batch mode Magic's getcell placed nothing after a generated cell had been made, because the box
stayed inside that cell. The script now makes each device once with the kit's generator on a throwaway
instance and places copies of the generated cell by coordinates.

Estimated loads in the LVS
--------------------------

The first LVS failed only on the schematic's eight estimated poly loads, which have no layout
counterpart. Once the core was drawn, its estimated wire and strip loads left the schematic, and the
extraction carries them.

Metal1 spacing at the dummies
-----------------------------

A dummy's top gate via sat 0.09 um from its guard-ring tie (four errors in KLayout's m1.2 and Magic's
met1.2). The tie moved along the ring.

Coupling between the full nodes and between the taps
----------------------------------------------------

Tracks and risers that ran the full width of R1 side by side gave 92 fF between a and b and 111 fF
between the taps. The tracks are now ordered by half, with the vss bus between a and b and the long
tap risers 8 um apart with vss between, which leaves 4 fF and 1 fF.

Off-centre generic halves
-------------------------

Spreading the high_po strips among the generic ones moved the generic centroids of the halves half a
slot apart. The high_po strips now sit on mirrored slot pairs, so the generic halves share one centroid
exactly. With 15 high_po strips a half, the two halves of a leg sit 0.2 (leg A) and 0.7 (leg B) of a
strip pitch apart.

Phase margin on the extracted core
----------------------------------

With the first amplifier, the extracted core gave 39 to 50 degrees of phase margin. The matched and
recompensated amplifier gives 57.9 to 72.3 degrees (loop bench in the sign-off run, extracted core).

Supply symbols as global nets
-----------------------------

The first drawn schematics tied vdd and vss with xschem's supply symbols, which netlist a `.GLOBAL`
line. The netlists then joined the cells' vdd and vss to every node of those names in the deck,
and the sensitivity run's nominal point sat at 1.45 V at -40 C with a dead core. The schematics use
plain net labels for the supplies, and the netlist test fails on any `.GLOBAL` line.

Model of errors and noise
=========================

Noise of the pnps from shot noise alone
---------------------------------------

The model first took the pnps' V_BE noise as collector shot noise, 15 nV/rtHz at Q1's current, and
read 1.87 uV/rtHz at tt against the noise bench's 2.33 (model bench and noise bench at tt, extracted
core). A .noise run of the pnp block at the loop's
currents gives 126 nV/rtHz for Q1 at 1 kHz, mostly the base current's flicker noise. With that block
run the model reads 2.37 uV/rtHz.

Block sweeps that needed gmin stepping
--------------------------------------

With the kit's compatibility mode that signoff sets, the mirror block's gate sweep from the legs'
full current upward, and the amplifier block's input sweep from negative to positive, needed gmin
stepping at some points, and at ss_cold both dynamic and true gmin stepping failed once, which voids
the run, with reltol 1e-6 as with the first setting of gmin at 1e-15. Both sweeps now run downward, from the
legs' off state and from the amplifier's high output, with reltol 1e-5, and converge without a
failed step at the three corners.

Mirror sweep shorter than the loop's range
------------------------------------------

At ff_hot the mirror's legs still carried 1.4 uA at the top of the first gate sweep (vdd - 0.5 V, the
model bench's mirror block on the extracted core), so
the loop's solution fell outside the table and the search had no sign change. The sweep now starts
at vdd - 0.15 V, and the model brackets leg A's current by the mirror table's range.

The pnp array
=============

Slope that no trim at 27 C removes
----------------------------------

With one Q1 unit and eight Q2 units, the 30 mismatch samples swept at a fixed code showed a slope at
27 C that spread by 10.6 ppm/C sigma and did not follow the output's value at 27 C (correlation
0.06), so neither the PTAT trim nor any trim at one temperature could remove it. The kit draws one
mismatch number per pnp unit that scales both the saturation current and its temperature exponent
(xti = 5 (1 + mm_is), 0.22 % sigma a unit), so each unit's V_BE error turns over temperature instead
of being PTAT-shaped. Q1 and Q2 are now 16 and 128 units, each its own instance, in one
common-centroid array, which divides that error by four.

Output low with the array alone
-------------------------------

The core with only the array grown read 944.4 mV at code 16 and trimmed to code 31, the end of the
range (operating and drift benches at tt on the schematic). Sixteen times the emitter area at the same
current lowers V_BE1 by V_T ln 16, about 72 mV, and steepens its fall with temperature, while the CTAT
gain for zero slope stays nearly where it was. R0's fixed part went to nine unit strips and the string
to 95 units (out_0v6 at 57), which raises the PTAT gain by about 13 %, and the unit strip was
shortened to 88.04 um to put the CTAT gain back at the old centring.

PTAT gain between whole strips
------------------------------

The string must be a multiple of five units for the 0.600 V tap, so whole unit strips move the PTAT
gain R_out/R0 in steps of about 1 %, which is 5 mV at the output and more than a trim code. Nine strips in R0 and 95 in the string read 1010.6 mV at code 16 and trimmed to
code 13 (schematic, tt). R0F, seven unit strips in parallel after R0's fixed part, adds a seventh of
a strip and puts the output at 1000.5 mV at code 16. Six in parallel read 999.3 mV, and its trimmed box
at tt was 15.8 ppm/C against 13.1, because the half step of PTAT error left after the trim fell the
other way.

A dummy pnp that the LVS passes
-------------------------------

The planted layout fault of the old array joined a corner dummy's emitter to s5. On the new array
the LVS still matched, because signoff takes a pnp count within 1 % of the schematic's as equal and
129 against 128 units is 0.8 %. The planted LVS fault now joins the dummy to a (17 against 16 Q1
units), which the LVS catches, and make counts the units of each emitter net in the extraction
against the schematic, which catches the dummy on s5. The tool's tolerance is listed as open.

Benches
=======

Two operating points in one loop gain
-------------------------------------

The loop bench took the voltage injection's .ac at the operating point of the optran start-up, then
reset the circuit to switch to current injection. The reset dropped the optran setting, so the
second .ac took its operating point from gmin stepping (dynamic gmin stepping failed on the extracted
core and true gmin stepping completed), and the Middlebrook combination mixed two operating points
of which only the first was checked against the vref window. The bench now switches to current
injection by the probe sources' ac values alone, so both runs start from the same optran start-up.
The phase margin moved by 0.4 to 1.5 degrees at the three corners (loop bench, extracted core).
