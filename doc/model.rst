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
V_BE1, V_BE2  Q1 and the Q2 units at equal emitter currents, 0.15 to 3.9 µA, -40 to
              125 °C in 5 °C steps and 27 °C (``block_pnp.txt``)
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
  saturation current of each pnp unit with its XTI term.
- ``sigma_flat_mv``, ``sigma_ctat_mv`` and ``sigma_ptat_mv``: that spread split into parts of flat,
  V_BE-shaped and absolute-temperature shape, fitted through -40, 27 and 125 °C, and
  ``slope_*_ppm``, the slope that one sigma of each part leaves after a one-point PTAT trim.
- ``mismatch_drift_mean_ppm`` and ``mismatch_drift_over_30_pct``: the box drift after trim over 4000
  random draws of the same sources, with the trim moving in whole codes.
- ``noise_1v0_uv`` and ``noise_0v6_uv``: the output noise at 1 kHz, estimated from ``.noise`` of
  the amplifier block (input-referred), of each leg of the mirror block and of Q1's and the Q2
  units' V_BE at the loop's currents (shot and flicker noise), with the thermal noise of every strip,
  through the loop's gains at DC.

``make model-table`` (part of ``make check``) prints these beside the transistors' figures of the
same sign-off run.

Limits of the model
-------------------

The mismatch of the MOS devices enters as a change of leg current or offset that is held constant
over temperature, and the pnps' beta mismatch, the strips' head mismatch and the amplifier's
bias-boost follower (nfet_03v3_nvt, which has no threshold coefficient in the kit's list) are left
out. The noise estimate takes the loop's gain at DC, treats the legs' noise as uncorrelated and
ignores every capacitance. The model is solved at the trim code, and leakage of the range switch and
of the start-up is not modelled.

Tests
-----

``tests/test_model.py`` builds the block runs of an ideal core, with a V_BE that falls linearly and
a dV_BE of exactly V_T ln 8, and checks that equal resistor coefficients at the ratio
``zero_slope_ratio`` give no drift and the extrapolated V_BE times R_out / R1, that twice the ratio
gives a large drift, and that a missing or garbled block-run file stops the model with the file and
line named.
