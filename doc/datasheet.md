# dualrange_bandgap datasheet (draft)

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
     | Q1, Q2 (8)      |-- bias ------->| CS on vdd    |   | its share      |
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
connects to vdd and vss. The core is drawn in Magic and occupies 1.56 mm².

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
| S | the last full sign-off run (`make check`) of `signoff/bandgap.toml`, the same run as the Results section of the project overview |
| X | the crossed corners of `signoff/bandgap_crossings.toml` in the same sign-off run |
| T | `signoff sim signoff/bandgap.toml drift trim_curve psrr loop startup noise --corner tt,ss_cold,ff_hot --samples 0` on the same circuit. It repeats every figure of S that it covers, and it adds the trim curve bench, which is newer than the sign-off run |

Every run simulates the core from Magic's C-only extraction of its layout and the amplifier,
start-up, trim and range cells from their schematics. signoff's own table calls these figures "on
the schematic", because the configuration is of kind models. The row marked "strips" runs on the
extraction with each generic poly strip's substrate capacitance added. No figure comes from a model.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Output before trim, 1.000 V range | default code | 995.3 | 999.4 | 999.4 | mV | 970 to 1030, 990 to 1010 at tt | S, extracted core |
| Output before trim, 0.600 V range | default code | 597.2 | 599.6 | 599.6 | mV | 582 to 618, 594 to 606 at tt | S, extracted core |
| Output sigma before trim, 1.000 V range | 30 samples at tt, 27 °C | | 3.04 | | mV | at most 15 | S, extracted core |
| Output at code 0, 1.000 V range | 27 °C | 948.3 | 951.5 | 951.5 | mV | | T, extracted core |
| Output at code 31, 1.000 V range | 27 °C | 1051.5 | 1054.6 | 1054.6 | mV | | T, extracted core |
| Step between adjacent codes | 27 °C, 1.000 V range, all 32 codes | 2.64 | | 4.03 | mV | 0.5 to 5.0 | T, extracted core |
| Error after trim, 1.000 V range | 27 °C, three corners and 30 samples | -1.65 | -0.59 | 1.69 | mV | -2.5 to 2.5 | S, extracted core |
| Error after trim, 0.600 V range | 27 °C, 1.000 V code, 30 samples | -1.01 | -0.36 | 1.12 | mV | -2.5 to 2.5 | S, extracted core |
| Drift, 1.000 V range | box, -40 to 125 °C, after trim | 14.0 | 16.2 | 18.7 | ppm/°C | at most 30, 12 at tt (stretch) | S, extracted core |
| Drift, 0.600 V range | box, -40 to 125 °C, after trim | 14.0 | 16.2 | 18.7 | ppm/°C | at most 30, 12 at tt (stretch) | S, extracted core |
| Drift at the crossed corners, both ranges | ss with resistors low, ff with resistors high | 15.0 | | 16.4 | ppm/°C | at most 30 | X, extracted core |
| Drift, 1.000 V range | 30 samples at tt, after trim | 11.3 | | 41.7 | ppm/°C | at most 30 (open) | S, extracted core |
| Supply current | 1.8 V, 27 °C, tt, either range | | 11.26 | | µA | at most 18 | S, extracted core |
| PSRR at 1 kHz | default code | 49.9<br>54.4 | 58.3<br>62.7 | 59.1<br>63.3 | dB | at least 45 | S, extracted core |
| PSRR at 1 kHz | code 31 | 46.1<br>50.6 | 51.9<br>56.2 | 52.5<br>56.9 | dB | at least 45 | S, extracted core |
| PSRR at 1 kHz | ff, resistors low, 1.62 V, 125 °C | 43.5<br>48.0 | | | dB | at least 45 (open) | X, extracted core |
| Phase margin | both ranges | 57.9<br>57.9 | 65.5<br>65.4 | 72.3<br>72.0 | ° | at least 50 | S, extracted core |
| Phase margin | 30 samples at tt, both ranges | 64.3 | | 70.3 | ° | at least 50 | S, extracted core |
| Phase margin | strips, both ranges | 70.9<br>68.7 | 74.4<br>72.0 | 74.4<br>75.2 | ° | at least 50 | S, strips |
| Start-up to 1 % of final | 10 µs supply ramp, time after the ramp's end | 70.3<br>70.7 | 86.0<br>85.9 | 152.1<br>148.3 | µs | at most 200 | S, extracted core |
| Start-up to 1 % of final | 1 ms supply ramp | 0 | 0 | 0 | µs | at most 200 | S, extracted core |
| Start-up to 1 % of final | 30 samples at tt, both ramps and ranges | 0 | | 96.6 | µs | at most 200 | S, extracted core |
| Output noise density at 1 kHz | default code | 2.25<br>1.35 | 2.33<br>1.40 | 2.52<br>1.48 | µV/√Hz | at most 1.0 (stretch) | S, extracted core |

The trim at tt chooses the default code, so the typical errors after trim are those of the
untrimmed output at tt. The trims at ss_cold and ff_hot choose code 17 and leave 0.90 mV and
-0.48 mV. A start-up time of 0 means that the output was inside its final 1 % band when the 1 ms
ramp ended.

Note that vref overshoots during start-up. In run T it peaked at 1.42 V on the 1.000 V range and at
0.86 V on the 0.600 V range after a 10 µs ramp at tt, and at 1.16 V after a 1 ms ramp at ss_cold. A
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
example, on the trim curve of the tt run (T):

```
$ python3 -m bandgap.trim trim_curve.txt
read 32 codes from trim_curve.txt
code = 16
trim4..trim0 = 10000
vref_v = 0.999411
error_mv = -0.589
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

The curves come from run T at the three corners, without mismatch samples. `make plots` draws them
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

## Open items

These items of the project's pending list are still open.

| Item | Best figure | Limit | Reason |
|---|---|---|---|
| Drift on the 30 samples at tt, 1.000 V range | 41.7 ppm/°C worst (sample 22), 4 of 30 samples above the limit | at most 30 ppm/°C | The one-point PTAT trim turns any error that is not PTAT-shaped into slope. The untrimmed spread is 3.0 mV sigma, and its slope spread of about 11 ppm/°C sigma comes from the CTAT-shaped mismatch of R1's halves (7.1 ppm/°C), the amplifier's pair (6.8) and the legs (6.1). The typical slope is centred at -10 ppm/°C so that the process combinations stay under 20 ppm/°C. |
| PSRR at 1 kHz at ff, resistors low, 1.62 V, 125 °C | 43.5 dB (48.0 dB on the 0.600 V range) | at least 45 dB | The output leg's cascode and mirror lose their headroom there. At 1 kHz the mirror drain moves by 0.11 V per volt of supply against its gate bias, where it moves by 0.013 V at 1.98 V. A smaller replica drop did not help. |
| Core netlist with the generic strips' capacitance | phase margin 68.7° worst on that netlist | at least 50° | signoff does not accept the project's netlist, which adds each generic strip's substrate capacitance, as the core's extraction, because its LVS counts the added capacitors as devices. Every row runs on Magic's extraction, and the strips row of the phase margin stands in. |
| Model against transistors | none | at most 1.5 mV | The Python model of errors and noise and its bench are not built yet, and neither is the planted circuit fault that moves a figure of the model. |

Two stretch goals are missed, and they gate nothing. The drift at tt is 16.2 ppm/°C against
12 ppm/°C, and the output noise at 1 kHz is 2.52 µV/√Hz worst against 1.0 µV/√Hz.
