#!/usr/bin/env python3
"""Drift plot from the last signoff run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

RUN = Path('build/signoff/bandgap/spec/drift')
CORNERS = ('tt', 'ss_cold', 'ff_hot')


def main(output='doc/drift.png'):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharex=True)
    for range_select, axis, title in ((0, axes[0], '1.000 V range'), (1, axes[1], '0.600 V range')):
        for corner in CORNERS:
            path = RUN / corner / f'sweep_range{range_select}.txt'
            if not path.exists():
                sys.exit(f'plot_drift: {path} is missing; run make check first')
            temperature, vref = np.loadtxt(path, unpack=True)
            axis.plot(temperature, vref * 1000, label=corner)
            print(f'plot_drift: {corner} range {range_select}, {len(temperature)} points')
        axis.set_title(title)
        axis.set_xlabel('temperature (C)')
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel('VREF after trim at 27 C (mV)')
    axes[0].legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f'plot_drift: wrote {output}')


if __name__ == '__main__':
    main(*sys.argv[1:])
