# dualrange_bandgap datasheet

dualrange_bandgap is a curvature-corrected, current-mode (Banba) bandgap reference in SKY130. It
gives you a trimmed 1.000 V or 0.600 V on one unbuffered pin, chosen by the `range` pin, from a 1.62
to 1.98 V supply over -40 to 125 °C, and draws about 11 µA. The output is meant for the input of an
ADC reference buffer, a 10 pF load with no DC current.

The PTAT current is set by R0, which the five trim pins adjust in 31 binary steps that average
3.3 mV at 1.000 V. You trim the part once, at 27 °C on the 1.000 V range, and the same code serves
both ranges. The CTAT resistors combine two poly kinds with different temperature coefficients. This
cancels most of the bow of V_BE and keeps the trimmed drift under 30 ppm/°C at every corner.

## Block diagram

```
              +------------ gate <-------------+------------------+
              v                                |                  |
     +-----------------+  tap_b -> inp  +-----+--------+   +-----+----------+
     | bandgap_core    |--------------->| bandgap_amp  |   | bandgap_startup|
     | mirror legs,    |  tap_a -> inn  | OTA input,   |   | pulls gate low |
     | cascodes        |--------------->| then a PMOS  |   | until Q1 takes |
     | Q1 16, Q2 128   |-- bias ------->| CS on vdd    |   | its share      |
     | R1A, R1B split  |                +--------------+   |                |
     | R0 + trim       |-- sense ----------------------->|                |
     |                 |-- tap_a ----------------------->|                |
     | output string   |                                  +----------------+
     |                 | s0..s5    +--------------+
     |                 |---------->| bandgap_trim |<-- trim4..trim0
     |                 |           +--------------+
     |                 | out_1v0, out_0v6   +---------------+
     |                 |------------------->| bandgap_range |--> vref (10 pF)
     +-----------------+                    +-------^-------+
                                                    range
```

The amplifier holds the midpoints of the two CTAT resistors equal, so the mirror carries
ΔV_BE/R0 plus V_BE/R1 in every leg. The output leg copies that current into a resistor string with
taps at 1.000 V and 0.600 V, and the range cell connects one tap to `vref` through a transmission
gate. The start-up cell holds the mirror gate low after power-up until Q1 conducts. Every cell also
connects to vdd and vss. Q1 and Q2 are 16 and 128 pnp units in one 14 x 14 common-centroid array
with a ring of 52 dummies. Each unit's V_BE mismatch turns over temperature and leaves a slope that
no trim at 27 °C removes, and the unit count keeps that slope small. The core is drawn in Magic and
occupies 1,296 x 1,233 µm (1.60 mm²).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and pnp collectors |
| vref | output | 1.000 V with range low, 0.600 V with range high, unbuffered |
| range | input | selects the 0.600 V tap when high |
| trim4..trim0 | input | binary trim code with trim4 as the most significant bit. A higher code gives a higher vref. The default code is 16 (10000) |

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 °C |
| Load on vref | 10 pF, no DC load |
| Pin levels | static CMOS, high at vdd and low at vss |
| Supply ramp from 0 V | 10 µs and 1 ms, the two ramps simulated |

The trim pins must be held static while the reference runs. The benches drive each pin through
1 kΩ from the supply node or ground, so every figure below already includes the supply ripple that a
high trim pin carries. You can switch `range` while the reference runs.

## Electrical characteristics

Unless a condition says otherwise, the code is the default code 16 and the load is 10 pF. Typical is
the tt corner (1.8 V, 27 °C). Minimum and maximum are taken over the three corners tt, ss_cold (ss,
resistors and capacitors high, 1.62 V, -40 °C) and ff_hot (ff, resistors and capacitors low, 1.98 V,
125 °C), and also over the 30 mismatch samples at tt where the condition names them. Where a row
gives two ranges, the first line is the 1.000 V range.

The Source column names the run that made the figure:

| Source | Run |
|---|---|
| S | the sign-off run of this version (`.ci/run` on a clean clone, which runs `make check`), configuration `signoff/bandgap.toml` |
| X | the crossed corners of `signoff/bandgap_crossings.toml` in the same sign-off run |
| M | the model of errors and noise, solved by the model bench from block runs of the same netlist at the same corner, in the same sign-off run |

