# godrift-dualrange-bandgap

A curvature-corrected, current-mode (Banba) bandgap reference in SKY130 for an automotive
sensor-interface chip. It delivers a trimmed 1.000 V or 0.600 V on one unbuffered pin, chosen by the
`range` pin, from a 1.62 to 1.98 V supply over -40 to 125 C, and draws about 11.3 uA.

Each CTAT resistor is a res_high_po strip in parallel with a res_generic_po strip. The generic poly has
the larger temperature coefficient, so the CTAT gain falls with temperature and its product with V_BE
cancels most of the T ln T bow of V_BE. Each CTAT resistor is split at its midpoint and the amplifier
senses the two taps, which keeps its PMOS input pair saturated at 1.62 V, slow and cold.

Q1 and Q2 are 16 and 128 pnp units in one common-centroid array. The kit draws each unit's saturation
current and its temperature exponent from its own mismatch numbers, so a unit's V_BE error turns over
temperature and leaves a slope that no trim at 27 C removes. The array's unit count keeps that slope's
spread under the 5 ppm/C sigma that a part trimmed once at 27 C can afford.

Every block is on transistors, and the core is drawn in Magic, checked for DRC and LVS, and simulated
from its extraction in every row. A Python model of errors and noise (`bandgap/model.py`) predicts
the output from block runs of the same circuit and is held to the transistors at every corner. The
datasheet is `doc/datasheet.md`. One row of the project's own, the drift of every mismatch sample,
is out of reach with the one-point PTAT trim at this core's area (see Results).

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

Every cell also connects to vdd and vss. The top level `spice/dualrange_bandgap.spice` is
hand-written SPICE. The five leaf cells are drawn xschem schematics in `xschem/`, placed in
signal-flow order, with the reason for each size written beside the device. Repeated units are
instance arrays (`Q2[127:0]`, `MMA[1:4]`) and series strips are arrays on bus nets (`R1ATG[1:40]` from
`a,r1atg[1:39]` to `r1atg[1:39],tap_a`), so every unit is its own instance in the netlist and keeps
its own mismatch. `make netlists` writes `build/xschem/*.spice` with xschem in batch mode.

The drawn schematics replaced schematics that a script had typed out from device tables. Their
netlists were compared once with the typed-out ones by netgen, cell by cell for all five cells
(`netgen -batch lvs "old.spice cell" "new.spice cell" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
out.txt`), and all five matched with equal device parameters. Only the inner nodes of the series
strips were renamed. This comparison is not repeated in CI.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and pnp collectors |
| vref | output | 1.000 V with range low, 0.600 V with range high; unbuffered, for a 10 pF load with no DC load |
| range | input | selects the 0.600 V tap when high |
| trim4..trim0 | input | binary trim of the PTAT resistor, 3.3 mV a step on average at the 1.000 V range. The default code is 10000 (16), the one nearest 1.000 V untrimmed at tt: code 00000 gives 48 mV less and code 11111 54 mV more (trim_curve bench at tt, extracted core) |

The pins are static CMOS levels. The benches drive each through 1 kohm from the supply node or ground,
so a high pin carries the supply ripple.

## Results

