Model of errors and noise
=========================

``bandgap/model.py`` predicts the output of the reference from block runs of its own circuit at one
corner. The model bench (``benches/model_bench.py``) makes the block runs from the netlist that
signoff hands it, so with the core's layout in the configuration the blocks come from Magic's
extraction of the drawn core. The bench then starts the whole reference up at -40, 27 and 125 °C on
both ranges and prints the largest difference between model and transistors as ``error_mv``, which
the row model_agreement holds to 1.5 mV at every corner.

Equations
---------

The amplifier holds the taps apart by its offset, and each leg's current splits between its pnp and
its CTAT resistor::

    leg A     I_A = I_Q1 + V_A / R1A,            V_A = V_BE1(I_Q1)
    taps      k_B V_B = k_A V_A + V_os
    leg B     m_B I_A = I_Q2 + V_B / R1B,        V_B = V_BE2(I_Q2) + I_Q2 R0
    output    VREF_1v0 = m_out I_A R_out,        VREF_0v6 = k_out VREF_1v0

``solve`` finds leg A's current that satisfies all four at one temperature and code. With equal
taps, no offset and a unity mirror this is the plan's ``VREF = R_out (V_BE1 / R1 + dV_BE / R0)``,
which ``first_order_vref`` keeps for comparison. Every term is read from a block run:

============  =========================================================================
Term          Block run
============  =========================================================================
V_BE1, V_BE2  Q1's units and the Q2 units at equal emitter currents, 0.15 to 3.9 µA,
              -40 to 125 °C in 5 °C steps and 27 °C (``block_pnp.txt``)
pnp draws     ten copies of both arrays, each with one drawn term of every unit moved
              up or down by four sigma, swept the same way in 0.125 µA steps
              (``block_pnp_draws.txt``)
R1A, R1B,     every strip of the four resistor networks, with its heads, over
k_A, k_B,     temperature; the model solves the networks for their totals and tap
R_out, k_out  shares (``block_strips.txt``)
R0            R0's strips with the five trim switches at every code, the switches'
              gates at the pin levels (``block_trim.txt``)
m_B, m_out    the mirror with its cascodes, degeneration, the amplifier's bias input
              and the start-up's sense input, gate swept with the drains held at the
              loop's voltages (``block_mirror.txt``)
V_os          the amplifier with its bias from the mirror, its output at the loop's gate
              voltage, inputs at the tap level (``block_amp.txt``)
============  =========================================================================

The mirror and the amplifier are run at the voltages that the model's first passes give, so each
block works at the loop's own currents and drain voltages.

The bench reads every block from the netlist that signoff hands it, through ``tools/netlist.py``,
which takes both xschem's netlists and Magic's extraction (positional nodes, fixed-width strip
models, wire capacitors). Nodes with brackets are renamed in the block decks, because ngspice's
control language reads brackets as indices. In the sign-off run of this version the bench read
the core from Magic's extraction of the drawn array, with the other cells from their schematics, and
gave an error_mv of 0.063, 0.066 and 0.062 mV and a delta_vbe_excess_mv of 0.89, 1.01 and 0.77 mV
at tt, ss_cold and ff_hot.

Mismatch of the pnps
--------------------

The kit's ``sky130_fd_pr__pnp_05v5_W3p40L3p40`` subcircuit writes two mismatch parameters for each
unit, and the bench reads them, with their scale and the terms that name them, from the kit's files
at run time:

=========  ================================================  =========================
Parameter  Model terms that name it                          Sigma for one unit
=========  ================================================  =========================
mm_is      IS (1 + mm_is), XTI = 5.0 (1 + mm_is)              0.13 x 1.662 % = 0.216 %
mm_bf      BF (1 + mm_bf), ISE (1 - mm_bf), VAF (1 - mm_bf)   0.45 x 5.537 % = 2.49 %
=========  ================================================  =========================

