"""Model of errors and noise."""

import math

import numpy as np
import pytest

from bandgap import model

TEMPERATURES = list(range(-40, 126, 5)) + [27]
CURRENTS = np.geomspace(0.15e-6, 3.9e-6, 20)
EXTRAPOLATED = 1.2           # V_BE at 0 K, V
VBE_SLOPE = 1.8e-3           # V/K
R1 = 600e3
TC = 0.5e-3
XTI = 5.0
TREF = 30.0
BETA_TERM = 2e-3             # V per unit of beta draw


def is_term(temperature):
    """V_BE change per unit of IS draw."""
    return -model.thermal_voltage(temperature)


def xti_term(temperature):
    """V_BE change per unit of XTI draw."""
    kelvin = (temperature + model.KELVIN) / (TREF + model.KELVIN)
    return -model.thermal_voltage(temperature) * XTI * math.log(kelvin)


def write_blocks(folder, r1_over_r0, tc_r0=TC):
    """Write block runs of an ideal core: linear V_BE, dV_BE = V_T ln 8, equal resistor coefficients."""
    r0 = R1 / r1_over_r0
    r_out = 500e3

    # pnps whose V_BE falls linearly and does not move with current
    lines = ['# emitter_current_a temperature_c vbe_q1_v vbe_q2_v']
    for temperature in sorted(set(TEMPERATURES)):
        vbe = EXTRAPOLATED - VBE_SLOPE * (temperature + model.KELVIN)
        delta = model.thermal_voltage(temperature) * math.log(8)
        lines += [f'{current:.6e} {temperature} {vbe:.12f} {vbe - delta:.12f}' for current in CURRENTS]
    (folder / 'block_pnp.txt').write_text('\n'.join(lines) + '\n')

    # Draws as an ideal diode takes them: IS and XTI of the analytic form, flat BF and ISE terms, no VAF term
    lines = ['# emitter_current_a temperature_c, then each term for Q1 and Q2']
    for temperature in sorted(set(TEMPERATURES)):
        terms = (is_term(temperature), xti_term(temperature), BETA_TERM, BETA_TERM / 2, 0.0)
        values = ' '.join(f'{value:.9g} {value:.9g}' for value in terms)
        lines += [f'{current:.6e} {temperature} {values}' for current in CURRENTS]
    (folder / 'block_pnp_draws.txt').write_text('\n'.join(lines) + '\n')

    # Two equal halves for each R1, one R0 strip and a string tapped at 60 %
    def scaled(ohms, temperature, tc=TC):
        return ohms * (1 + tc * (temperature - 27))

    strips = [('r1a', 'top_a', 'a', 'tap_a', R1 / 2), ('r1a', 'bottom_a', 'tap_a', 'vss', R1 / 2),
              ('r1b', 'top_b', 'b', 'tap_b', R1 / 2), ('r1b', 'bottom_b', 'tap_b', 'vss', R1 / 2),
              ('r0', 'fixed', 'b', 's0', r0 / 2), ('r0', 'segments', 's0', 's5', r0 / 2),
              ('string', 'upper', 'out_1v0', 'out_0v6', 0.4 * r_out),
              ('string', 'lower', 'out_0v6', 'vss', 0.6 * r_out)]
    lines = ['# network device plus minus kind width_um length_um temperature_c resistance_ohm']
    for temperature in sorted(set(TEMPERATURES)):
        for network, name, plus, minus, ohms in strips:
            tc = tc_r0 if network == 'r0' else TC
            lines.append(f'{network} {name} {plus} {minus} high 1.41 100 {temperature} {scaled(ohms, temperature, tc):.9g}')
    (folder / 'block_strips.txt').write_text('\n'.join(lines) + '\n')

    lines = ['# code temperature_c r0_ohm']
    for temperature in sorted(set(TEMPERATURES)):
        lines += [f'{code} {temperature} {scaled(r0, temperature, tc_r0):.9g}' for code in range(32)]
    (folder / 'block_trim.txt').write_text('\n'.join(lines) + '\n')
    return r_out


def ideal_corner(folder, r1_over_r0, **kw):
    write_blocks(folder, r1_over_r0, **kw)
    return model.Corner(folder, amplifier=False, mirror=False)


def test_pnp_draws_move_vbe_by_their_terms(tmp_path):
    print('solving an ideal core with Q1 drawn up by 1 % in IS and XTI, and the Q2 units in BF and ISE')
    corner = ideal_corner(tmp_path, model.zero_slope_ratio(VBE_SLOPE))
    for temperature in (-40.0, 27.0, 125.0):
        base = model.solve(corner, temperature, 16)
        moved = model.solve(corner, temperature, 16, model.Errors(is_q1=0.01, xti_q1=0.01))
        shift = 0.01 * (is_term(temperature) + xti_term(temperature))
        assert moved.v_a - base.v_a == pytest.approx(shift, rel=1e-3)
        moved = model.solve(corner, temperature, 16, model.Errors(bf_q2=0.01, ise_q2=0.01))
        assert moved.v_b - moved.current_q2 * moved.r0 - corner.vbe(2, moved.current_q2, temperature) == \
            pytest.approx(0.015 * BETA_TERM, rel=1e-3)


