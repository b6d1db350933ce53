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