Note that ngspice evaluates a ``.param`` that calls AGAUSS again at every place where it is used, so
in a mismatch sample IS, XTI, BF, ISE and VAF each take a draw of their own. ``showmod`` on two
units with the header of signoff's sample 3 shows it: in one unit IS is 0.19 % above nominal and
XTI 0.12 % above, BF 1.4 % above and ISE 0.46 % below. The model follows the simulator and
carries one draw per term. Read as one draw for IS and XTI, and one for BF, ISE and VAF, the pnps'
share of the slope spread would be about a fifth larger (``slope_27_pnp_one_draw_sigma_ppm``).

The IS draw moves V_BE by about -n V_T and the XTI draw by -XTI V_T ln(T / TREF) per unit of draw,
with TREF = 30 °C. The XTI term changes sign at TREF and grows to 1.4 V_T at 125 °C, so it is
neither flat nor PTAT-shaped, and a one-point trim does not remove it. BF and ISE move V_BE through
the base current's share of the forced emitter current, which is larger in the smaller Q2 units and
falls with temperature. VAF has no effect, because every unit has its base on its collector.

Each side's error is the mean of its units' independent draws, so its sigma falls as the square
root of the unit count. The model carries the mean draw of each of the five terms on each side, and
``block_pnp_draws.txt`` gives the V_BE change per unit of each against current and temperature. For
each term, two copies of both arrays have that term's draw moved four sigma up and down in every
unit, and the difference is taken, so the curvature of the draw cancels. The moved unit is the
kit's own subcircuit text, read from the model file at run time, with a shift added inside the one
expression. The units of a side sit in parallel at one current, so one unit's draw moves V_BE by
the side's term divided by the unit count.

The bench writes one unit's one-sigma change of V_BE for each term into ``pnp_terms.txt`` and prints
the terms of each parameter added in power (``q1_unit_is_27_uv`` and so on). At tt in the sign-off
run of this version (extracted core), at the loop's currents:

====================  ========  ========  ========  ========  ========
One unit, one sigma   IS        XTI       BF        ISE       VAF
====================  ========  ========  ========  ========  ========
Q1, -40 °C (µV)       -2.69     3.58      2.86      0.78      0
Q1, 27 °C             -3.49     0.17      2.41      0.61      0
Q1, 125 °C            -4.65     -6.38     1.94      0.45      0
Q2, -40 °C            -0.33     0.45      0.35      0.22      0
Q2, 27 °C             -0.43     0.02      0.29      0.17      0
Q2, 125 °C            -0.58     -0.80     0.24      0.12      0
====================  ========  ========  ========  ========  ========

The bench also holds the IS and XTI terms against their analytic form with the card's NF for n. In
the sign-off run they differ by at most 2.9 % of V_T at tt, 3.5 % at ss_cold and 2.4 % at ff_hot,
because the analytic form leaves out the non-ideal base current, whose share of the emitter current
moves with V_BE.

A separate run of 400 single units with the header of signoff's sample 3 at tt, at 66 nA and
27 °C, gave a V_BE sigma of 53.1 µV with only mm_is drawing and 38.4 µV with only mm_bf drawing
(the other switch set to zero after the models). The terms above give 55.9 and 39.8 µV for one unit
at that current.

The kit gives no mismatch coefficient for the pnp's NF, NE, EG, XTB, TNF1, TNF2, IKF, RE and RB, nor
for the threshold of the amplifier's bias-boost follower (nfet_03v3_nvt), so the model holds these at
their nominal values. The bench names them on its standard error in every run.

Predictions
-----------

Besides the untrimmed output, the bench prints:

- ``delta_vbe_excess_mv``: dV_BE at the loop's current above V_T ln 8 at 27 °C.
- ``offset_uv`` and ``ratio_out``: the amplifier's offset and the output leg's ratio to leg A.
- ``trim_step_mv``, ``trim_code``, ``tc_1v0_ppm`` and ``tc_0v6_ppm``: the step at the default
  code, the code that the trim search picks on the model, and the box drift after that trim.
