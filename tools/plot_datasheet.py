#!/usr/bin/env python3
"""Datasheet curves from a sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ('tt', 'ss_cold', 'ff_hot')
COLOURS = {'tt': 'tab:blue', 'ss_cold': 'tab:green', 'ff_hot': 'tab:red'}
RANGES = {0: '1.000 V range', 1: '0.600 V range'}
STYLES = {0: '-', 1: '--'}

# 600 x 400 px
SIZE = (6.0, 4.0)
DPI = 100


class RunError(RuntimeError):
    """A run folder or curve file that is missing or can't be read."""


def read_table(path):
    """Return the columns of a curve file, skipping '#' lines and a header of names."""
    if not path.is_file():
        raise RunError(f'{path} is missing')
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith('#'):
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows:
                raise RunError(f'{path}: not a number in {line.strip()!r}') from None
    if not rows:
        raise RunError(f'{path} holds no data')
    return np.array(rows).T


class Run:
    """The spec folder of one sign-off out folder."""

    def __init__(self, out):
        self.spec = Path(out) / 'spec'
        if not self.spec.is_dir():
            raise RunError(f'{self.spec} is missing; give the out folder of a sign-off run')

    def curve(self, bench, folder, name):
        path = self.spec / bench / folder / name
        if not path.parent.is_dir():
            raise RunError(f'{path.parent} is missing; the run has no {bench} bench at {folder}')
        if not path.is_file():
            raise RunError(f'{path} is missing; run the {bench} bench again with the present benches')
        return read_table(path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f'plot_datasheet: wrote {path} ({path.stat().st_size // 1024} kB)', flush=True)


def legend_entries(axis):
    """Add a legend of the corners, and of the ranges by line style."""
    handles = [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [plt.Line2D([], [], color='black', linestyle=STYLES[range_select], label=label)
                for range_select, label in RANGES.items()]
    axis.legend(handles=handles, fontsize=8)


def plot_drift(run):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for range_select, axis in zip(RANGES, axes):
        for corner in CORNERS:
            temperature, vref = run.curve('drift', corner, f'sweep_range{range_select}.txt')
            axis.plot(temperature, vref * 1000, color=COLOURS[corner], label=corner)
        axis.set_title(RANGES[range_select], fontsize=10)
        axis.set_xlabel('temperature (°C)')
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel('VREF after trim at 27 °C (mV)')
    axes[0].legend(fontsize=8)
    return figure


def plot_trim(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        code, vref = run.curve('trim_curve', corner, 'trim_curve.txt')
        axis.plot(code, vref * 1000, '.-', color=COLOURS[corner], label=corner)
    axis.axhline(1000, color='grey', linewidth=0.8)
    axis.set_xlabel('trim code (trim4..trim0)')
    axis.set_ylabel('VREF before trim, 27 °C (mV)')
    axis.set_title('Untrimmed output against trim code, 1.000 V range', fontsize=10)
    axis.set_xticks(range(0, 32, 4))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return figure


def plot_psrr(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for range_select in RANGES:
            frequency, rejection = run.curve('psrr', f'{corner}_range_select_{range_select}',
                                             'psrr.txt')
            axis.semilogx(frequency, rejection, STYLES[range_select], color=COLOURS[corner])
    axis.set_xlabel('frequency (Hz)')
    axis.set_ylabel('PSRR (dB)')
    axis.set_title('Supply rejection, default code', fontsize=10)
    axis.grid(True, which='both', alpha=0.3)
    legend_entries(axis)
    return figure


def plot_loop(run):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        frequency, gain_db, phase = run.curve('loop', f'{corner}_range_select_0', 'loop.txt')
        gain_axis.semilogx(frequency, gain_db, color=COLOURS[corner], label=corner)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner])
    gain_axis.axhline(0, color='grey', linewidth=0.8)
    phase_axis.axhline(-180, color='grey', linewidth=0.8)

    # Clip the phase, which winds on past -900 degrees far above the crossing
    phase_axis.set_ylim(-360, 0)
    phase_axis.set_yticks(range(-360, 1, 90))
    gain_axis.set_yticks(range(-100, 101, 50))
    gain_axis.set_ylabel('loop gain (dB)')
    phase_axis.set_ylabel('phase (°)')
    phase_axis.set_xlabel('frequency (Hz)')
    gain_axis.set_title('Loop gain at the amplifier output, 1.000 V range', fontsize=10)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which='both', alpha=0.3)
    gain_axis.legend(fontsize=8)
    return figure


def plot_startup(run):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for range_select, axis in zip(RANGES, axes):
        for corner in CORNERS:
            time, vdd, vref = run.curve('startup', f'{corner}_ramp_us_10_range_select_{range_select}',
                                        'startup.txt')
            axis.plot(time * 1e6, vdd, ':', color=COLOURS[corner], linewidth=0.8)
            axis.plot(time * 1e6, vref, color=COLOURS[corner], label=corner)
        axis.set_title(RANGES[range_select], fontsize=10)
        axis.set_xlabel('time (µs)')
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel('VREF, and vdd dotted (V)')
    axes[0].legend(fontsize=8)
    return figure


def plot_noise(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for range_select in RANGES:
            frequency, density = run.curve('noise', f'{corner}_range_select_{range_select}',
                                           'noise.txt')
            axis.loglog(frequency, density * 1e6, STYLES[range_select], color=COLOURS[corner])
    axis.set_xlabel('frequency (Hz)')
    axis.set_ylabel('output noise density (µV/√Hz)')
    axis.set_title('Output noise, default code', fontsize=10)
    axis.grid(True, which='both', alpha=0.3)
    legend_entries(axis)
    return figure


PLOTS = {'drift': plot_drift, 'trim': plot_trim, 'psrr': plot_psrr, 'loop': plot_loop,
         'startup': plot_startup, 'noise': plot_noise}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('out', nargs='?', default='build/signoff/bandgap', type=Path,
                        help='out folder of the sign-off run (default build/signoff/bandgap)')
    parser.add_argument('--doc', default='doc', type=Path, help='folder for the PNG files')
    arguments = parser.parse_args()

    # Draw every curve before writing any picture, so a missing file leaves doc/ as it was
    figures = {}
    try:
        run = Run(arguments.out)
        for name, plot in PLOTS.items():
            print(f'plot_datasheet: {name} from {run.spec}', flush=True)
            figures[name] = plot(run)
    except RunError as missing:
        sys.exit(f'plot_datasheet: {missing}')

    for name, figure in figures.items():
        save(figure, arguments.doc / f'{name}.png')
    return 0


if __name__ == '__main__':
    sys.exit(main())
