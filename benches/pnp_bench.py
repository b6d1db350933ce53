#!/usr/bin/env python3
"""pnp array on its own"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as blocks  # noqa: E402  (sets the thread limits and the import paths)

import numpy as np  # noqa: E402

from bandgap import model, ngspice  # noqa: E402
from netlist import NetlistError  # noqa: E402

TEMPERATURES = model.SLOPE_TEMPERATURES
EXCESS_TEMPERATURES = (-40.0, 27.0, 125.0)


def run_array(header, parts, currents, folder, without):
    """Hold Q1's units and the Q2 units at the given emitter current at each temperature."""
    lines = [f'.param {switch}=0' for switch in without]
    lines += [device.line() for device in parts['q1'] + parts['q2']]
    lines += ['iq1 0 a dc 1u', 'iq2 0 s5 dc 1u']
    control = []
    for temperature, current in zip(TEMPERATURES, currents):
        control += [f'option temp={temperature:g}', f'alter iq1 dc={current:.6e}', f'alter iq2 dc={current:.6e}',
                    'op', f'echo "array {temperature:g} $&v(a) $&v(s5)"', 'destroy all']
    output = ngspice.run(blocks.block_deck(header, 'pnp array', lines, '\n'.join(control)), folder, 'pnp_array')
    return np.array(blocks.echoed(output, 'array', len(TEMPERATURES)))


def fitted_slope(values, at=27.0):
    """Return the slope at `at` of a quadratic fit over TEMPERATURES, in the unit of values per C."""
    return np.polyfit(np.asarray(TEMPERATURES) - at, values, 2)[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--without', action='append', default=[], metavar='SWITCH',
                        help="set one of the kit's mismatch switches to zero in the array's deck")
    arguments = parser.parse_args()

    header, netlist_path, folder = ngspice.signoff_paths()
    cells = {name: blocks.plain(cell) for name, cell in blocks.netlist.read_cells(netlist_path).items()}
    for name in ('bandgap_core', 'bandgap_trim'):
        if name not in cells:
            raise NetlistError(f'{netlist_path} holds no {name}')
    parts = blocks.split_core(cells['bandgap_core'])
    units = (len(parts['q1']), len(parts['q2']))
    ratio = units[1] / units[0]
    code = int(ngspice.pin_parameters()['default_code'])
    print(f'pnp: {units[0]} Q1 and {units[1]} Q2 units, code {code}', file=sys.stderr)

    # Take the gains from the strips with their mismatch off, so that only the pnps move
    blocks.run_pnps(header, parts, folder, temperatures=TEMPERATURES)
    blocks.run_strips(header, parts, folder, temperatures=TEMPERATURES, nominal=True)
    corner = model.Corner(folder, amplifier=False, mirror=False, trim=False, draws=False)
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    blocks.run_trim(header, cells, parts, corner, folder, vdd, temperatures=TEMPERATURES, codes=[code], nominal=True)
    corner = model.Corner(folder, amplifier=False, mirror=False, draws=False)
    r1a, r_out, r0 = (np.array(values) for values in zip(*[
        (corner.networks(t)['r1a'][0], corner.networks(t)['string'][0], corner.r0(code, t)) for t in TEMPERATURES]))

    # Hold the array at the loop's PTAT current
    thermal = np.array([model.thermal_voltage(t) for t in TEMPERATURES])
    currents = thermal * np.log(ratio) / r0
    if arguments.without:
        print(f'pnp: {", ".join(arguments.without)} set to zero', file=sys.stderr)
    table = run_array(header, parts, currents, folder, arguments.without)
    if not np.allclose(table[:, 0], TEMPERATURES):
        raise ngspice.SimulationError(f'pnp array: points at {table[:, 0].tolist()}')
    vbe1, vbe2 = table[:, 1], table[:, 2]
    delta = vbe1 - vbe2
    output = r_out / r1a * vbe1 + r_out / r0 * delta
    blocks.write_table(folder / 'pnp_array.txt', 'temperature_c emitter_a vbe1_v vbe2_v first_order_output_v',
                       [[float(t), float(i), float(a), float(b), float(o)]
                        for t, i, a, b, o in zip(TEMPERATURES, currents, vbe1, vbe2, output)])

    at_27 = TEMPERATURES.index(27.0)
    for temperature in EXCESS_TEMPERATURES:
        index = TEMPERATURES.index(temperature)
        excess = (delta[index] - thermal[index] * np.log(ratio)) * 1000
        print(f'excess_{blocks.label(temperature)}_mv = {excess:.4f}')
    print(f'emitter_27_ua = {currents[at_27] * 1e6:.4f}')
    print(f'vbe1_27_mv = {vbe1[at_27] * 1000:.4f}')
    print(f'vbe1_slope_mv_per_c = {fitted_slope(vbe1) * 1000:.5f}')
    print(f'output_27_mv = {output[at_27] * 1000:.4f}')
    print(f'output_slope_ppm = {model.slope_ppm(TEMPERATURES, output):.4f}')


if __name__ == '__main__':
    try:
        main()
    except (ngspice.SimulationError, model.BlockError, NetlistError, ValueError) as failure:
        sys.exit(f'pnp bench: {failure}')