- ``sigma_1v0_mv``: the spread before trim at 27 °C. It is made from the kit's mismatch
  coefficients: the threshold coefficient of every MOS in the mirror and the amplifier (through
  ``.tf`` runs of the mirror and amplifier blocks), the sheet coefficient of every strip, and the
  five drawn terms of every pnp unit.
- ``sigma_flat_mv``, ``sigma_ctat_mv`` and ``sigma_ptat_mv``: the spread of the MOS devices and the
  strips split into parts of flat, V_BE-shaped and absolute-temperature shape, fitted through -40,
  27 and 125 °C, and ``slope_*_ppm``, the slope that one sigma of each part leaves after a one-point
  PTAT trim. The pnps' draws have shapes of their own and would split into large parts that cancel,
  so they form a fourth part, ``sigma_pnp_mv`` and ``slope_pnp_ppm``, unsplit.
  ``slope_trimmed_ppm`` adds the four slopes in power.
- ``slope_27_ppm``: the slope of the untrimmed 1.000 V range at the default code, from a quadratic
  fit through -40, 0, 27, 75 and 125 °C, in ppm/°C of the value at 27 °C. ``slope_27_mean_ppm`` and
  ``slope_27_sigma_ppm`` give its mean and sigma over 4000 random draws of every source,
  ``slope_27_pnp_sigma_ppm`` the sigma of the pnps' share alone, and ``slope_27_pnp_is_sigma_ppm``
  and ``slope_27_pnp_beta_sigma_ppm`` that of the terms of mm_is and of mm_bf. The shares come from
  the same draws as the whole, with the other sources held at zero. The fit is
  ``bandgap.model.slope_ppm``, so the sigma can be set beside a bench that fits each mismatch
  sample the same way.
- ``mismatch_drift_mean_ppm`` and ``mismatch_drift_over_30_pct``: the box drift after trim over 4000
  random draws of the same sources, with the trim moving in whole codes.
- ``noise_1v0_uv`` and ``noise_0v6_uv``: the output noise at 1 kHz, estimated from ``.noise`` of
  the amplifier block (input-referred), of each leg of the mirror block and of Q1's and the Q2
  units' V_BE at the loop's currents (shot and flicker noise), with the thermal noise of every strip,
  through the loop's gains at DC.

``make model-table`` (part of ``make check``) prints these beside the transistors' figures of the
same sign-off run.

Predictions at the three corners
--------------------------------

From the model bench in the sign-off run of this version, with the core from Magic's extraction of
the drawn array. Each corner took about 2.7 minutes of wall time there, beside the other benches.
The kit's mismatch coefficients are the same at every corner, while the blocks, and with them the
gains from each source to the output, follow the corner.

==================================  ========  ========  ========  =======
Figure                              tt        ss_cold   ff_hot    Unit
==================================  ========  ========  ========  =======
error_mv                            0.063     0.066     0.062     mV
slope_27_ppm                        0.12      2.26      16.95     ppm/°C
slope_27_sigma_ppm                  4.78      4.73      4.81      ppm/°C
slope_27_pnp_sigma_ppm              2.60      2.60      2.61      ppm/°C
slope_27_pnp_is_sigma_ppm           2.59      2.59      2.60      ppm/°C
slope_27_pnp_beta_sigma_ppm         0.29      0.25      0.33      ppm/°C
slope_27_pnp_one_draw_sigma_ppm     3.07      3.07      3.08      ppm/°C
sigma_pnp_mv                        0.19      0.18      0.20      mV
slope_pnp_ppm                       2.78      2.76      2.82      ppm/°C
mismatch_drift_over_30_pct          6.15      3.03      26.48     %
==================================  ========  ========  ========  =======

The untrimmed slope's sigma is 4.8 ppm/°C, and the pnps' share is 2.6 ppm/°C of it, nearly all
from the IS and XTI draws. On the transistors, in the same run, the slope bench measured a sigma of
4.62 ppm/°C over the 30 mismatch samples at tt, and the pnp bench below measured the pnps' share.
Only tt matters for the mismatch rows, whose samples are drawn at tt.

The pnp bench
-------------

