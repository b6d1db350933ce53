"""Terms of the slope bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))

import slope_bench  # noqa: E402
from bandgap import ngspice  # noqa: E402

CASES = Path(__file__).parent / 'cases'
NAMES = [name for name, _, _ in slope_bench.TERMS]


def output(temperatures, names):
    lines = []
    for temperature in temperatures:
        lines += [f'point {temperature}', f'vref_end = 1.0005{temperature + 50:03d}']
        lines += [f'{name}_end = {0.001 * index + temperature * 1e-6:.12e}' for index, name in enumerate(names)]
    return '\n'.join(lines) + '\n'


def test_every_term_on_the_named_core(capsys):
    print('the schematic names every net the terms need')
    assert [name for name, _, _ in slope_bench.reachable_terms(CASES / 'core_named.spice')] == NAMES
    assert 'not reachable' not in capsys.readouterr().err


def test_mirror_ratio_out_of_reach_is_noted(capsys):
    print('an extraction without the degeneration nets leaves the mirror ratio out, with a note')
    names = [name for name, _, _ in slope_bench.reachable_terms(CASES / 'core_unnamed.spice')]
    assert names == [name for name in NAMES if name != 'mirror_ratio']
    assert 'slope: mirror_ratio is not reachable on this netlist, bandgap_core has no net da1' in capsys.readouterr().err


def test_cut_off_core_fails():
    print('a core netlist without its end must fail')
    with pytest.raises(ngspice.SimulationError, match='no complete bandgap_core'):
        slope_bench.core_nets(CASES / 'core_cut_off.spice')


def test_terms_at_every_point():
    print('read every term at every temperature')
    terms = slope_bench.parse_terms(output(slope_bench.TEMPERATURES, NAMES), slope_bench.TERMS)
    assert sorted(terms) == sorted(float(t) for t in slope_bench.TEMPERATURES)
    assert terms[125.0]['tap_offset'] == pytest.approx(0.001 * NAMES.index('tap_offset') + 125e-6)


def test_missing_term_fails():
    print('a point without one of its terms must fail')
    text = output(slope_bench.TEMPERATURES, NAMES).replace('point 75\n', 'point 75\nfiller\n')
    text = text.replace(f'tap_offset_end = {0.001 * NAMES.index("tap_offset") + 75e-6:.12e}\n', '')
    with pytest.raises(ngspice.SimulationError, match=r"terms at 75 C: missing \['tap_offset'\], unexpected \[\]"):
        slope_bench.parse_terms(text, slope_bench.TERMS)


def test_repeated_point_fails():
    print('a point printed twice must fail')
    text = output(slope_bench.TEMPERATURES + (125,), NAMES)
    with pytest.raises(ngspice.SimulationError, match='printed twice'):
        slope_bench.parse_terms(text, slope_bench.TERMS)
