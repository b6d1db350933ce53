# godrift-dualrange-bandgap

A curvature-corrected, current-mode (Banba) bandgap reference in SKY130 for an automotive
sensor-interface chip. It delivers a trimmed 1.000 V or 0.600 V on one unbuffered pin, chosen by the
`range` pin, from a 1.62 to 1.98 V supply over -40 to 125 C, and draws about 14 uA.

Each CTAT resistor is a res_high_po strip in parallel with a res_generic_po strip. The generic poly has
the larger temperature coefficient, so the CTAT gain falls with temperature and its product with V_BE
cancels most of the T ln T bow of V_BE. Each CTAT resistor is split at its midpoint and the amplifier
senses the two taps, which keeps its PMOS input pair saturated at 1.62 V, slow and cold.

Every block is on transistors, the core is drawn and extracted, every row of the specification has a
bench, and several rows are still open (see Results).

## Block diagram

```
              +------------ gate <-------------+------------------+
              v                                |                  |
     +-----------------+  tap_b -> inp  +-----+--------+   +-----+----------+
     | bandgap_core    |--------------->| bandgap_amp  |   | bandgap_startup|
     | mirror legs,    |  tap_a -> inn  | 3-stage,     |   | pulls gate low |
     | cascodes        |--------------->| output stage |   | until Q1 takes |
     | Q1, Q2 (8)      |-- bias ------->| on vdd       |   | its share      |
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
hand-written SPICE. The five leaf cells are xschem schematics in `xschem/`, typed out by
`tools/typeout_schematics.py` from the device tables in `tools/cells.py`, which carry the reason for
every size. Edit the tables and run `make schematics` to type the schematics out again.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and pnp collectors |
| vref | output | 1.000 V with range low, 0.600 V with range high; unbuffered, for a 10 pF load with no DC load |
| range | input | selects the 0.600 V tap when high |
| trim4..trim0 | input | binary trim of the PTAT resistor, about 3.7 mV a step at the 1.000 V range. The default code is 10001 (17), which centres the untrimmed typical value: code 00000 gives 56 mV less and code 11111 57 mV more (operating bench at tt, schematic) |

The pins are static CMOS levels. The benches drive each through 1 kohm from the supply node or ground,
so a high pin carries the supply ripple.

## Results

All figures come from `signoff run signoff/bandgap.toml` and `signoff run
signoff/bandgap_crossings.toml`, with the core simulated from its C-only extraction and the other
cells as xschem netlists with junction areas, at the corners of the specification: tt (1.8 V, 27 C),
ss_cold (ss, res and cap high, 1.62 V, -40 C) and ff_hot (ff, res and cap low, 1.98 V, 125 C). Where a
row has both ranges the worse is given unless both are listed.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vref_1v0_typical | 990 to 1010 mV | 1000.0 | | | met |
| vref_0v6_typical | 594 to 606 mV | 600.0 | | | met |
| vref_1v0_corners | 970 to 1030 mV | 1000.0 | 996.8 | 995.6 | met |
| vref_0v6_corners | 582 to 618 mV | 600.0 | 598.1 | 597.4 | met |
| drift_1v0 | at most 30 ppm/C | 18.8 | 11.8 | 16.7 | met |
| drift_0v6 | at most 30 ppm/C | 18.9 | 11.8 | 16.7 | met |
| drift_1v0_typical_stretch | at most 12 ppm/C | 18.8 | | | missed (stretch) |
| drift_0v6_typical_stretch | at most 12 ppm/C | 18.9 | | | missed (stretch) |
| sigma_1v0 | at most 15 mV | 2.7 (30 samples) | | | met |
| trimmed_1v0 | -2.5 to 2.5 mV | -1.5 to 1.5 (30 samples) | | | met |
| trimmed_0v6 | -2.5 to 2.5 mV | -0.8 to 0.9 (30 samples) | | | met |
| supply_current | at most 18 uA | 11.3 | | | met |
| psrr_1khz | at least 45 dB | 59.5 / 63.9 | 51.8 / 56.3 | 59.9 / 64.3 | met |
| phase_margin | at least 50 deg | 77.6 / 78.2 | 80.4 / 80.3 | 73.7 / 72.8 | met |
| startup | at most 200 us | 88.4 | 147.8 | 61.7 | met |
| noise_1khz_stretch | at most 1.0 uV/rtHz | 2.33 / 1.40 | 2.25 / 1.35 | 2.46 / 1.47 | missed (stretch) |
| model_agreement | at most 1.5 mV | | | | pending, not built |

PSRR, phase margin and noise are given as 1.000 V range / 0.600 V range. The start-up figure is the
10 us ramp; with a 1 ms ramp the output is inside 1 % before the ramp ends at every corner.

Rows of the project's own, from the same runs:

| Row | Limit | Figure | Status |
|---|---|---|---|
| startup_mismatch (30 samples at tt, both ramps and ranges) | at most 200 us | 92.4 us worst | met |
| psrr_1khz_code31 (all trim switches on) | at least 45 dB | 44.3 dB at ss_cold, 51.8 dB at tt, 52.6 dB at ff_hot | pending |
| drift_1v0_mismatch (30 samples at tt) | at most 30 ppm/C | 10.6 to 42.5, 6 samples over | pending |
| drift_1v0_crossed (ss with res low, ff with res high) | at most 30 ppm/C | 12.8 and 9.3 | met |
| drift_0v6_crossed | at most 30 ppm/C | 12.8 and 9.3 | met |
| phase_margin_strips (core from the project's netlist with the generic strips' capacitance) | at least 50 deg | 75.9 at tt, 75.9 at ss_cold, 74.3 at ff_hot | met |

The drawn core alone, from `signoff run signoff/bandgap_core.toml`:

| Check | Result |
|---|---|
| DRC, kit's KLayout deck and Magic's full rules | no errors |
| LVS | match |
| vref_1v0_extracted, 970 to 1030 mV | 1000.0 mV at tt, 996.8 at ss_cold, 995.6 at ff_hot |
| area | 1.60 mm2 |
| planted fault dummy_pnp_on_s5 | caught by the LVS |

Every open item, and the parts not built yet (the model, the second circuit fault and the
datasheet), are listed with their reasons in
`signoff/pending`, which `make check` prints.

`doc/drift.png` shows the trimmed output against temperature at the three corners, plotted by
`tools/plot_drift.py` from the drift bench's sweeps of the sign-off run.

## Building and checking

You need the chip machine's tools on PATH: ngspice, xschem and `signoff`, with the SKY130 PDK in
`$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at every corner and
mismatch sample and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the schematics with xschem, draws and extracts the core, and prints VREF on both ranges at typical |
| `make layout` | draws the core with Magic into `build/layout/bandgap_core.gds`, extracts it and adds the generic strips' capacitance |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make schematics` | types the schematics out again from `tools/cells.py` |
| `signoff sim signoff/bandgap.toml BENCH --corner tt` | runs one bench at one corner while designing |

