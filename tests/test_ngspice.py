"""ngspice output parsing of the command benches"""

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
