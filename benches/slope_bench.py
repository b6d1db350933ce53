#!/usr/bin/env python3
"""Slope at 27 C before trim"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'tools'))

import numpy as np

from bandgap import ngspice
from bandgap.drift import slope_at
from netlist import NetlistError, read_cells  # noqa: E402

TEMPERATURES = (-40, 0, 27, 75, 125)
TRACED = {-40: 'm40', 27: '27', 125: '125'}
FAILING_PPM = 1e6

# Terms of the core at each point, as name, expression and printed unit. The
# core's ports carry the names of the top level's nets (xdut.s5), its inner
# nets their own (xdut.xcore.a).
CORE = 'xdut.xcore'
DEGENERATION_OUT = ' + '.join(f'(v(vdd) - v({CORE}.do{unit}))' for unit in range(1, 5))
DEGENERATION_A = ' + '.join(f'(v(vdd) - v({CORE}.da{unit}))' for unit in range(1, 5))
TERMS = (
    ('vbe1', f'v({CORE}.a)', 'mv'),
    ('vbe2', 'v(xdut.s5)', 'mv'),
    ('dvbe', f'v({CORE}.a) - v(xdut.s5)', 'mv'),
    ('r0', f'v({CORE}.b) - v(xdut.s5)', 'mv'),
    ('r0_fixed', f'v({CORE}.b) - v(xdut.s0)', 'mv'),
    ('full_offset', f'v({CORE}.a) - v({CORE}.b)', 'uv'),
    ('tap_offset', 'v(xdut.tap_b) - v(xdut.tap_a)', 'uv'),
    ('mirror_ratio', f'({DEGENERATION_OUT})/({DEGENERATION_A})', ''),
)
SCALE = {'mv': 1e3, 'uv': 1e6, '': 1.0}
FORMAT = {'mv': '.4f', 'uv': '.2f', '': '.6f'}
PRINTED = re.compile(r'^(\w+)_end\s*=\s*(\S+)\s*$')
INNER = re.compile(rf'v\({re.escape(CORE)}\.(\w+)\)')


def core_nets(netlist):
    """Return the nets of the core in the netlist that signoff hands the bench."""
    try:
        core = read_cells(netlist).get('bandgap_core')
    except NetlistError as error:
        raise ngspice.SimulationError(f'{netlist} holds no complete bandgap_core: {error}') from None
    if core is None:
        raise ngspice.SimulationError(f'{netlist} holds no complete bandgap_core')
    nets = set(core.ports)
    for device in core.devices:
        nets.update(device.nodes)
    for _, plus, minus, _ in core.capacitors:
        nets.update((plus, minus))
    return nets


def reachable_terms(netlist):
    """Return the terms whose inner nets the core's netlist names, and note the others."""
    nets = core_nets(netlist)
    terms = []
    for term in TERMS:
        missing = sorted({net for net in INNER.findall(term[1]) if net not in nets})
        if missing:
            print(f'slope: {term[0]} is not reachable on this netlist, bandgap_core has no net '
                  f'{", ".join(missing)}', file=sys.stderr)
        else:
            terms.append(term)
    return terms


def control(terms):
    """Return control lines that start the reference up at each temperature and print its terms."""
    after = []
    for name, expression, _ in terms:
        after += [f'let {name}_trace = {expression}',
                  f'let {name}_end = {name}_trace[length({name}_trace) - 1]',
                  f'print {name}_end']
    return ngspice.startup_points(TEMPERATURES, after)


def parse_terms(output, expected):
    """Return {temperature: {term: value}} from the lines that follow each point."""
    terms = {}
    current = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == 'point':
            current = float(words[1])
            if current in terms:
                raise ngspice.SimulationError(f'point {current:g} C printed twice')
            terms[current] = {}
            continue
        printed = PRINTED.match(line.strip())
        if current is not None and printed and printed[1] != 'vref':
            try:
                terms[current][printed[1]] = float(printed[2])
            except ValueError:
                raise ngspice.SimulationError(f'{printed[1]} at {current:g} C is {printed[2]!r}') from None

    # Every term at every point
    names = {name for name, _, _ in expected}
    for temperature in TEMPERATURES:
        found = set(terms.get(float(temperature), {}))
        if found != names:
            raise ngspice.SimulationError(f'terms at {temperature} C: missing {sorted(names - found)}, '
                                          f'unexpected {sorted(found - names)}')
    return terms


def main():
    header, netlist, folder = ngspice.signoff_paths()
    code = int(ngspice.pin_parameters()['default_code'])
    low, high = ngspice.vref_window(0, code, ngspice.mismatch_sample())
    print(f'slope: code {code}, window {low:.4f} to {high:.4f} V', file=sys.stderr)

    # Start the reference up once at each temperature
    reachable = reachable_terms(netlist)
    text = ngspice.deck(header, netlist, 0, code, control(reachable))
    output = ngspice.run(text, folder, 'slope')
    points = ngspice.parse_points(output, TEMPERATURES)
    terms = parse_terms(output, reachable)
    temperatures, vref = np.array(points).T
    table = [[t, v] + [terms[t][name] for name, _, _ in reachable] for t, v in points]
    np.savetxt(folder / 'slope_points.txt', table, fmt='%.9g',
               header='temperature_c vref_v ' + ' '.join(name for name, _, _ in reachable))
    for temperature, value in points:
        print(f'slope: {temperature:g} C vref {value * 1000:.4f} mV', file=sys.stderr)

    # A point outside the window is a dead or false state
    outside = (vref < low) | (vref > high)
    if outside.any():
        print(f'slope: vref leaves the window {low:.4f} to {high:.4f} V at {temperatures[outside]} C',
              file=sys.stderr)
        print(f'slope_ppm = {FAILING_PPM:g}')
        return

    print(f'slope_ppm = {slope_at(temperatures, vref):.4f}')
    print(f'vref_27_mv = {vref[temperatures == 27.0][0] * 1000:.4f}')

    # Trace the slope to the core's own terms
    for temperature, suffix in TRACED.items():
        for name, _, unit in reachable:
            value = terms[float(temperature)][name] * SCALE[unit]
            label = f'{name}_{suffix}' + (f'_{unit}' if unit else '')
            print(f'{label} = {value:{FORMAT[unit]}}')


if __name__ == '__main__':
    try:
        main()
    except (ngspice.SimulationError, FileNotFoundError, ValueError) as failure:
        sys.exit(f'slope bench: {failure}')