CI runs `.ci/run`, which installs the Python packages and calls `make check`. On two cores (`-j 2`),
`signoff run` took 51 minutes for `signoff/bandgap.toml`, most of it the drift bench on the 30
mismatch samples, 2 minutes for `signoff/bandgap_crossings.toml` and 24 s for
`signoff/bandgap_core.toml`. `make layout` takes about 6 s, of which Magic draws for 1 s and the
extraction takes 5 s.

## Layout

The core is drawn by `layout/bandgap_core.tcl`, a Magic script that places the kit's own device
generators (the resistor and MOS PCells and the fixed pnp cell) by coordinates computed in loops, and
wires them with no router. It takes every size from `build/layout/core_sizes.tcl`, which
`tools/layout_sizes.py` types out of the named constants and the device table in `tools/cells.py`, so a
change of a strip length or count reaches the layout with the next `make`. `doc/layout.png` shows the
result.

| Block | Place | Matching |
|---|---|---|
| R1A and R1B | top left, 1 mm strips | generic and high_po strips interleaved strip by strip, each kind in quads ABCD DCBA of the four halves over mirrored slots, so every half shares one centroid; with 15 high_po strips a half, the high_po centroids of a leg's two halves sit 0.2 (leg A) and 0.7 (leg B) of a strip pitch apart; a dummy generic strip at each end |
| mirror row | top right, strips above the devices | units ABO ABO, the bias units and the sense half unit in the middle, then mirrored; each unit's degeneration strips stand above it; a dummy unit with dummy strips at each end, then the cascodes, their replica and the bias sink |
| R0, trim and output string | bottom left | one row of equal 5.73 um high_po strips, each group spread evenly over the row, a dummy at each end |
| pnp array | bottom right | 5 x 5, Q1 in the centre, the eight Q2 units around it and a ring of 16 dummies with every terminal on vss |