Every run simulates the core from Magic's C-only extraction of its layout and the amplifier,
start-up, trim and range cells from their schematics. signoff's own table calls these figures "on
the schematic", because the configuration is of kind models. The row marked "strips" runs on the
extraction with each generic poly strip's substrate capacitance added. Rows marked M are the
model's predictions, which the section on the model sets beside the transistors' figures.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Output before trim, 1.000 V range | default code | 997.4 | 1000.5 | 1000.5 | mV | 970 to 1030, 990 to 1010 at tt | S, extracted core |
| Output before trim, 0.600 V range | default code | 598.4 | 600.3 | 600.3 | mV | 582 to 618, 594 to 606 at tt | S, extracted core |
| Output sigma before trim, 1.000 V range | 30 samples at tt, 27 °C | | 2.67 | | mV | at most 15 | S, extracted core |
| Output sigma before trim, 1.000 V range | tt, 27 °C, kit mismatch coefficients | | 3.12 | | mV | | M |
| Output at code 0, 1.000 V range | 27 °C | 949.3 | 952.5 | 952.5 | mV | | S, extracted core |
| Output at code 31, 1.000 V range | 27 °C | 1051.2 | 1054.5 | 1054.5 | mV | | S, extracted core |
| Step between adjacent codes | 27 °C, 1.000 V range, all 32 codes | 2.67 | | 3.91 | mV | 0.5 to 5.0 | S, extracted core |
| Error after trim, 1.000 V range | 27 °C, three corners and 30 samples | -1.69 | 0.54 | 1.62 | mV | -2.5 to 2.5 | S, extracted core |
| Error after trim, 0.600 V range | 27 °C, 1.000 V code, 30 samples | -1.01 | 0.32 | 0.93 | mV | -2.5 to 2.5 | S, extracted core |
| Drift, 1.000 V range | box, -40 to 125 °C, after trim | 12.6 | 13.0 | 24.5 | ppm/°C | at most 30, 12 at tt (stretch) | S, extracted core |
| Drift, 0.600 V range | box, -40 to 125 °C, after trim | 12.7 | 13.1 | 24.4 | ppm/°C | at most 30, 12 at tt (stretch) | S, extracted core |
| Drift, both ranges | box, after trim on the model | 12.5 | 12.7 | 24.4 | ppm/°C | | M |
| Drift at the crossed corners | ss with resistors low, ff with resistors high | 8.8<br>8.9 | | 16.9<br>16.9 | ppm/°C | at most 30 | X, extracted core |
| Drift, 1.000 V range | 30 samples at tt, after trim | 8.9 | 15.9 (mean) | 32.2 | ppm/°C | at most 30 (out of reach) | S, extracted core |
| Slope at 27 °C before trim, sigma | default code, 1.000 V range, 30 samples at tt | | 4.62 | | ppm/°C | at most 5 | S, extracted core |
| Slope at 27 °C before trim, sigma | tt, kit mismatch coefficients | | 4.78 | | ppm/°C | | M |
| Slope at 27 °C from the pnp array alone, sigma | through the core's gains, 30 samples at tt | | 2.51 | | ppm/°C | at most 4 | S, extracted core |
| Slope at 27 °C from the pnp array alone, sigma | tt, kit mismatch coefficients | | 2.60 | | ppm/°C | | M |
| Supply current | 1.8 V, 27 °C, tt, either range | | 11.32 | | µA | at most 18 | S, extracted core |
| PSRR at 1 kHz | default code | 48.4<br>52.8 | 57.3<br>61.8 | 57.7<br>62.1 | dB | at least 45 | S, extracted core |
| PSRR at 1 kHz | code 31 | 46.5<br>50.9 | 52.1<br>56.4 | 52.1<br>56.4 | dB | at least 45 | S, extracted core |
| PSRR at 1 kHz | ff, resistors low, 1.62 V, 125 °C | 50.9<br>55.4 | | | dB | at least 45 | X, extracted core |
| Phase margin | both ranges | 80.6<br>80.5 | 80.6<br>80.5 | 88.0<br>84.2 | ° | at least 50 | S, extracted core |
| Phase margin | 30 samples at tt, both ranges | 75.9 | | 88.1 | ° | at least 50 | S, extracted core |
| Phase margin | strips, both ranges | 79.4<br>79.8 | 79.4<br>81.7 | 86.9<br>88.0 | ° | at least 50 | S, strips |
| Start-up to 1 % of final | 10 µs supply ramp, time after the ramp's end | 74.8<br>71.3 | 89.6<br>84.8 | 155.5<br>152.1 | µs | at most 200 | S, extracted core |
| Start-up to 1 % of final | 1 ms supply ramp | 0 | 0 | 0 | µs | at most 200 | S, extracted core |
| Start-up to 1 % of final | 30 samples at tt, both ramps and ranges | 0 | | 93.3 | µs | at most 200 | S, extracted core |
| Output noise density at 1 kHz | default code | 2.27<br>1.37 | 2.38<br>1.42 | 2.62<br>1.73 | µV/√Hz | at most 1.0 (stretch) | S, extracted core |
| Output noise density at 1 kHz | default code, estimated from .noise of the blocks | 2.24<br>1.34 | 2.32<br>1.39 | 2.52<br>1.51 | µV/√Hz | | M |
| Untrimmed output, model against transistors | -40, 27 and 125 °C, both ranges | | 0.063 | 0.066 | mV | at most 1.5 | M and S |

