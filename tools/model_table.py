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
SLOPE_ROW = 'slope_spread'
SLOPE_TERMS = (('vbe1', 'V_BE1', 'mv', '.2f'), ('dvbe', 'dV_BE', 'mv', '.3f'),
               ('r0', 'Across R0', 'mv', '.3f'), ('full_offset', 'V(a) - V(b)', 'uv', '.1f'),
               ('tap_offset', 'Tap offset', 'uv', '.1f'), ('mirror_ratio', 'Mirror ratio', '', '.5f'))
SLOPE_POINTS = ('m40', '27', '125')
LARGEST = 5


class RunError(RuntimeError):
    """A run folder, log or figure that is missing."""


class Figures(dict):
    """The figures that one command bench printed, by name."""

    def __init__(self, path):
        if not path.is_file():
            raise RunError(f'{path} is missing')
        self.text = path.read_text()
        super().__init__((name, float(value)) for name, value in FIGURE.findall(self.text))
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


def sample_count(table, row, corner):
    """Return the number of samples behind a row's statistic, 'CORNER, sigma of N samples'."""
    for place, _ in table.get(row, []):
        match = re.fullmatch(rf'{corner}, [\w/ ]+ of (\d+) samples', place)
        if match:
            return int(match[1])
    raise RunError(f'no statistic of {row} at {corner} in the run')


def model_slope_entries(model, table):
    """Return the model's slope at 27 C before trim and its pnp part, beside the samples' statistics."""
    return [
        ('Slope at 27 C before trim, nominal', model['slope_27_ppm'], None, 'ppm/C'),
        ('Slope at 27 C before trim, sigma', model['slope_27_sigma_ppm'],
         statistic(table, SLOPE_ROW, 'tt'), 'ppm/C'),
        ('Slope at 27 C before trim from the pnps alone, sigma', model['slope_27_pnp_sigma_ppm'],
         statistic(table, 'pnp_slope_spread', 'tt'), 'ppm/C'),
        ('pnp part of the spread, sigma', model['sigma_pnp_mv'], None, 'mV'),
        ('Slope after trim from the pnp part, sigma', model['slope_pnp_ppm'], None, 'ppm/C'),
    ]


def slope_samples(spec, table, corner='tt'):
    """Return the slope bench's figures of every mismatch sample, by sample number."""
    count = sample_count(table, SLOPE_ROW, corner)
    folders = list((spec / 'slope').glob(f'{corner}_sample_*'))
    if len(folders) != count:
        raise RunError(f'{spec / "slope"} holds {len(folders)} samples at {corner}, the row {count}')
    return {sample: Figures(spec / 'slope' / f'{corner}_sample_{sample}' / 'command.log')
            for sample in range(1, count + 1)}


def slope_entries(spec, table, corner='tt'):
    """Return the slope's mean, sigma and correlation with vref at 27 C over the samples."""
    figures = slope_samples(spec, table, corner)
    slopes = [sample['slope_ppm'] for sample in figures.values()]
    vref = [sample['vref_27_mv'] for sample in figures.values()]
    return len(figures), [
        ('Slope at 27 C before trim, mean', statistics.mean(slopes), 'ppm/C'),
        ('Slope at 27 C before trim, sigma', statistic(table, SLOPE_ROW, corner), 'ppm/C'),
        ('Correlation of the slope with vref at 27 C', statistics.correlation(slopes, vref), ''),
    ]


def unreachable_terms(figures):
    """Return the terms that the slope bench noted as out of reach on the run's netlist."""
    notes = {}
    for name, _, _, _ in SLOPE_TERMS:
        noted = [re.search(rf'^slope: {name} is not reachable on this netlist, (.*)$', sample.text, re.MULTILINE)
                 for sample in figures.values()]
        if all(noted):
            notes[name] = noted[0][1]
        elif any(noted):
            raise RunError(f'{name} is out of reach on some samples of the slope bench only')
    return notes


def slope_trace(spec, table, corner='tt'):
    """Return the samples of largest |slope| with their terms at -40, 27 and 125 C, and the terms out of reach."""
    figures = slope_samples(spec, table, corner)
    notes = unreachable_terms(figures)
    largest = sorted(figures, key=lambda sample: -abs(figures[sample]['slope_ppm']))[:LARGEST]
    rows = []
    for sample in largest:
        terms = []
        for name, _, unit, form in SLOPE_TERMS:
            if name not in notes:
                label = f'_{unit}' if unit else ''
                terms.append(' / '.join(f'{figures[sample][f"{name}_{point}{label}"]:{form}}'
                                        for point in SLOPE_POINTS))
        rows.append((sample, figures[sample]['slope_ppm'], terms))
    return rows, notes


def slope_lines(spec, table, corner='tt'):
    count, entries = slope_entries(spec, table, corner)
    lines = ['', f'Slope at 27 C before trim, 1.000 V range, {corner}, {count} mismatch samples (slope bench)', '',
             '| Quantity | Transistors | Unit |', '|---|---|---|']
    lines += [f'| {name} | {number:.4g} | {unit} |' for name, number, unit in entries]

    rows, notes = slope_trace(spec, table, corner)
    shown = [(title, unit) for name, title, unit, _ in SLOPE_TERMS if name not in notes]
    units = {'mv': ' (mV)', 'uv': ' (uV)', '': ''}
    lines += ['', f'The {len(rows)} samples of largest slope, terms at -40 / 27 / 125 C', '',
              '| Sample | Slope (ppm/C) | ' + ' | '.join(f'{title}{units[unit]}' for title, unit in shown) + ' |',
              '|---|---|' + '---|' * len(shown)]
    for sample, slope, terms in rows:
        lines.append(f'| {sample} | {slope:.2f} | ' + ' | '.join(terms) + ' |')
    for name, note in notes.items():
        lines += ['', f'The slope bench could not reach {name} on this run\'s netlist: {note}.']
    return lines


def model_lines(spec, table):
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
            entries += model_slope_entries(model, table)
        for name, predicted, measured, unit in entries:
            shown = '' if measured is None else f'{measured:.4g}'
            lines.append(f'| {name} | {corner} | {predicted:.4g} | {shown} | {unit} |')
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('out', nargs='?', default='build/signoff/bandgap', help='sign-off out folder')
    parser.add_argument('--markdown', type=Path, help='also write the table to this file')
    parser.add_argument('--slope', action='store_true',
                        help='only the slope over the samples, for a folder of the slope bench alone')
    arguments = parser.parse_args()
    spec = Path(arguments.out) / 'spec'
    table = rows(spec)

    lines = [] if arguments.slope else model_lines(spec, table)
    lines += slope_lines(spec, table)
    text = '\n'.join(lines).lstrip('\n') + '\n'
    print(text, end='')
    if arguments.markdown:
        arguments.markdown.write_text(text)


if __name__ == '__main__':
    try:
        main()
    except (RunError, KeyError, ValueError, statistics.StatisticsError) as failure:
        sys.exit(f'model table: {failure}')