Each block brings its nets out on horizontal metal2 tracks, reached by metal1 stubs from the strip
ends and by metal3 drops from the devices. Metal3 risers join the tracks to metal4 buses between the
top and bottom rows. The bus of vss runs between those of a and b, and the tracks of the full nodes
and of the taps are kept apart by the strings' own tracks, which cut the coupling between a and b from
92 to 4 fF and between the taps from 111 to 1 fF against the first placement. Every port is labelled
on metal in the top cell, every substrate tap and pnp collector is vss, and every n-well is tied to
vdd through its guard ring. Shorted dummies are dropped by the LVS.

The analog configuration `signoff/bandgap_core.toml` holds the drawn core to zero DRC errors in the
kit's KLayout deck and Magic's full rules, to an LVS match and to vref_1v0_extracted, simulated from
the C-only extraction with the other cells as schematics (`benches/operating_core.sp`, which shares
`benches/operating.inc` with the operating bench). Both models configurations simulate the core from
the same extraction. The planted fault `tests/faults/dummy_pnp_on_s5.patch` joins a corner dummy's
emitter to s5, and the run checks that the LVS then fails.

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

The trim search (`bandgap/trim.py`) and the box-method drift (`bandgap/drift.py`) are product code
with their own tests in `tests/`. A bench must not pass a dead core. Every deck checks vref against
the corner window where it takes its figure (widened by the trim range at another code and by five
sigma of the mismatch limit on a mismatch sample) and prints a failing figure otherwise. Figures start
from failing values. The .ac, .noise and loop benches reach their operating point by a transient
start-up from zero (`optran`), which the sign-off tool notes as a transient fallback. The command
benches exit non-zero on a failed run, a missing or repeated point and a fallback to a transient
operating point.

One test case is a listed miss: `test_parabola_file` in `tests/test_drift.py` is marked as an
expected failure, because a parabola centred on 42.5 C and sampled every 5 C has two equal adjacent
values, which the repeat rule rejects as a stalled simulator. The same curve with its vertex at 41 C is
checked exactly.

The planted fault `tests/faults/swapped_inputs.patch` swaps the amplifier's inputs in a copy, and the
sign-off run checks that vref_1v0_typical then fails.

## Checks run outside CI

- Each bench once at tt on a copy without the start-up cell: operating printed 0.15 mV, supply
  1e6 uA, psrr 0 dB (the raw rejection of the dead point was 69 dB), loop found no crossing and voided
  the run, noise 1e6, startup 1e6 us, trim an error of -1000 mV and drift 1e6 ppm/C. Every one fails.
- The start-up on 192 cases (three corners at -40, 27 and 125 C, 10 us and 1 ms ramps, both ranges,
  0.2 and 0.5 us time steps, and the 30 samples at tt) settled inside 200 us in every case, with the
  two time steps agreeing within 3.5 us.
- Not run yet: the drift at ss_cold with codes 00000 and 11111 for the trim switches' on-resistance,
  and the benches at the crossings other than drift.

## Design notes

The generic share of each R1 half is about 0.4 of its conductance (777 kohm of res_generic_po at
2 um beside 503 kohm of res_high_po at 2.85 um). A full cancellation of the bow at tt needs about
0.5, but the CTAT gain error at the res corners grows with the share, and a 2 um generic strip halves
the poly CD term of a 1 um strip at four times the area. The substrate capacitance of the generic
strips is no longer estimated in the schematic. It comes with the drawn core (see Layout).

The trim switches sit in an isolated p-well tied to s5, so they see at most the few millivolts across
the trim segments as body bias. The trim cell's
vss port therefore reaches only the substrate.

Failures met during the design, with their causes and fixes, are in `doc/failures.rst`. The review of
the plan and the test or run that covers each finding are in `doc/design_review.rst`.

## Repository

`tools/`, `xschem/`, `layout/`, `spice/`, `benches/`, `bandgap/`, `signoff/` and `tests/` hold the
sources.
Nothing under `build/` is committed.
