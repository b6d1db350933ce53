#!/usr/bin/env python3
"""Model beside transistors, from one sign-off run"""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

CORNERS = ('tt', 'ss_cold', 'ff_hot')
DEFAULT_CODE = 16
FIGURE = re.compile(r'^(\w+) = (\S+)$', re.MULTILINE)


class RunError(RuntimeError):
    """A run folder, log or figure that is missing."""


class Figures(dict):
    """The figures that one command bench printed, by name."""

    def __init__(self, path):
        if not path.is_file():
            raise RunError(f'{path} is missing')
        super().__init__((name, float(value)) for name, value in FIGURE.findall(path.read_text()))
        self.path = path

    def __missing__(self, name):
        raise RunError(f'{self.path} holds no {name}')


def rows(spec):
    path = spec / 'values.csv'
    if not path.is_file():
        raise RunError(f'{path} is missing')
    table = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            table.setdefault(row['row'], []).append((row['where'], float(row['value'])))
    return table


def value(table, row, where):
    for place, number in table.get(row, []):
        if place == where:
            return number
    raise RunError(f'no value of {row} at {where} in the run')


def samples(table, row):
    found = [number for place, number in table.get(row, []) if ' sample ' in place]
    if not found:
        raise RunError(f'no mismatch samples of {row} in the run')
    return found


def statistic(table, row, corner):
    """Return a row's statistic over the samples, which signoff lists as 'CORNER, sigma of N samples'."""
    for place, number in table.get(row, []):
        if place.startswith(f'{corner},') and 'sigma' in place:
            return number
    raise RunError(f'no sigma of {row} at {corner} in the run')


def trim_step(spec, corner):
    path = spec / 'trim_curve' / corner / 'trim_curve.txt'
    if not path.is_file():
        raise RunError(f'{path} is missing')
    curve = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith('#'):
            code, vref = line.split()
            curve[int(code)] = float(vref)
    return (curve[DEFAULT_CODE + 1] - curve[DEFAULT_CODE]) * 1000


def slope_entries(model, table):
    """The model's slope at 27 C before trim and its pnp part, beside the pnp bench's samples."""
    return [
        ('Slope at 27 C before trim, nominal', model['slope_27_ppm'], None, 'ppm/C'),
        ('Slope at 27 C before trim, sigma', model['slope_27_sigma_ppm'], None, 'ppm/C'),
        ('Slope at 27 C before trim from the pnps alone, sigma', model['slope_27_pnp_sigma_ppm'],
         statistic(table, 'pnp_slope_spread', 'tt'), 'ppm/C'),
        ('pnp part of the spread, sigma', model['sigma_pnp_mv'], None, 'mV'),
        ('Slope after trim from the pnp part, sigma', model['slope_pnp_ppm'], None, 'ppm/C'),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('out', nargs='?', default='build/signoff/bandgap', help='sign-off out folder')
    parser.add_argument('--markdown', type=Path, help='also write the table to this file')
    arguments = parser.parse_args()
    spec = Path(arguments.out) / 'spec'
    table = rows(spec)

    lines = ['| Quantity | Corner | Model | Transistors | Unit |', '|---|---|---|---|---|']
    for corner in CORNERS:
        model = Figures(spec / 'model' / corner / 'command.log')
        drift = Figures(spec / 'drift' / corner / 'command.log')
        entries = [
            ('Untrimmed output at -40, 27, 125 C, largest model error', model['error_mv'], None, 'mV'),
            ('dV_BE above V_T ln 8 at 27 C', model['delta_vbe_excess_mv'], None, 'mV'),
            ('Amplifier offset at the taps', model['offset_uv'], None, 'uV'),
            ('Trim step at the default code, 27 C', model['trim_step_mv'], trim_step(spec, corner), 'mV'),
            ('Trim code', model['trim_code'], drift['trim_code'], ''),
            ('Drift after trim, 1.000 V', model['tc_1v0_ppm'], value(table, 'drift_1v0', corner), 'ppm/C'),
            ('Drift after trim, 0.600 V', model['tc_0v6_ppm'], value(table, 'drift_0v6', corner), 'ppm/C'),
            ('Noise at 1 kHz, 1.000 V', model['noise_1v0_uv'],
             value(table, 'noise_1khz_stretch', f'{corner} range_select=0'), 'uV/rtHz'),
            ('Noise at 1 kHz, 0.600 V', model['noise_0v6_uv'],
             value(table, 'noise_1khz_stretch', f'{corner} range_select=1'), 'uV/rtHz'),
        ]
        if corner == 'tt':
            spread = statistic(table, 'sigma_1v0', corner)
            drifts = samples(table, 'drift_1v0_mismatch')
            entries += [
                ('Spread before trim, sigma', model['sigma_1v0_mv'], spread, 'mV'),
                ('Flat part of the spread, sigma', model['sigma_flat_mv'], None, 'mV'),
                ('CTAT part of the spread, sigma', model['sigma_ctat_mv'], None, 'mV'),
                ('PTAT part of the spread, sigma', model['sigma_ptat_mv'], None, 'mV'),
                ('Slope after trim from the flat part, sigma', model['slope_flat_ppm'], None, 'ppm/C'),
                ('Slope after trim from the CTAT part, sigma', model['slope_ctat_ppm'], None, 'ppm/C'),
                ('Slope after trim from the PTAT part, sigma', model['slope_ptat_ppm'], None, 'ppm/C'),
                ('Drift after trim under mismatch, mean', model['mismatch_drift_mean_ppm'],
                 statistics.mean(drifts), 'ppm/C'),
                ('Share of parts above 30 ppm/C', model['mismatch_drift_over_30_pct'],
                 100 * sum(drift > 30 for drift in drifts) / len(drifts), '%'),
            ]
            entries += slope_entries(model, table)
        for name, predicted, measured, unit in entries:
            shown = '' if measured is None else f'{measured:.4g}'
            lines.append(f'| {name} | {corner} | {predicted:.4g} | {shown} | {unit} |')

    text = '\n'.join(lines) + '\n'
    print(text, end='')
    if arguments.markdown:
        arguments.markdown.write_text(text)


if __name__ == '__main__':
    try:
        main()
    except (RunError, KeyError, ValueError) as failure:
        sys.exit(f'model table: {failure}')