def test_is_draw_of_q1_turns_the_slope(tmp_path):
    print('fitting the slope at 27 C of an ideal core with and without an Is draw of Q1')
    corner = ideal_corner(tmp_path, model.zero_slope_ratio(VBE_SLOPE))
    temperatures = model.SLOPE_TEMPERATURES
    base = [model.solve(corner, t, 16).vref_1v0 for t in temperatures]
    moved = [model.solve(corner, t, 16, model.Errors(is_q1=0.01, xti_q1=0.01)).vref_1v0 for t in temperatures]
    assert abs(model.slope_ppm(temperatures, base)) < 0.01

    # A higher Is lowers V_BE1 and dV_BE, more so when hot
    assert model.slope_ppm(temperatures, moved) < -10

    # Shares come from the same draws, so they add up to the whole except where each share moves the value at 27 C
    sources = {'q1_xti': model.Errors(xti_q1=0.01), 'q2_xti': model.Errors(xti_q2=0.01 / math.sqrt(8))}
    whole = model.mismatch_slopes(corner, sources, 16, draws=400)
    q1 = model.mismatch_slopes(corner, sources, 16, only=('q1_xti',), draws=400)
    q2 = model.mismatch_slopes(corner, sources, 16, only=('q2_xti',), draws=400)
    nominal = model.slope_ppm(temperatures, base)
    assert np.allclose(whole - nominal, (q1 - nominal) + (q2 - nominal), rtol=0.01, atol=0.5)
    assert q2.std() < q1.std() < whole.std()


def test_slope_fit_is_exact_on_a_parabola():
    print('fitting the slope at 27 C of a parabola')
    temperatures = np.array(model.SLOPE_TEMPERATURES)
    values = 1.0 + 20e-6 * (temperatures - 27) - 0.3e-6 * (temperatures - 27) ** 2
    assert model.slope_ppm(temperatures, values) == pytest.approx(20.0, rel=1e-9)
    with pytest.raises(ValueError, match='outside the points'):
        model.slope_ppm(temperatures, values, at=130.0)


def test_ideal_core_has_no_drift_at_the_zero_slope_ratio(tmp_path):
    print('solving an ideal core at the zero-slope ratio')
    ratio = model.zero_slope_ratio(VBE_SLOPE)
    corner = ideal_corner(tmp_path, ratio)
    tc_1v0, tc_0v6 = model.drift(corner, 16)
    assert tc_1v0 < 0.01
    assert tc_0v6 < 0.01

    # The output is the extrapolated V_BE scaled by R_out / R1
    point = model.solve(corner, 27, 16)
    assert point.vref_1v0 == pytest.approx(EXTRAPOLATED * point.r_out / point.r1a, rel=1e-6)
    assert point.vref_0v6 == pytest.approx(0.6 * point.vref_1v0, rel=1e-9)
    assert point.current_q1 == pytest.approx(model.thermal_voltage(27) * math.log(8) / point.r0, rel=1e-6)

    # The loop's equations reduce to the plan's first-order form here
    assert model.first_order_vref(point, corner) == pytest.approx(point.vref_1v0, rel=1e-9)


def test_ratio_off_by_two_or_a_sign_gives_drift(tmp_path):
    print('solving an ideal core at twice and at minus the zero-slope ratio')
    ratio = model.zero_slope_ratio(VBE_SLOPE)
    corner = ideal_corner(tmp_path, 2 * ratio)
    tc_1v0, _ = model.drift(corner, 16)
    assert tc_1v0 > 1000

    # A PTAT term of the wrong sign cannot balance the CTAT one
    assert model.zero_slope_ratio(-VBE_SLOPE) < 0


def test_unequal_coefficients_give_drift(tmp_path):
    print('solving an ideal core whose R0 has another temperature coefficient')
    corner = ideal_corner(tmp_path, model.zero_slope_ratio(VBE_SLOPE), tc_r0=TC + 0.2e-3)
    tc_1v0, _ = model.drift(corner, 16)
    assert tc_1v0 > 30


def test_missing_block_run_fails_clearly(tmp_path):
    print('reading a folder without its trim block run')
    write_blocks(tmp_path, 10.0)
    (tmp_path / 'block_trim.txt').unlink()
    with pytest.raises(model.BlockError, match='block_trim.txt: cannot read block run'):
        model.Corner(tmp_path, amplifier=False, mirror=False)


def test_garbled_block_run_fails_clearly(tmp_path):
    print('reading a pnp block run with a garbled line')
    write_blocks(tmp_path, 10.0)
    path = tmp_path / 'block_pnp.txt'
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(' ', ' x', 1)
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(model.BlockError, match=r'block_pnp.txt:6: cannot read'):
        model.Corner(tmp_path, amplifier=False, mirror=False)


def test_short_block_run_line_fails_clearly(tmp_path):
    print('reading a strip block run with a missing column')
    write_blocks(tmp_path, 10.0)
    path = tmp_path / 'block_strips.txt'
    path.write_text(path.read_text() + 'r1a top_a a tap_a high 1.41 100 27\n')
    with pytest.raises(model.BlockError, match='expected 9 columns, found 8'):
        model.Corner(tmp_path, amplifier=False, mirror=False)