``benches/pnp_bench.py`` (bench ``pnp``) takes Q1's units and the Q2 units from the core's netlist
as signoff hands it, so from Magic's extraction once the array is drawn, and drives both sides at
the loop's PTAT current V_T ln(N2 / N1) / R0 at -40, 0, 27, 75 and 125 °C. R0 at the default code,
R1A and R_out come from the strip and trim blocks of the model bench, run with the kit's mismatch
switched off after the models, so that on a mismatch sample only the pnps move. It prints:

=======================  ======================================================================
Figure                   Meaning
=======================  ======================================================================
excess_m40_mv, ...27,    dV_BE above V_T ln(N2 / N1) at -40, 27 and 125 °C
excess_125_mv
vbe1_27_mv,              V_BE1 at 27 °C, and its slope there from the quadratic fit
vbe1_slope_mv_per_c
output_slope_ppm         the slope at 27 °C of R_out / R1A V_BE1 + R_out / R0 dV_BE, each
                         gain at its own temperature, fitted as ``slope_27_ppm`` is
=======================  ======================================================================

On the nominal part ``output_slope_ppm`` is the slope that the pnps give through the strips' nominal
gains. Over the 30 mismatch samples its sigma is the pnps' share of the slope spread, which the row
pnp_slope_spread holds under 4 ppm/°C, so that with the other sources the whole spread can stay
under 5 ppm/°C.

The sign-off run takes the pnp bench on the mismatch samples only. On the schematic at tt, the
nominal run (``signoff sim signoff/bandgap.toml pnp --corner tt --schematic --samples 0``, 3 s)
gave:

=====================  ==========
Figure                 Value
=====================  ==========
excess_m40_mv          0.856
excess_27_mv           0.889
excess_125_mv          1.051
emitter_27_ua          1.054
vbe1_27_mv             608.38
vbe1_slope_mv_per_c    -2.078
output_slope_ppm       -0.87
=====================  ==========

On the 30 mismatch samples at tt of the sign-off run (extracted core) ``output_slope_ppm`` ran from
-6.12 to 4.45 ppm/°C with a sigma of 2.51 ppm/°C, against 2.60 predicted by the model bench of the
same run, so the row pnp_slope_spread is met. The excess at 27 °C had a sigma of 16 µV. An earlier
run of the same 30 samples on the schematic gave the same figures. With mm_is switched off in the
array's deck (on the schematic, a copy of the configuration whose pnp command adds ``--without
sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is``, 39 s) the sigma fell to 0.25 ppm/°C, against 0.28
predicted for the mm_bf terms alone (0.29 in the sign-off run). The runs on the schematic are
outside CI.

``python3 benches/pnp_bench.py --without SWITCH`` sets one of the kit's mismatch switches to zero in
the array's deck. It is for runs outside CI and changes the order of the remaining draws, so only
spreads over the samples compare.

Limits of the model
-------------------

The mismatch of the MOS devices enters as a change of leg current or offset that is held constant
over temperature, and the strips' head mismatch and the terms without a kit coefficient (see
Mismatch of the pnps) are left out. The noise estimate takes the loop's gain at DC, treats the legs'
noise as uncorrelated and ignores every capacitance. The model is solved at the trim code, and
leakage of the range switch and of the start-up is not modelled.

Tests
-----

``tests/test_model.py`` builds the block runs of an ideal core, with a V_BE that falls linearly and
a dV_BE of exactly V_T ln 8, and checks that equal resistor coefficients at the ratio
``zero_slope_ratio`` give no drift and the extrapolated V_BE times R_out / R1, that twice the ratio
gives a large drift, and that a missing or garbled block-run file stops the model with the file and
line named. Its pnp draws follow the analytic IS and XTI terms, and the tests check that a draw
moves V_BE by exactly its term, that an IS and XTI draw of Q1 turns the slope at 27 °C, that the
shares of the random draws add up to the whole, and that the slope fit is exact on a parabola.
``tests/test_netlist_reader.py`` reads a two-cell file with an extracted core from
``tests/cases/``.