The trim at tt chooses the default code, so the typical errors after trim are those of the
untrimmed output at tt. The trim at ss_cold chooses the default code as well and leaves -0.56 mV,
and the trim at ff_hot chooses code 17 and leaves 0.49 mV. A start-up time of 0 means that the
output was inside its final 1 % band when the 1 ms ramp ended.

The phase margins come from an operating point that optran reaches, which moved the margin at tt
between 73.4 and 81.0° on the schematic with the order of the netlist's lines, so they can read
several degrees high.

The slope at 27 °C before trim differs from part to part by 4.62 ppm/°C sigma, and the pnp array
alone accounts for 2.51 ppm/°C of it. The trim sets only the output at 27 °C, so a part trimmed once
keeps this slope, on top of the slope that the PTAT trim adds when it corrects an error that is not
PTAT-shaped.

Note that vref overshoots during start-up. In run S it peaked at 1.51 V on the 1.000 V range and at
0.90 V on the 0.600 V range after a 10 µs ramp at tt, at 1.56 V on the 1.000 V range on the worst of
the 30 samples at tt, and at 1.14 V after a 1 ms ramp at ss_cold. The peak depends on the supply and
the temperature and is higher than these levels elsewhere in the operating range. vref is taken from
the output string, which the PMOS output mirror feeds from vdd, so it cannot rise above vdd, and a
circuit on vref must withstand vdd at power-up.

## Trim procedure

Trim every part once, at 27 °C, with range low (1.000 V range), the 10 pF load and no DC load. The
search is the one that the trim bench runs, and it measures at most seven codes. In the benches each
code is measured 300 µs after a fresh start-up from a 10 µs supply ramp. A code change on a running
part was not simulated, so restart the reference, or wait at least as long, before you read vref.

1. Write the codes that you have measured into a text file, one `code vref_volts` pair a line. Lines
   that start with `#` are comments. An empty file is a valid start.
2. Run `python3 -m bandgap.trim FILE`. When the search needs a code that the file lacks, the command
   exits with status 3 and prints one `next = CODE (trim4..trim0 = LEVELS)` line for each code to
   measure. Measure those codes, add them to the file and run the command again.
3. When the file holds every code that the search needs, the command exits with status 0 and prints
   the code, its pin levels, the measured vref and the error against 1.000 V.
4. Program that code. It serves the 0.600 V range as well.

The first call on an empty file asks for codes 0 and 31, because the search checks both ends before
it bisects. You can also measure all 32 codes at once and give the command the whole file. For
example, on the trim curve of run S at tt:

