# dualrange_bandgap datasheet

dualrange_bandgap is a curvature-corrected, current-mode (Banba) bandgap reference in SKY130. It
gives you a trimmed 1.000 V or 0.600 V on one unbuffered pin, chosen by the `range` pin, from a 1.62
to 1.98 V supply over -40 to 125 °C, and draws about 11 µA. The output is meant for the input of an
ADC reference buffer, a 10 pF load with no DC current.

The PTAT current is set by R0, which the five trim pins adjust in 31 binary steps that average
3.3 mV at 1.000 V. You trim the part once, at 27 °C on the 1.000 V range, and the same code serves
both ranges. The CTAT resistors combine two poly kinds with different temperature coefficients. This
cancels most of the bow of V_BE and keeps the trimmed drift under 30 ppm/°C.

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
connects to vdd and vss. The core is drawn in Magic and occupies 1,296 x 1,257 µm (1.63 mm²).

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
| Output before trim, 1.000 V range | default code | 995.3 | 999.4 | 999.4 | mV | 970 to 1030, 990 to 1010 at tt | S, extracted core |
| Output before trim, 0.600 V range | default code | 597.2 | 599.7 | 599.7 | mV | 582 to 618, 594 to 606 at tt | S, extracted core |
| Output sigma before trim, 1.000 V range | 30 samples at tt, 27 °C | | 2.53 | | mV | at most 15 | S, extracted core |
| Output sigma before trim, 1.000 V range | tt, 27 °C, kit mismatch coefficients | | 3.01 | | mV | | M |
| Output at code 0, 1.000 V range | 27 °C | 948.3 | 951.5 | 951.5 | mV | | S, extracted core |
| Output at code 31, 1.000 V range | 27 °C | 1051.5 | 1054.6 | 1054.6 | mV | | S, extracted core |
| Step between adjacent codes | 27 °C, 1.000 V range, all 32 codes | 2.65 | | 4.03 | mV | 0.5 to 5.0 | S, extracted core |
| Error after trim, 1.000 V range | 27 °C, three corners and 30 samples | -1.63 | -0.57 | 1.72 | mV | -2.5 to 2.5 | S, extracted core |
| Error after trim, 0.600 V range | 27 °C, 1.000 V code, 30 samples | -0.97 | -0.35 | 1.08 | mV | -2.5 to 2.5 | S, extracted core |
| Drift, 1.000 V range | box, -40 to 125 °C, after trim | 14.2 | 16.1 | 18.7 | ppm/°C | at most 30, 12 at tt (stretch) | S, extracted core |
| Drift, 0.600 V range | box, -40 to 125 °C, after trim | 14.2 | 16.1 | 18.7 | ppm/°C | at most 30, 12 at tt (stretch) | S, extracted core |
| Drift, both ranges | box, after trim on the model | 14.3 | 16.0 | 19.0 | ppm/°C | | M |
| Drift at the crossed corners, both ranges | ss with resistors low, ff with resistors high | 15.0 | | 16.9 | ppm/°C | at most 30 | X, extracted core |
| Drift, 1.000 V range | 30 samples at tt, after trim | 10.6 | 17.5 (mean) | 35.8 | ppm/°C | at most 30 (out of reach) | S, extracted core |
| Supply current | 1.8 V, 27 °C, tt, either range | | 11.25 | | µA | at most 18 | S, extracted core |
| PSRR at 1 kHz | default code | 49.6<br>54.0 | 58.0<br>62.5 | 58.8<br>63.2 | dB | at least 45 | S, extracted core |
| PSRR at 1 kHz | code 31 | 46.3<br>50.7 | 51.8<br>56.2 | 52.3<br>56.8 | dB | at least 45 | S, extracted core |
| PSRR at 1 kHz | ff, resistors low, 1.62 V, 125 °C | 52.0<br>56.4 | | | dB | at least 45 | X, extracted core |
| Phase margin | both ranges | 57.8<br>57.8 | 65.3<br>65.2 | 72.0<br>72.0 | ° | at least 50 | S, extracted core |
| Phase margin | 30 samples at tt, both ranges | 64.5 | | 71.1 | ° | at least 50 | S, extracted core |
| Phase margin | strips, both ranges | 68.9<br>68.3 | 72.2<br>72.1 | 72.3<br>72.3 | ° | at least 50 | S, strips |
| Start-up to 1 % of final | 10 µs supply ramp, time after the ramp's end | 69.8<br>70.4 | 92.9<br>88.0 | 158.9<br>154.5 | µs | at most 200 | S, extracted core |
| Start-up to 1 % of final | 1 ms supply ramp | 0 | 0 | 0 | µs | at most 200 | S, extracted core |
| Start-up to 1 % of final | 30 samples at tt, both ramps and ranges | 0 | | 97.6 | µs | at most 200 | S, extracted core |
| Output noise density at 1 kHz | default code | 2.25<br>1.35 | 2.33<br>1.41 | 2.46<br>1.50 | µV/√Hz | at most 1.0 (stretch) | S, extracted core |
| Output noise density at 1 kHz | default code, estimated from .noise of the blocks | 2.29<br>1.37 | 2.37<br>1.42 | 2.50<br>1.50 | µV/√Hz | | M |
| Untrimmed output, model against transistors | -40, 27 and 125 °C, both ranges | | 0.053 | 0.070 | mV | at most 1.5 | M and S |

