#!/usr/bin/env python3
"""Untrimmed output at every trim code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bandgap import ngspice
from trim_bench import measure_at

CODES = np.arange(32)
FAILING_MIN_MV = 0.0
FAILING_MAX_MV = 1e6


def main():
    header, netlist, folder = ngspice.signoff_paths()

    # Start the reference up at 27 C once for each code
    vref = np.array([measure_at(header, netlist, folder, 0, code) for code in CODES])
    np.savetxt(folder / 'trim_curve.txt', np.column_stack([CODES, vref]), fmt=['%d', '%.9f'],
               header='code vref_volts, 1.000 V range, 27 C')

    # A code outside its window is a dead or false state
    mismatch = ngspice.mismatch_sample()
    windows = np.array([ngspice.vref_window(0, code, mismatch) for code in CODES])
    outside = (vref < windows[:, 0]) | (vref > windows[:, 1])
    if outside.any():
        print(f'trim curve: codes {CODES[outside].tolist()} leave the window', file=sys.stderr)
        print(f'step_min_mv = {FAILING_MIN_MV:g}')
        print(f'step_max_mv = {FAILING_MAX_MV:g}')
        return

    steps = np.diff(vref) * 1000
    print(f'trim curve: code 0 {vref[0] * 1000:.3f} mV, code 31 {vref[-1] * 1000:.3f} mV',
          file=sys.stderr)
    print(f'step_min_mv = {steps.min():.4f}')
    print(f'step_max_mv = {steps.max():.4f}')


if __name__ == '__main__':
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        sys.exit(f'trim curve bench: {failure}')