```
$ python3 -m bandgap.trim trim_curve.txt
read 32 codes from trim_curve.txt
code = 16
trim4..trim0 = 10000
vref_v = 1.000542
error_mv = +0.542
```

The command exits with status 1 and names the file and line when a line is not a code from 0 to 31
and a finite voltage, when a code repeats, when vref does not rise with code anywhere in the file, or
when the file can't be read. A response that does not rise means that the part or the measurement is
faulty, and the part must not be trimmed.

To check the drift of a trimmed part, measure vref with its code from -40 to 125 °C in steps of at
most 5 °C, write one `temperature_c vref_volts` pair a line, and run `python3 -m bandgap.drift
FILE`. It prints the box-method drift in ppm/°C (the spread of vref over the sweep, divided by vref
at 27 °C and by 165 °C) and the lowest and highest vref with their temperatures. The command exits
with status 1 when the sweep starts above -40 °C or ends below 125 °C, has a step wider than 5 °C or
a temperature that does not rise, or repeats a voltage at two adjacent points, because a stalled
measurement can hide the true extreme.

## Curves

The curves come from run S at the three corners, without mismatch samples. `make plots` draws them
again from the last full sign-off run, and `make plots PLOT_RUN=FOLDER` from another out folder. In
the PSRR and noise plots, solid lines are the 1.000 V range and dashed lines the 0.600 V range.

![Output after trim against temperature](drift.png)

The output after the trim at 27 °C, from -40 to 125 °C on both ranges.

![Output before trim against trim code](trim.png)

The untrimmed output at 27 °C for every trim code on the 1.000 V range. The steps grow with code,
because vref follows 1/R0.

![PSRR against frequency](psrr.png)

Supply rejection at the default code.

![Loop gain and phase](loop.png)

Loop gain at the amplifier output, by double injection, on the 1.000 V range. The phase margin is
180° plus the phase where the gain crosses 0 dB.

![Start-up](startup.png)

Start-up after a 10 µs supply ramp through 10 Ω. The dotted lines are vdd.

![Output noise density](noise.png)

Output noise density at the default code.

![Layout of the core](layout.png)

The drawn core.

## Model against transistors

A Python model of errors and noise predicts the output from block runs of the same netlist at each
corner: Q1's 16 units against Q2's 128 units, every resistor strip, R0 with its trim switches, the
mirror with its drains at the loop's voltages and the amplifier at the loop's gate voltage. It takes
each drawn term of the kit's pnp mismatch per unit. It solves the loop's equations,
VREF = m_out I_A R_out with I_A = I_Q1 + V_BE1 / R1A and leg B's current set by dV_BE across R0,
with the amplifier's offset at the taps. The model bench runs it at every corner of run S and starts
the whole reference up beside it. The mismatch predictions use the kit's mismatch coefficients at
tt.