The trim at tt chooses the default code, so the typical errors after trim are those of the
untrimmed output at tt. The trims at ss_cold and ff_hot choose code 17 and leave 0.97 mV and
-0.47 mV. A start-up time of 0 means that the output was inside its final 1 % band when the 1 ms
ramp ended.

Note that vref overshoots during start-up. In run S it peaked at 1.52 V on the 1.000 V range and at
0.90 V on the 0.600 V range after a 10 µs ramp at tt, and at 1.17 V after a 1 ms ramp at ss_cold. A
circuit on vref must withstand these levels at power-up.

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
vref_v = 0.999430
error_mv = -0.570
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
corner: Q1 against the eight Q2 units, every resistor strip, R0 with its trim switches, the mirror
with its drains at the loop's voltages and the amplifier at the loop's gate voltage. It solves the
loop's equations, VREF = m_out I_A R_out with I_A = I_Q1 + V_BE1 / R1A and leg B's current set by
dV_BE across R0, with the amplifier's offset at the taps. The model bench runs it at every corner of
run S and starts the whole reference up beside it. The mismatch predictions use the kit's mismatch
coefficients at tt.

| Quantity | Corner | Model | Transistors |
|---|---|---|---|
| Untrimmed output, largest difference at -40, 27 and 125 °C, both ranges (mV) | tt / ss_cold / ff_hot | 0.053 / 0.044 / 0.070 | |
| dV_BE above V_T ln 8 at 27 °C (mV) | tt / ss_cold / ff_hot | 0.64 / 0.67 / 0.62 | |
| Amplifier offset at the taps (µV) | tt / ss_cold / ff_hot | 117 / 86 / 206 | |
| Trim step at the default code, 27 °C (mV) | tt / ss_cold / ff_hot | 3.31 / 3.28 / 3.32 | 3.28 / 3.25 / 3.29 |
| Trim code | tt / ss_cold / ff_hot | 16 / 17 / 17 | 16 / 17 / 17 |
| Drift after trim, both ranges (ppm/°C) | tt / ss_cold / ff_hot | 16.0 / 14.3 / 19.0 | 16.1 / 14.2 / 18.7 |
| Noise at 1 kHz, 1.000 V range (µV/√Hz) | tt / ss_cold / ff_hot | 2.37 / 2.29 / 2.50 | 2.33 / 2.25 / 2.46 |
| Noise at 1 kHz, 0.600 V range (µV/√Hz) | tt / ss_cold / ff_hot | 1.42 / 1.37 / 1.50 | 1.41 / 1.35 / 1.50 |
| Spread before trim, sigma (mV) | tt | 3.01 | 2.53 over 30 samples |
| Flat, CTAT-shaped and PTAT-shaped parts of the spread, sigma (mV) | tt | 2.41, 1.23, 0.39 | |
| Slope after trim that each part leaves, sigma (ppm/°C) | tt | 8.0, 7.5, 0 | |
| Drift after trim under mismatch, mean (ppm/°C) | tt | 17.8 over 4000 draws | 17.5 over 30 samples |
| Parts above 30 ppm/°C after trim | tt | 3.4 % | 2 of 30 |

The model's noise is an estimate from `.noise` of the blocks (the amplifier referred to its input,
each mirror leg and the pnps' V_BE) and the strips' thermal noise, taken through the loop's gains at
DC. A 30-sample sigma carries about 13 % of statistical error, so the spread before trim agrees
within that.

## Open items

These items of the project's pending list are still open.

| Item | Best figure | Limit | Reason |
|---|---|---|---|
| Drift on the 30 samples at tt, 1.000 V range | 35.8 ppm/°C worst (sample 14), 2 of 30 samples above the limit | at most 30 ppm/°C | Out of reach with this core's area after three recorded attempts. The one-point PTAT trim turns any error that is not PTAT-shaped into slope. The model puts the flat part of the untrimmed spread at 2.4 mV sigma and the CTAT-shaped part (R1's halves) at 1.2 mV, which leave 8.0 and 7.5 ppm/°C of slope sigma, around a typical slope centred at -10 ppm/°C so that the process combinations stay under 20 ppm/°C. It expects 3.4 % of parts above 30 ppm/°C. |
| Core netlist with the generic strips' capacitance | phase margin 68.3° worst on that netlist | at least 50° | signoff does not accept the project's netlist, which adds each generic strip's substrate capacitance, as the core's extraction, because its LVS counts the added capacitors as devices. Every row runs on Magic's extraction, and the strips row of the phase margin stands in. |

Two stretch goals are missed, and they gate nothing. The drift at tt is 16.1 ppm/°C against
12 ppm/°C, and the output noise at 1 kHz is 2.46 µV/√Hz worst against 1.0 µV/√Hz.
