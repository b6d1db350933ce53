"""Slope part of the model table"""

import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'tools'))

import model_table  # noqa: E402

SLOPES = [-3.0, 1.0, 4.0, -6.5]
VREF = [999.0, 1000.5, 1001.0, 998.0]


NOTE = 'slope: mirror_ratio is not reachable on this netlist, bandgap_core has no net da1, do1\n'


def sample_log(slope, vref, mirror=True):
    lines = [f'slope_ppm = {slope}', f'vref_27_mv = {vref}']
    for point in model_table.SLOPE_POINTS:
        lines += [f'vbe1_{point}_mv = 608.9', f'dvbe_{point}_mv = 54.68', f'r0_{point}_mv = 54.9',
                  f'full_offset_{point}_uv = -224.6', f'tap_offset_{point}_uv = 112.4']
        if mirror:
            lines.append(f'mirror_ratio_{point} = 0.99987')
    return '\n'.join(lines) + '\n'


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / 'spec'
    for sample, (slope, vref) in enumerate(zip(SLOPES, VREF), start=1):
        folder = spec / 'slope' / f'tt_sample_{sample}'
        folder.mkdir(parents=True)
        (folder / 'command.log').write_text('slope: 27 C vref 1000 mV\n' + sample_log(slope, vref))
    (spec / 'values.csv').write_text('row,where,value,unit,netlist\n'
                                     f'slope_spread,"tt, sigma of {len(SLOPES)} samples",4.25,ppm/C,schematic\n')
    return spec


def test_slope_entries(run):
    print('mean and correlation over the samples, sigma as the run gives it')
    count, entries = model_table.slope_entries(run, model_table.rows(run))
    numbers = {name: number for name, number, _ in entries}
    assert count == len(SLOPES)
    assert numbers['Slope at 27 C before trim, mean'] == pytest.approx(statistics.mean(SLOPES))
    assert numbers['Slope at 27 C before trim, sigma'] == 4.25
    assert numbers['Correlation of the slope with vref at 27 C'] == pytest.approx(statistics.correlation(SLOPES, VREF))


def test_largest_slopes_first(run):
    print('the trace starts with the sample of largest |slope|')
    rows, _ = model_table.slope_trace(run, model_table.rows(run))
    samples = [sample for sample, _, _ in rows]
    assert samples == [4, 3, 1, 2]


def test_missing_sample_fails(run):
    print('a sample folder that is gone must fail')
    (run / 'slope' / 'tt_sample_2' / 'command.log').unlink()
    (run / 'slope' / 'tt_sample_2').rmdir()
    with pytest.raises(model_table.RunError, match='holds 3 samples at tt, the row 4'):
        model_table.slope_lines(run, model_table.rows(run))


def test_missing_figure_fails(run):
    print('a sample without one of its terms must fail')
    log = run / 'slope' / 'tt_sample_3' / 'command.log'
    log.write_text(log.read_text().replace('tap_offset_125_uv = 112.4\n', ''))
    with pytest.raises(model_table.RunError, match='holds no tap_offset_125_uv'):
        model_table.slope_lines(run, model_table.rows(run))


def test_missing_statistic_fails(run):
    print('a run without the row statistic must fail')
    (run / 'values.csv').write_text('row,where,value,unit,netlist\n')
    with pytest.raises(model_table.RunError, match='no statistic of slope_spread'):
        model_table.slope_lines(run, model_table.rows(run))


def test_unreachable_term_is_named(run):
    print('a term out of reach on every sample leaves its column out and is named')
    for sample, (slope, vref) in enumerate(zip(SLOPES, VREF), start=1):
        log = run / 'slope' / f'tt_sample_{sample}' / 'command.log'
        log.write_text(NOTE + sample_log(slope, vref, mirror=False))
    lines = model_table.slope_lines(run, model_table.rows(run))
    header = next(line for line in lines if line.startswith('| Sample'))
    assert 'Mirror ratio' not in header
    assert lines[-1] == ("The slope bench could not reach mirror_ratio on this run's netlist: "
                         "bandgap_core has no net da1, do1.")


def test_term_out_of_reach_on_some_samples_fails(run):
    print('a term out of reach on one sample only must fail')
    log = run / 'slope' / 'tt_sample_2' / 'command.log'
    log.write_text(NOTE + sample_log(SLOPES[1], VREF[1], mirror=False))
    with pytest.raises(model_table.RunError, match='out of reach on some samples'):
        model_table.slope_lines(run, model_table.rows(run))