| Quantity | Corner | Model | Transistors |
|---|---|---|---|
| Untrimmed output, largest difference at -40, 27 and 125 °C, both ranges (mV) | tt / ss_cold / ff_hot | 0.063 / 0.066 / 0.062 | |
| dV_BE above V_T ln 8 at 27 °C (mV) | tt / ss_cold / ff_hot | 0.89 / 1.01 / 0.77 | |
| Amplifier offset at the taps (µV) | tt / ss_cold / ff_hot | 112 / 82 / 229 | |
| Trim step at the default code, 27 °C (mV) | tt / ss_cold / ff_hot | 3.27 / 3.24 / 3.27 | 3.23 / 3.21 / 3.24 |
| Trim code | tt / ss_cold / ff_hot | 16 / 16 / 17 | 16 / 16 / 17 |
| Drift after trim, 1.000 V range (ppm/°C) | tt / ss_cold / ff_hot | 12.65 / 12.45 / 24.42 | 13.05 / 12.64 / 24.45 |
| Drift after trim, 0.600 V range (ppm/°C) | tt / ss_cold / ff_hot | 12.65 / 12.45 / 24.42 | 13.06 / 12.66 / 24.44 |
| Noise at 1 kHz, 1.000 V range (µV/√Hz) | tt / ss_cold / ff_hot | 2.32 / 2.24 / 2.52 | 2.38 / 2.27 / 2.62 |
| Noise at 1 kHz, 0.600 V range (µV/√Hz) | tt / ss_cold / ff_hot | 1.39 / 1.34 / 1.51 | 1.42 / 1.37 / 1.73 |
| Slope at 27 °C before trim, default code (ppm/°C) | tt / ss_cold / ff_hot | 0.12 / 2.26 / 16.95 | |
| Slope at 27 °C before trim, sigma (ppm/°C) | tt | 4.78 | 4.62 over 30 samples (slope bench) |
| Slope at 27 °C from the pnps alone, sigma (ppm/°C) | tt | 2.60 | 2.51 over 30 samples (pnp bench) |
| Spread before trim, sigma (mV) | tt | 3.12 | 2.67 over 30 samples |
| Flat, CTAT-shaped and PTAT-shaped parts of the spread, sigma (mV) | tt | 2.24, 1.32, 0.51 | |
| pnp part of the spread, sigma (mV) | tt | 0.19 | |
| Slope after trim that each part leaves, flat, CTAT-shaped, PTAT-shaped and pnp, sigma (ppm/°C) | tt | 7.4, 8.9, 0, 2.8 | |
| Drift after trim under mismatch, mean (ppm/°C) | tt | 17.3 over 4000 draws | 15.9 over 30 samples |
| Parts above 30 ppm/°C after trim | tt | 6.15 % of 4000 draws | 1 of 30 samples (3.3 %) |

The model's noise is an estimate from `.noise` of the blocks (the amplifier referred to its input,
each mirror leg and the pnps' V_BE) and the strips' thermal noise, taken through the loop's gains at
DC. A 30-sample sigma carries about 13 % of statistical error, so the spread before trim, 14 % below
the model, agrees within about that, and the two slope spreads within 4 %. At ff_hot the noise bench
reads 14 % above the model on the 0.600 V range because of its optran operating point, which also
moved the other noise figures by up to 5.5 % on the schematic with the order of the netlist's lines.

## Open items

These items of the project's pending list are still open.

| Item | Best figure | Limit | Reason |
|---|---|---|---|
| Drift on the 30 samples at tt, 1.000 V range | 32.2 ppm/°C worst (sample 7), 1 of 30 samples above the limit | at most 30 ppm/°C | Out of reach with this core's area after four recorded attempts. With the pnp array the slope at 27 °C before trim spreads by 4.62 ppm/°C sigma, and what is left comes from the one-point PTAT trim, which turns any error that is not PTAT-shaped into slope. The model puts the flat part of the untrimmed spread at 2.24 mV sigma and the CTAT-shaped part (R1's halves) at 1.32 mV, which leave 7.4 and 8.9 ppm/°C of slope sigma after the trim, against 2.8 ppm/°C from the pnps. The typical slope is centred so that ff_hot stays under 30 ppm/°C (24.5 ppm/°C in run S). The model expects 6.15 % of parts above 30 ppm/°C. |
| Core netlist with the generic strips' capacitance | phase margin 79.4° worst on that netlist | at least 50° | signoff does not accept the project's netlist, which adds each generic strip's substrate capacitance, as the core's extraction, because its LVS counts the added capacitors as devices. Every row runs on Magic's extraction, and the strips row of the phase margin stands in. |
| pnp count in the core's LVS | 129 Q2 units drawn against 128 match, in a run of the core's configuration on a copy with a corner dummy joined to Q2's emitter net | an exact count | signoff's LVS takes a pnp count within 1 % of the schematic's as equal, so such a dummy goes unnoticed by the LVS. The build counts the units of each emitter net in every extraction of the core against the schematic and fails on a difference, and a unit test checks that this count catches such a dummy. |

Two stretch goals are missed, and they gate nothing. The drift at tt is 13.0 ppm/°C on the 1.000 V
range and 13.1 ppm/°C on the 0.600 V range against 12 ppm/°C, and the output noise at 1 kHz is
2.62 µV/√Hz worst against 1.0 µV/√Hz.
