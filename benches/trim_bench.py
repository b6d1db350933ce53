#!/usr/bin/env python3
"""One-point trim at 27 C, checked on both ranges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bandgap import ngspice
from bandgap.trim import search_code

TARGET_1V0 = 1.000
TARGET_0V6 = 0.600
TRIM_TEMPERATURE = 27


def measure_at(header, netlist, folder, range_select, code):
    """Start the reference up at 27 C and return vref in volts."""
    (_, vref), = ngspice.start_up(header, netlist, folder, f'range{range_select}_code{code}',
                                  range_select, code, [TRIM_TEMPERATURE])
    print(f'trim: range {range_select} code {code:2d} vref {vref * 1000:.3f} mV', file=sys.stderr)
    return vref


def trim(header, netlist, folder):
    """Return the code nearest 1.000 V on the 1.000 V range and its vref."""
    return search_code(lambda code: measure_at(header, netlist, folder, 0, code), TARGET_1V0)


def main():
    header, netlist, folder = ngspice.signoff_paths()
    code, vref_1v0 = trim(header, netlist, folder)
    vref_0v6 = measure_at(header, netlist, folder, 1, code)
    print(f'trim_code = {code}')
    print(f'error_1v0_mv = {(vref_1v0 - TARGET_1V0) * 1000:.4f}')
    print(f'error_0v6_mv = {(vref_0v6 - TARGET_0V6) * 1000:.4f}')


if __name__ == '__main__':
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        sys.exit(f'trim bench: {failure}')
