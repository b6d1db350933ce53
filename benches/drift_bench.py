#!/usr/bin/env python3
"""Box-method drift after a one-point trim at 27 C."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bandgap import ngspice
from bandgap.drift import box_drift_ppm
from trim_bench import trim

TEMPERATURES = np.arange(-40, 126, 5)
FAILING_PPM = 1e6


def sweep(header, netlist, folder, range_select, code):
    """Return the temperatures and vref of one range, each point from its own start-up."""
    points = np.array(ngspice.start_up(header, netlist, folder, f'sweep_range{range_select}',
                                       range_select, code, TEMPERATURES))
    np.savetxt(folder / f'sweep_range{range_select}.txt', points, fmt='%.10g',
               header='temperature_c vref_v')
    return points[:, 0], points[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--code', type=int, choices=range(32), metavar='0..31',
                        help='sweep at this code instead of the one the trim finds')
    arguments = parser.parse_args()

    header, netlist, folder = ngspice.signoff_paths()
    if arguments.code is None:
        code, _ = trim(header, netlist, folder)
    else:
        code = arguments.code
    print(f'trim_code = {code}')
    mismatch = ngspice.mismatch_sample()

    # Sweep only the 1.000 V range on a mismatch sample, the one range that the
    # mismatch row judges, because the samples' sweeps take most of the run.
    ranges = ((0, 'tc_1v0_ppm'),) if mismatch else ((0, 'tc_1v0_ppm'), (1, 'tc_0v6_ppm'))
    for range_select, name in ranges:
        temperatures, vref = sweep(header, netlist, folder, range_select, code)
        low, high = ngspice.vref_window(range_select, code, mismatch)

        # A point outside the window is a dead or false state, not drift.
        outside = (vref < low) | (vref > high)
        if outside.any():
            print(f'drift: range {range_select} leaves the window at {temperatures[outside]} C',
                  file=sys.stderr)
            print(f'{name} = {FAILING_PPM:g}')
            continue

        tc = box_drift_ppm(temperatures, vref)
        print(f'drift: range {range_select} code {code} from {vref.min() * 1000:.3f} '
              f'to {vref.max() * 1000:.3f} mV', file=sys.stderr)
        print(f'{name} = {tc:.4f}')


if __name__ == '__main__':
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        sys.exit(f'drift bench: {failure}')