Every figure below comes from one sign-off run of this version: `.ci/run` on a clean clone, which
runs `make check` and so `signoff run` on each configuration in `signoff/`. The corners are those of
the specification: tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.62 V, -40 C) and ff_hot (ff,
res and cap low, 1.98 V, 125 C). The core is simulated from Magic's C-only extraction of the drawn
layout in every row (the run's netlist starts with "bandgap_core, extracted by Magic"); the
amplifier, start-up, trim and range cells are simulated from their schematics with junction areas.
signoff's own table labels these rows "on the schematic", because the configuration is of kind
models. Where a row has both ranges, the figures are given as 1.000 V range / 0.600 V range.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vref_1v0_typical | 990 to 1010 mV | 1000.5 | | | met |
| vref_0v6_typical | 594 to 606 mV | 600.3 | | | met |
| vref_1v0_corners | 970 to 1030 mV | 1000.5 | 998.2 | 997.4 | met |
| vref_0v6_corners | 582 to 618 mV | 600.3 | 598.9 | 598.4 | met |
| drift_1v0 | at most 30 ppm/C | 13.0 | 12.6 | 24.5 | met |
| drift_0v6 | at most 30 ppm/C | 13.1 | 12.7 | 24.4 | met |
| drift_1v0_typical_stretch | at most 12 ppm/C | 13.0 | | | missed (stretch) |
| drift_0v6_typical_stretch | at most 12 ppm/C | 13.1 | | | missed (stretch) |
| sigma_1v0 | at most 15 mV | 2.67 (30 samples) | | | met |
| trimmed_1v0 | -2.5 to 2.5 mV | -1.69 to 1.62 (30 samples) | | | met |
| trimmed_0v6 | -2.5 to 2.5 mV | -1.01 to 0.93 (30 samples) | | | met |
| supply_current | at most 18 uA | 11.32 | | | met |
| psrr_1khz | at least 45 dB | 57.3 / 61.8 | 48.4 / 52.8 | 57.7 / 62.1 | met |
| phase_margin | at least 50 deg | 80.6 / 80.5 | 88.0 / 82.7 | 81.1 / 84.2 | met |
| startup (10 us ramp; 1 ms ramp settles before its end) | at most 200 us | 89.6 / 84.8 | 155.5 / 152.1 | 74.8 / 71.3 | met |
| noise_1khz_stretch | at most 1.0 uV/rtHz | 2.38 / 1.42 | 2.27 / 1.37 | 2.62 / 1.73 | missed (stretch) |
| model_agreement | at most 1.5 mV | 0.063 | 0.066 | 0.062 | met |

The phase margins in this table and in the project's own rows below come from an operating point
that optran reaches, which moves with the order of the netlist's lines (see Benches), so they can
read several degrees high.

The drawn core on its own (`signoff/bandgap_core.toml`, kind analog) has zero DRC errors in the kit's
KLayout deck and in Magic's full rules, matches its schematic in LVS, and gives vref_1v0_extracted of
1000.5 mV at tt, 998.2 mV at ss_cold and 997.4 mV at ff_hot (970 to 1030 mV), SIGNOFF PASS. The
crossings configuration (`signoff/bandgap_crossings.toml`) is SIGNOFF PASS, and the models
configuration SIGNOFF OPEN with the one row below.

The phase margin rose from 57.8 to 81.1 degrees at ff_hot and from 65.3 to 80.6 at tt against the
former one-and-eight-unit core (both sign-off runs, extracted core). The loop gain fell by about
2 dB: on the schematic at tt, with the present loop bench on both cores, it reads 28.7 dB at 1 kHz
against 30.7 dB, and crosses at 45 kHz against 61 kHz. R0 is 11 % lower than before, which by itself
lowers the gain from the mirror gate to the difference of the taps by about 1 dB (an estimate from
the loop's equations, not a run). The phase falls from -88 to -170 degrees between 10 and 100 kHz,
so the lower crossing gains most of the margin. The
loop bench also takes both of its injections at one operating point now (see Benches), which moved
the margin by 0.4 to 1.5 degrees at the three corners.

Rows of the project's own, from the same run:

| Row | Limit | Figure | Status |
|---|---|---|---|
| slope_spread (slope at 27 C before trim, default code, 30 samples at tt) | at most 5 ppm/C sigma | 4.62 (mean -0.04, correlation with vref at 27 C 0.02) | met |
| pnp_slope_spread (the pnp array alone through the core's gains, 30 samples at tt) | at most 4 ppm/C sigma | 2.51 | met |
| startup_mismatch (30 samples at tt, both ramps and ranges) | at most 200 us | 93.3 us worst | met |
| psrr_1khz_code31 (all trim switches on, both ranges) | at least 45 dB | 52.1 / 56.4 at tt, 46.5 / 50.9 at ss_cold, 51.5 / 55.7 at ff_hot | met |
| phase_margin_mismatch (30 samples at tt, both ranges) | at least 50 deg | 75.9 worst | met |
| phase_margin_strips (loop bench on the core with the generic strips' capacitance) | at least 50 deg | 79.4 / 81.7 at tt, 80.7 / 79.8 at ss_cold, 86.9 / 88.0 at ff_hot | met |
| trim_step (largest step between adjacent codes, 27 C, 1.000 V range) | at most 5.0 mV | 3.90 at tt, 3.91 at ss_cold, 3.90 at ff_hot | met |
| trim_monotonic (smallest step between adjacent codes) | at least 0.5 mV | 2.69 at tt, 2.67 at ss_cold, 2.69 at ff_hot | met |
| drift_1v0_crossed, drift_0v6_crossed (ss with res low, ff with res high) | at most 30 ppm/C | 16.9 and 8.8 | met |
| psrr_1khz_low_supply (ff, res low, 1.62 V, 125 C) | at least 45 dB | 50.9 / 55.4 | met |
| drift_1v0_mismatch (30 samples at tt) | at most 30 ppm/C | 8.9 to 32.2 (mean 15.9), 1 sample over | out of reach, pending |

The slope bench shows what the pnp array was built for. Over the 30 samples the slope at 27 C before
trim spreads by 4.62 ppm/C sigma (10.6 with one and eight units, in the same kind of sweep at a fixed
code before the array was grown), and it does not follow the value at 27 C, so no trim at 27 C could
remove it. The pnps' own share is 2.51 ppm/C sigma. `make model-table` lists the five samples of
largest slope with V_BE1, dV_BE, the voltages across R0 and between the full nodes, the tap offset
and the mirror ratio, each read from the circuit's own nodes at -40, 27 and 125 C.

The mismatch row is open, and is recorded as out of reach after four attempts (first circuit,
redrawn core, matched amplifier, pnp array) whose notes it names. With the pnps' slope cut, what
remains is the one-point PTAT trim, which turns a flat error of the untrimmed output into slope, and
the CTAT-shaped mismatch of R1's halves twice over. The six largest boxes all slope negative after
the trim, on the side of the tt centring, which sits below the box's best slope so that ff_hot holds
30 ppm/C. The model below splits the spread into these parts, `doc/core.rst` gives the trade against
the process combinations, and `doc/sensitivity.rst` the contributors. `signoff/pending`, which `make
check` prints, lists it with two 'tool:' items: signoff does not take the project's strip
capacitance netlist as the core's extraction, where phase_margin_strips stands in, and its LVS takes
a pnp count within 1 % as equal, where the project's pnp count stands in (see Layout).

### Model

The model bench runs at every corner in the same sign-off run. Its predictions stand beside the
transistors' figures of that run below, as `make model-table` prints them. The untrimmed output is
compared at -40, 27 and 125 C on both ranges inside the bench (the row model_agreement). The spread,
its split, the slope before trim and the drift under mismatch are predicted from the kit's mismatch
coefficients at tt over 4,000 draws.

| Quantity | Corner | Model | Transistors |
|---|---|---|---|
| dV_BE above V_T ln 8 at 27 C (mV) | tt / ss_cold / ff_hot | 0.89 / 1.01 / 0.77 | |
| Amplifier offset at the taps (uV) | tt / ss_cold / ff_hot | 112 / 82 / 229 | |
| Trim step at the default code, 27 C (mV) | tt / ss_cold / ff_hot | 3.27 / 3.24 / 3.27 | 3.23 / 3.21 / 3.24 (trim_curve) |
| Trim code | tt / ss_cold / ff_hot | 16 / 16 / 17 | 16 / 16 / 17 (drift bench) |
| Drift after trim, 1.000 V range (ppm/C) | tt / ss_cold / ff_hot | 12.7 / 12.5 / 24.4 | 13.0 / 12.6 / 24.5 |
| Noise at 1 kHz, 1.000 V range (uV/rtHz) | tt / ss_cold / ff_hot | 2.32 / 2.24 / 2.52 | 2.38 / 2.27 / 2.62 |
| Noise at 1 kHz, 0.600 V range (uV/rtHz) | tt / ss_cold / ff_hot | 1.39 / 1.34 / 1.51 | 1.42 / 1.37 / 1.73 |
| Spread before trim, sigma (mV) | tt | 3.12 | 2.67 (30 samples) |
| Flat, CTAT-shaped, PTAT-shaped and pnp parts, sigma (mV) | tt | 2.24, 1.32, 0.51, 0.19 | |
| Slope after trim that each part leaves, sigma (ppm/C) | tt | 7.4, 8.9, 0, 2.8 | |
| Slope at 27 C before trim, default code, nominal (ppm/C) | tt | 0.12 | -0.17 (slope bench without mismatch, outside the sign-off run) |
| Slope at 27 C before trim, sigma (ppm/C) | tt | 4.78 | 4.62 (30 samples) |
| Slope at 27 C before trim from the pnps alone, sigma (ppm/C) | tt | 2.60 (Is and xti 2.59, beta 0.29) | 2.51 (pnp bench, 30 samples) |
| Drift after trim under mismatch, mean (ppm/C) | tt | 17.3 | 15.9 (30 samples) |
| Parts above 30 ppm/C after trim | tt | 6.2 % | 1 of 30 |

The model takes the kit's pnp mismatch per unit as ngspice evaluates it: each place where the kit's
model card uses its mismatch parameter gets its own draw, so the saturation current and its
exponent, and the forward beta, the non-ideal base current and the Early voltage, are each drawn
apart. If the draws were shared as the card reads, the pnps' share would be 3.07 ppm/C instead of
2.60. The kit gives no mismatch coefficient for the pnp's NF, NE, EG, XTB, TNF1, TNF2, IKF, RE and
RB, nor for the threshold of the amplifier's nfet_03v3_nvt follower, so the model leaves them out.
The noise is an estimate from `.noise` of the blocks (amplifier, mirror legs, pnps) and the strips'
thermal noise through the loop's DC gains. On the 0.600 V range at ff_hot the noise bench reads
1.73 uV/rtHz against the model's 1.51, and its ratio to the 1.000 V range rises from 0.51 at 10 Hz
to 0.68 at 10 kHz, where the other corners hold about 0.60. The cause is the noise bench's optran
operating point (see Benches), not the circuit or the model. `doc/model.rst` gives the equations
and what the model leaves out.

The pnp bench at tt without mismatch (`signoff sim signoff/bandgap.toml pnp --corner tt --samples 0`,
extracted core, outside the sign-off run, since its row runs on the samples) gives dV_BE above
V_T ln 8 of 0.856, 0.889 and 1.051 mV at -40, 27 and 125 C at the loop's PTAT current of 1.05 uA,
V_BE1 of 608.4 mV at 27 C falling by 2.08 mV/C, and -0.87 ppm/C of output slope at 27 C from the
array alone.

The datasheet's curves in `doc/` (drift, trim, psrr, loop, startup, noise and layout) are drawn by
`tools/plot_datasheet.py` from the curves that the benches write into their run folders of the same
sign-off run, and by `tools/plot_layout.py` from the core's GDS.

## Building and checking

You need the chip machine's tools on PATH: ngspice, xschem, Magic and `signoff`, with the SKY130 PDK in
`$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at every corner and
mismatch sample and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the schematics with xschem, draws and extracts the core, and prints VREF on both ranges at typical |
| `make layout` | draws the core with Magic into `build/layout/bandgap_core.gds`, extracts it, counts its pnp units against the schematic and adds the generic strips' capacitance |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `signoff sim signoff/bandgap.toml BENCH --corner tt` | runs one bench at one corner while designing |
| `make crossings` | runs the shortest case of every bench at the crossings (ss and -40 C at 1.98 V, ff and 125 C at 1.62 V, ss with res low, ff with res high) and the untrimmed drift at codes 0 and 31 at ss_cold, outside CI |
| `make model-table` | prints the model's predictions beside the transistors' figures of the last sign-off run, and the slope over the samples with the terms of the five samples of largest slope (part of `make check`) |
| `make plots` | draws the datasheet's curves from the last sign-off run (`PLOT_RUN=FOLDER` for another out folder) and the layout picture |
| `python3 tools/sensitivity.py` | runs the mismatch sensitivity of the untrimmed output (about 70 s), outside CI |

CI runs `.ci/run`, which installs the Python packages and calls `make check`. `make check` prints
the wall and CPU time of each configuration's `signoff run`. Both runs below are of `.ci/run` on a
clean clone with shared/ beside it and an empty HOME, and both exited 0 with the same figures in
every row.

| Configuration | 8 cores, wall | 8 cores, CPU | 2 cores, wall | 2 cores, CPU |
|---|---|---|---|---|
| `signoff/bandgap.toml` | 17.9 min | 132.4 min | 67.6 min | 133.2 min |
| `signoff/bandgap_core.toml` | 0.4 min | 0.9 min | 0.5 min | 0.8 min |
| `signoff/bandgap_crossings.toml` | 3.0 min | 5.8 min | 3.0 min | 5.9 min |
| the whole of `.ci/run` | 21.7 min | 139.6 min | 71.5 min | 140.2 min |

The two-core run was made under `taskset -c 0,1` on the commit before the last two code changes,
which only move shared code (the start-up points and the fits' input checks) and the precision of
the drift sweep files. Most of the time is the drift bench on the 30 mismatch samples, which sweeps
only the 1.000 V range on a sample, since that is the one range the mismatch row judges. On eight
cores the run of `signoff/bandgap.toml` ends with the trim_curve bench alone, whose 32 codes run in
one job a corner, while the other cores idle. `make layout` takes about
11 s, of which Magic draws for 2 s and the extraction takes 8 s.

## Layout

The core is drawn by `layout/bandgap_core.tcl`, a Magic script that places the kit's own device
generators (the resistor and MOS PCells and the fixed pnp cell) by coordinates computed in loops, and
wires them with no router. It takes every size from `build/layout/core_sizes.tcl`, which
`tools/layout_sizes.py` reads from the core's netlisted schematic (`build/xschem/bandgap_core.spice`),
so a change of a strip length or count in the schematic reaches the layout with the next `make`. The
core measures 1,296 x 1,233 um (1.60 mm2), and `doc/layout.png` shows it.

| Block | Place | Matching |
|---|---|---|
| R1A and R1B | top left, 1 mm strips | generic and high_po strips interleaved strip by strip, each kind in quads ABCD DCBA of the four halves over mirrored slots, so every half shares one centroid; with 15 high_po strips a half, the high_po centroids of a leg's two halves sit 0.2 (leg A) and 0.7 (leg B) of a strip pitch apart; a dummy generic strip at each end |
| mirror row | top right, strips above the devices | units ABO ABO, the bias units and the sense half unit in the middle, then mirrored; each unit's degeneration strips stand above it; a dummy unit with dummy strips at each end, then the cascodes, their replica and the bias sink |
| R0, R0F, trim and output string | bottom left | one row of 142 equal 5.73 x 88.04 um high_po strips, each group spread evenly over the row, a dummy at each end |
| pnp array | bottom right | 14 x 14 kit cells at their own 6.44 um pitch: a 12 x 12 core of 3 x 3 blocks, each with one Q1 unit at its centre and eight Q2 units around it, so both share the array's centre and every Q1 unit has the same neighbours, and a ring of 52 dummies with every terminal on vss |

Each block brings its nets out on horizontal metal2 tracks, reached by metal1 stubs from the strip
ends and by metal3 drops from the devices. Metal3 risers join the tracks to metal4 buses between the
top and bottom rows. The bus of vss runs between those of a and b, and the tracks of the full nodes
and of the taps are kept apart by the strings' own tracks, which cut the coupling between a and b from
92 to 4 fF and between the taps from 111 to 1 fF against the first placement. Every port is labelled
on metal in the top cell, every substrate tap and pnp collector is vss, and every n-well is tied to
vdd through its guard ring. Shorted dummies are dropped by the LVS. The sources of the mirror units
of legs A and out carry net labels (da1 to da4, do1 to do4), so the slope bench can read the mirror
ratio in the extraction.

The analog configuration `signoff/bandgap_core.toml` holds the drawn core to zero DRC errors in the
kit's KLayout deck and Magic's full rules, to an LVS match and to vref_1v0_extracted, simulated from
the C-only extraction with the other cells as schematics (`benches/operating_core.sp`, which shares
`benches/operating.inc` with the operating bench). Both models configurations simulate the core from
the same extraction. The planted fault `tests/faults/dummy_pnp_on_a.patch` joins a corner dummy's
emitter to a, a seventeenth Q1 unit, and the run checks that the LVS then fails.

signoff's LVS takes a pnp count within 1 % of the schematic's as equal, so a dummy joined to s5 (129
Q2 units drawn against 128) matches. This is listed in `signoff/pending` as a 'tool:' item. In its
place, make counts the units of each emitter net in every extraction of the core against the
schematic (`tools/pnp_count.py`) and fails on a difference, and `tests/test_pnp_count.py` applies
`tests/faults/dummy_pnp_on_s5.patch` to a copy and checks that this count fails.

Magic gives the resistor bodies no capacitance, and the res_generic_po model has none, while the
res_high_po model carries its own. `tools/strip_caps.py` therefore adds to each generic strip its
p2ps capacitance, half at each end, from the extracted width and length, writes
`build/extracted/bandgap_core_strips.spice` and prints the capacitance at the taps beside the
schematic's former estimate. Magic puts at most 28 fF on an inner end of a generic strip, against
137 fF for the strip's body, so it counts no body capacitance, and the res_high_po model's own p2ps
capacitors are left as they are. At the nominal corner the taps carry:

| Net | Magic | Strips at the tap | Total | Generic strips of the two halves | Former estimate |
|---|---|---|---|---|---|
| tap_a | 311 fF | 137 fF | 448 fF | 10.9 pF | 5.5 pF |
| tap_b | 295 fF | 137 fF | 431 fF | 10.9 pF | 5.5 pF |

The former estimate lumped half of each half's generic strips, and 40 fF of wire, on the tap.

signoff does not take the project's netlist as the core's extraction, because its LVS counts the
added p2ps loads as devices and no longer merges the strips in series. The rows therefore run on
Magic's extraction, and the project's row phase_margin_strips runs the loop bench on the project's
netlist instead (`benches/loop_strips.sp`). Make renames the core there to `bandgap_core_strips`,
because signoff replaces the definition of a listed cell with its own.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| operating | deck: start-up on a 10 us ramp, range low, then high while running | vref_1v0_mv, vref_0v6_mv |
| supply | deck: average supply current after start-up | idd_ua |
| psrr | deck: .ac on the supply source | psrr_db at 1 kHz |
| loop | deck: loop gain at the amplifier output by double injection (Middlebrook) | pm_deg |
| startup | deck: supply ramp of ramp_us through 10 ohm | settle_us |
| noise | deck: .noise at vref | density_uv at 1 kHz |
| trim | command (`benches/trim_bench.py`): trim-code search at 27 C on the 1.000 V range, both ranges checked with that code | error_1v0_mv, error_0v6_mv |
| drift | command (`benches/drift_bench.py`): the same trim, then one start-up every 5 C from -40 to 125 C on both ranges, box method | tc_1v0_ppm, tc_0v6_ppm |
| trim_curve | command (`benches/trim_curve.py`): one start-up at 27 C for each of the 32 codes on the 1.000 V range | step_min_mv, step_max_mv |
| model | command (`benches/model_bench.py`): block runs of the pnps, the strips, R0 with its switches, the mirror and the amplifier, the model solved from them, and the whole reference started up at -40, 27 and 125 C on both ranges | error_mv, and the model's predictions (see Model) |
| slope | command (`benches/slope_bench.py`): one start-up at the default code at -40, 0, 27, 75 and 125 C on the 1.000 V range, a quadratic fit, and the core's own terms read from its nodes at -40, 27 and 125 C | slope_ppm (the slope at 27 C in ppm/C of the value there), vref_27_mv, and V_BE1, V_BE2, dV_BE, the voltages across R0 and its fixed part, the full-node and tap offsets and the mirror ratio |
| pnp | command (`benches/pnp_bench.py`): Q1's 16 and Q2's 128 units alone from the core's netlist, at the loop's PTAT current from -40 to 125 C | excess_m40_mv, excess_27_mv, excess_125_mv (dV_BE above V_T ln 8), vbe1_27_mv, vbe1_slope_mv_per_c, output_slope_ppm (the slope at 27 C that the pair alone gives at the output through the core's CTAT and PTAT gains) |

The psrr, loop, startup and noise decks also write their curves into the run folder with `wrdata`
(psrr.txt, loop.txt, startup.txt and noise.txt), the drift bench writes sweep_range0.txt and
sweep_range1.txt, and the trim_curve bench trim_curve.txt. The noise deck sweeps the spectrum only
after it has printed its figure at 1 kHz.

Every bench drives the pins from one pin block, `benches/pins.inc`: the trim pins and the range pin
through 1 kohm, the supply's 10 ohm, the 10 pF load and the vref window. The psrr, noise and loop
benches reach their operating point through one include, `benches/optran.inc`. The operating bench
switches the range while running, so it drives the range pin itself.

The trim search (`bandgap/trim.py`) and the box-method drift (`bandgap/drift.py`) are product code
with their own tests in `tests/`. A production tester runs them as `python3 -m bandgap.trim FILE`
and `python3 -m bandgap.drift FILE` on measured values, as the datasheet's trim procedure describes.
The slope bench's quadratic fit (`slope_at` in `bandgap/drift.py`) is product code too, tested in
the same way, and the model fits its slopes with it.

A bench must not pass a dead core. Every bench checks vref against the corner window where it takes
its figure (widened by the trim range at another code and by five sigma of the mismatch limit on a
mismatch sample) and prints a failing figure otherwise. The window is written once, in
`benches/pins.inc`, as fractions of the target, and the command benches read it there through
`bandgap/ngspice.py`. Because the trim scales both ranges alike, the 0.600 V range may move by 36 mV
at another code where the 1.000 V range moves by 60 mV. A command bench tells a mismatch sample by
the mismatch switch in the header that signoff hands it. Figures start from failing values.

The .ac, .noise and loop benches reach their operating point through `optran`, which the sign-off
tool notes as a transient fallback: Newton iteration with no gmin or source stepping, then a
transient start-up on a supply step, integrated with gear, because the trapezoidal rule left
junction charge current in the pnps' base currents and doubled the noise figure at ff_hot. The loop
bench switches from voltage to current injection by the probe sources' ac values alone, so both
runs share that operating point. The command benches exit non-zero on a failed run, a missing or
repeated point and a fallback to a transient operating point. `benches/drift_bench.py --code N`
sweeps at a fixed code instead of the trimmed one.

The point that optran reaches depends slightly on the order of the netlist's lines. Reordering
three resistor lines of the decks, with the same devices, moved psrr at tt by up to 1.0 dB and the
noise figure by up to 5.5 % on the schematic, and electrically equal range drivers moved the phase margin at
tt between 73.4 and 81.0 degrees on the schematic before the loop bench took both injections at one
point. A Newton operating point after a reset did not depend on the order on the schematic, but its
gmin stepping fails on the extracted core, so the benches keep optran. These figures therefore carry
that much uncertainty.

One test case is a listed miss: `test_parabola_file` in `tests/test_drift.py` is marked as an
expected failure, because a parabola centred on 42.5 C and sampled every 5 C has two equal adjacent
values, which the repeat rule rejects as a stalled simulator. The same curve with its vertex at 41 C is
checked exactly.

Two circuit faults are planted by the sign-off run, each as a patch on a copy, and vref_1v0_typical
must fail with each: `tests/faults/swapped_inputs.patch` swaps the amplifier's inputs, and
`tests/faults/q2_rows_on_vss.patch` draws the dummy ring two rows deep at the top and bottom of the
pnp array, so 24 Q2 units have their emitters on vss, and the schematic draws 104 Q2 units to match.
The core's LVS still matches while dV_BE falls by V_T ln(128/104), and the output at tt reads
947.4 mV (`signoff sim signoff/bandgap.toml operating --corner tt --samples 0` on a patched copy).
The layout fault `tests/faults/dummy_pnp_on_a.patch` must fail the LVS of
`signoff/bandgap_core.toml`.

## Checks run outside CI

- Each bench once at tt on a copy without the start-up cell, on the first circuit: operating printed
  0.15 mV, supply 1e6 uA, psrr 0 dB (the raw rejection of the dead point was 69 dB), loop found no
  crossing and voided the run, noise 1e6, startup 1e6 us, trim an error of -1000 mV and drift
  1e6 ppm/C. Every one fails. This was not repeated on the present circuit.
- The start-up of the first circuit on 192 cases (three corners at -40, 27 and 125 C, both ramps and
  ranges, two time steps, the 30 samples) settled inside 200 us in every case. The present circuit's
  start-up was run only by the sign-off rows and the crossings below.
- `make crossings`, on the schematic before the core was drawn, with the present amplifier: at ss
  and -40 C with 1.98 V, ff and 125 C with 1.62 V, ss with res low and ff with res high, vref was
  993.9 to 997.0 mV (596.3 to 598.2 mV), supply current 9.5 to 13.2 uA, phase margin at least 67.5 deg,
  start-up at most 138.4 us, noise 2.0 to 2.8 uV/rtHz, trim errors -1.15 to 1.50 mV (-0.69 to
  0.90 mV), and drift 15.0 to 16.4 ppm/C on both ranges. PSRR was 43.5 dB at ff, 125 C and 1.62 V
  on the 1.000 V range and above 45 dB at the other three, up to 57.9 dB; that case is now the row
  psrr_1khz_low_supply.
- The same run at ss_cold with codes 00000 and 11111 and no trim (the trim switches' on-resistance
  over temperature, DR6): 173.6 and 166.4 ppm/C. The difference is mostly the PTAT share that the
  code sets. Measured directly on the trim cell, four switches on change R0 by 0.047 % from -40 to
  125 C at ss, inside the 0.05 % of the plan.
- PSRR with the pair's n-wells on vdd instead of on the common source (DR13), on the schematic with
  the redrawn core: 38.7, 36.0 and 40.5 dB at tt, ss_cold and ff_hot on the 1.000 V range, against
  59.4, 51.8 and 59.8 dB with the wells on the common source.
- The amplifier's tail at ss, 1.62 V, -40 C in an operating point of the whole circuit (DR12): 0.262 V
  of V_SD, in weak inversion.
- `python3 tools/sensitivity.py` on the first circuit and on the circuit before the pnp array, in
  `doc/sensitivity.rst`. It was not run on the array, and it still takes the kit's coefficients as
  typed-in figures and the pnps' Is mismatch alone.
- The model bench at tt on a copy with `tests/faults/q2_rows_on_vss.patch` applied (`signoff sim
  signoff/bandgap.toml model --corner tt --samples 0`, extracted core): the bench
  stopped at its mirror block, whose sweep needed gmin stepping at the faulted loop's voltages, so it
  printed no figure and the run failed. The pnp bench on the same copy, the block run of the
  model's pnp terms, put the output that the array gives through the core's gains at 944.2 mV and
  its slope at -187.9 ppm/C, against 997.9 mV and -0.9 ppm/C without the fault, because the core's
  PTAT gain was set for a ratio of eight.
- The pnp array's design, on the schematic at tt with the operating and drift benches (drift after
  the trim search): with only the array grown to 16 and 128 units, 944.4 mV at code 16, trimmed to
  code 31 with 26.7 ppm/C; with nine R0 strips, 95 string units and 88.5 um strips, 1010.6 mV, code 13,
  25.7 ppm/C; with 88.04 um strips, 1008.2 mV, code 14, 11.3 ppm/C; with R0F of seven strips in
  parallel added (the design), 1000.5 mV, code 16, 13.1 ppm/C; with six, 999.3 mV, code 16,
  15.8 ppm/C. The failure notes give the reasons.
- The drift bench on the schematic before the array was drawn: 12.6 ppm/C at ss_cold and 24.4 at
  ff_hot (the former circuit on the schematic: 14.2 and 18.7), and at the crossings 16.9 at ss with
  res low, 8.8 at ff with res high and 21.2 at ff, 125 C, 1.62 V. The array moves the slope at
  ss_cold down and at ff_hot up against tt, from 1.2 and 24.3 ppm/C of quadratic slope at 27 C
  around -1.6 at tt (the former circuit: 13.0 and 21.5 around -2.2).
- The amplifier's operating point after start-up on the extracted core with the taps 36 mV lower
  (DR12): the tail has 0.289 V of V_SD at ss_cold (0.262 V before the array), the taps sit at
  0.373 V at ss_cold and 0.199 V at ff_hot, and at ff_hot the pair's drains sit 0.108 V below its
  sources, about three thermal voltages, in weak inversion. The phase margin, PSRR and start-up rows
  hold at ff_hot.
- The start-up's release with the taps 36 mV lower, after a 10 us ramp on the extracted core: the
  kick that pulls the mirror gate fell below 0.3 V for good at 83.6 us at tt, 158.8 us at ss_cold and
  39.2 us at ff_hot, with node A at 607, 745 and 379 mV against final values of 609, 746 and
  398 mV, so the start-up lets go only once Q1 carries its share at every corner.
- The pnp bench on the 30 samples with the pnps' Is mismatch switched off (`--without
  sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is`, schematic): output_slope_ppm spread by 0.25 ppm/C
  sigma, against 2.51 with it on.
- 400 single pnp units of one mismatch sample at 66 nA and 27 C: V_BE spread by 53.1 uV sigma from
  the Is draws alone and 38.4 uV from the beta draws alone, against 55.9 and 39.8 uV in the model.
  ngspice draws a new number wherever the kit's model uses its mismatch parameter, so Is and xti, and
  beta, the non-ideal base current and the Early voltage, each get their own draw, and the model
  takes them so.
- The LVS of the drawn core with a corner dummy joined to s5 (`signoff run
  signoff/bandgap_core.toml` on a patched copy): '572 devices and 15 ports match', although the
  extraction holds 129 pnps on s5.
- The drift bench at the five process combinations while the generic share and the centring were
  chosen, in `doc/core.rst`.

## Design notes

`doc/model.rst` gives the model's equations, the block run behind each term and what the model
leaves out. `doc/core.rst` gives the core's strip widths, the pnp array and its unit count, the
generic share of 0.25, the centring of the tt slope and the drift runs behind them. `doc/sensitivity.rst` names the contributors to the untrimmed spread
and their shape. The amplifier's pair is pfet_01v8 at 6,400 um2 a side with its n-wells on the
common source, 0.10 mV sigma at the taps; its loads and mirror add 0.41 of that.

The trim switches sit in an isolated p-well tied to s5, so they see at most the few millivolts across
the trim segments as body bias. The trim cell's vss port therefore reaches only the substrate.

Failures met during the design, with their causes and fixes, are in `doc/failures.rst`. The review of
the plan and the test or run that covers each finding are in `doc/design_review.rst`.

## Repository

`tools/`, `xschem/`, `layout/`, `spice/`, `benches/`, `bandgap/`, `signoff/` and `tests/` hold the
sources.
Nothing under `build/` is committed.
