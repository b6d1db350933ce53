"""ngspice helpers of the command benches"""

import re
from pathlib import Path

import pytest

from bandgap import ngspice

CASES = Path(__file__).parent / 'cases'


def output(name):
    return (CASES / name).read_text()


def test_points_in_order():
    print('parse three start-up points')
    points = ngspice.parse_points(output('sweep_output.txt'), [-40, -35, -30])
    assert points == [(-40.0, 1.000151234567), (-35.0, 1.000162345678), (-30.0, 1.000149876543)]


def test_missing_point_fails():
    print('a sweep that stopped early must fail')
    with pytest.raises(ngspice.SimulationError, match='expected points'):
        ngspice.parse_points(output('sweep_output_short.txt'), [-40, -35, -30])


def test_points_in_wrong_order_fail():
    print('points must come at the expected temperatures, in order')
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_points(output('sweep_output.txt'), [-30, -35, -40])


def test_transient_operating_point_is_a_failure():
    print('a fallback to a transient operating point voids the run')
    assert ngspice.FAILURE.search(output('sweep_output_failed.txt'))


def test_clean_output_passes():
    print('a clean run is not flagged')
    assert not ngspice.FAILURE.search(output('sweep_output.txt'))


def test_measure_failure_is_flagged():
    print('a failed measure is flagged')
    assert ngspice.FAILURE.search(' meas tran vref_end find v(vref) at=300u failed!\n')


def test_missing_environment_fails(monkeypatch):
    print('a command bench run outside signoff must fail')
    for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError, match='SIGNOFF_HEADER'):
        ngspice.signoff_paths()


@pytest.mark.parametrize('range_select, code, mismatch, low, high', [
    (0, 16, False, 0.970, 1.030),
    (1, 16, False, 0.582, 0.618),
    (0, 0, False, 0.910, 1.090),
    (0, 16, True, 0.895, 1.105),
    (1, 31, True, 0.501, 0.699),
])
def test_vref_window_known_values(range_select, code, mismatch, low, high):
    print(f'window of range {range_select}, code {code}, mismatch {mismatch}')
    assert ngspice.vref_window(range_select, code, mismatch) == pytest.approx((low, high), abs=1e-12)


def test_pin_parameters_of_the_pin_block():
    print('the pin block holds the default code and the window')
    values = ngspice.pin_parameters()
    assert values['default_code'] == 16
    assert (values['window_corner'], values['window_code'], values['window_sample']) == (0.03, 0.06, 0.075)


@pytest.mark.parametrize('name, message', [
    ('pins_no_window_code.inc', 'no .param window_code'),
    ('pins_garbled.inc', 'window_code=0.06e is not a number'),
    ('missing.inc', 'cannot read the pin block'),
])
def test_bad_pin_block_fails(name, message):
    print(f'{name} must not give a window')
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.pin_parameters(CASES / name)


@pytest.mark.parametrize('range_select, code, mismatch', [(0, 16, 0), (1, 16, 0), (0, 3, 1), (1, 31, 1)])
def test_deck_window_matches(tmp_path, range_select, code, mismatch):
    print(f'ngspice reads the same window from the pin block at range {range_select}, code {code}')
    text = f"""* window of the pin block
.param MC_MM_SWITCH={mismatch} vdd=1.8 range_select={range_select} code={code}
.include {ngspice.ROOT}/benches/pins.inc
vsupply source 0 {{vdd}}
rvref vref 0 1meg
.control
set numdgt=12
op
let vref_low = v(target)*(1 - v(window))
let vref_high = v(target)*(1 + v(window))
print vref_low vref_high
.endc
.end
"""
    output = ngspice.run(text, tmp_path, 'window')
    printed = dict(re.findall(r'^(vref_low|vref_high) = (\S+)$', output, re.MULTILINE))
    low, high = ngspice.vref_window(range_select, code, mismatch)
    assert float(printed['vref_low']) == pytest.approx(low, rel=1e-9)
    assert float(printed['vref_high']) == pytest.approx(high, rel=1e-9)


@pytest.mark.parametrize('name, expected', [('header_nominal.spice', False), ('header_sample.spice', True)])
def test_mismatch_sample_from_header(name, expected):
    print(f'{name} is a mismatch sample: {expected}')
    assert ngspice.mismatch_sample(CASES / name) is expected


def test_mismatch_sample_needs_the_switch():
    print('a header without the mismatch switch must fail')
    with pytest.raises(ngspice.SimulationError, match='sets no MC_MM_SWITCH'):
        ngspice.mismatch_sample(CASES / 'header_no_switch.spice')


def test_mismatch_sample_from_signoff(monkeypatch):
    print('the header comes from SIGNOFF_HEADER inside a signoff run')
    monkeypatch.setenv('SIGNOFF_HEADER', str(CASES / 'header_sample.spice'))
    monkeypatch.setenv('SIGNOFF_NETLIST', str(CASES / 'missing.spice'))
    monkeypatch.setenv('SIGNOFF_DIR', str(CASES))
    assert ngspice.mismatch_sample()
