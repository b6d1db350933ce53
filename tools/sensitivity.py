#!/usr/bin/env python3
"""Mismatch sensitivity of the untrimmed output"""

import argparse
import math
import re
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / 'tools'))
from bandgap import ngspice  # noqa: E402
import netlist  # noqa: E402
from netlist import CELLS  # noqa: E402

NETLISTS = ROOT / 'build/xschem'
WORK = ROOT / 'build/sensitivity'
PDK_ROOT = os.environ.get('PDK_ROOT', '/opt/pdk')
TEMPERATURES = (-40, 27, 125)
REFERENCE = 27
KELVIN = 273.15
WINDOW = (0.97, 1.03)

# kit mismatch: threshold in mV um, resistors and pnp Is in %
VTH_COEFFICIENT = {'nfet_01v8': 3.36, 'nfet_01v8_lvt': 5.46, 'pfet_01v8': 5.86,
                   'pfet_01v8_hvt': 5.50, 'pfet_01v8_lvt': 10.89}
RESISTOR_COEFFICIENT = {'res_high_po': 2.06, 'res_generic_po': 12.0}
PNP_IS_SIGMA = 0.22

# central difference steps
STEP = {'gate': 1.0, 'resistor': 0.2, 'pnp': 1.0}
UNIT = {'gate': 'mV', 'resistor': '%', 'pnp': '% Is'}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

HEADER_FILES = [
    'continuous/parameters_fet_tt.spice', 'continuous/parameters_res_nom.spice',
    'continuous/parameters_cap_nom.spice', 'continuous/models_global.spice',
    'continuous/models_fet.spice', 'continuous/models_bjt.spice', 'continuous/models_diodes.spice',
    'continuous/models_resistors.spice', 'continuous/models_capacitors.spice', 'corners/tt.spice',
    'corners/tt/specialized_cells.spice', 'rescap/res_typical__cap_typical.spice',
    'rescap/res_typical__cap_typical__lin.spice']

TAP = 'string 60 % tap ratio'
TAP_RATIO = 0.6
DEFAULT_CODE = int(re.search(r'default_code=(\d+)', (ROOT / 'benches/pins.inc').read_text())[1])


DEVICES = {}


def devices(cell):
    if cell not in DEVICES:
        DEVICES[cell] = netlist.read(cell, NETLISTS)[1]
    return DEVICES[cell]


def group(cell, pattern):
    """Return the devices of a cell whose names match the pattern exactly."""
    return [device.name for device in devices(cell) if re.fullmatch(pattern, device.name)]


def string_units():
    """Return the output string's units from out_1v0 down, and how many sit above out_0v6."""
    units = {device.nets['P']: device for device in devices('bandgap_core') if re.fullmatch(r'RS\[\d+\]', device.name)}
    order, node, above = [], 'out_1v0', None
    while node in units:
        if node == 'out_0v6':
            above = len(order)
        order.append(units[node].name)
        node = units[node].nets['M']
    if node != 'vss' or above is None or len(order) != len(units):
        raise SensitivityError('the output string does not run from out_1v0 through out_0v6 to vss')
    return order, above


def trim_units_in_series(code):
    """Return the trim units of the segments that the code leaves in series."""
    return [name for bit in range(5) if not (code >> bit) & 1
            for name in group('bandgap_core', rf'RT{bit}(\[\d+\])?')]


def contributors():
    """Each contributor: label, cell, kind, devices with their weights. A gate group shares one
    source in series with its common gate; every resistor or pnp of a group gets its own series
    source, scaled by its weight."""
    amp = 'bandgap_amp'
    core = 'bandgap_core'
    entries = [
        ('amplifier pair, inn side', amp, 'gate', group(amp, r'M1(\[\d+\])?')),
        ('amplifier pair, inp side', amp, 'gate', group(amp, r'M2(\[\d+\])?')),
    ]
    for name, role in (('M3', 'load'), ('M4', 'load'), ('M6', 'second-stage mirror'),
                       ('M7', 'second-stage mirror'), ('M8', 'second-stage mirror'),
                       ('M9', 'second-stage mirror')):
        entries.append((f'amplifier {role} {name}', amp, 'gate', group(amp, rf'{name}(\[\d+\])?')))
    for name in ('R3', 'R4', 'R6', 'R7', 'R8', 'R9'):
        entries.append((f'amplifier degeneration {name}', amp, 'resistor', group(amp, name)))
    for leg, label in (('A', 'leg A'), ('B', 'leg B'), ('O', 'output leg')):
        entries += [
            (f'{label} mirror units', core, 'gate', group(core, rf'MM{leg}\[\d+\]')),
            (f'{label} degeneration', core, 'resistor', group(core, rf'RD{leg}\d\[\d+\]')),
            (f'{label} cascode', core, 'gate', group(core, rf'MC{leg}\[\d+\]')),
        ]
    for leg in 'AB':
        for half, label in (('T', 'top'), ('B', 'bottom')):
            entries += [
                (f'R1{leg} {label} half, high_po', core, 'resistor', group(core, rf'R1{leg}{half}H\d+\[\d+\]')),
                (f'R1{leg} {label} half, generic', core, 'resistor', group(core, rf'R1{leg}{half}G\[\d+\]')),
            ]
    units, above = string_units()
    entries += [
        ('R0 fixed part', core, 'resistor', group(core, r'R0\[\d+\]')),
        (f'R0 trim units in series (code {DEFAULT_CODE})', core, 'resistor', trim_units_in_series(DEFAULT_CODE)),
        ('R_out (the whole string)', core, 'resistor', units),
        (TAP, core, 'resistor', [(name, -TAP_RATIO / (1 - TAP_RATIO)) for name in units[:above]]
         + [(name, 1.0) for name in units[above:]]),
        ('Q1', core, 'pnp', ['Q1']),
        ('Q2 units (all eight)', core, 'pnp', group(core, r'Q2\[\d+\]')),
    ]
    return [entry for entry in entries if entry[3]]


class SensitivityError(RuntimeError):
    """A run that failed, or a result that cannot be trusted."""


def weighted(devices):
    return [device if isinstance(device, tuple) else (device, 1.0) for device in devices]


def device_table(cell):
    return {device.name: (device.model, {key: device.number(key) for key in ('W', 'L')})
            for device in devices(cell) if 'W' in device.parameters}


def sigma(label, cell, kind, devices):
    """Return the 1 sigma of the contributor's perturbation, in its own unit."""
    table = device_table(cell)
    names = [name for name, _ in weighted(devices)]
    if kind == 'pnp':
        return PNP_IS_SIGMA / math.sqrt(len(names))
    values = []
    for name in names:
        symbol, parameters = table[name]
        area = math.sqrt(parameters['W'] * parameters['L'])
        coefficient = VTH_COEFFICIENT[symbol] if kind == 'gate' else RESISTOR_COEFFICIENT[symbol]
        values.append(coefficient / area)
    if label == TAP:
        above = sum(1 for _, weight in weighted(devices) if weight < 0)
        top = values[0] / math.sqrt(above)
        bottom = values[0] / math.sqrt(len(values) - above)
        return (1 - TAP_RATIO) * math.hypot(top, bottom)
    if len(set(values)) != 1:
        raise SensitivityError(f'{label}: devices of unequal size in one group')
    return values[0] / math.sqrt(len(values))


def read_cells():
    """Return each cell's netlist with continuation lines joined."""
    text = {}
    for cell in CELLS:
        path = NETLISTS / f'{cell}.spice'
        if not path.exists():
            raise SensitivityError(f'{path} is missing; run make netlists first')
        text[cell] = path.read_text().replace('\n+', ' ')
    return text


def perturb(text, tag, label, kind, devices, value):
    """Return the cell text with series sources of the given value inserted."""
    lines = text.splitlines()
    weights = {f'x{name}'.lower(): weight for name, weight in weighted(devices)}
    extra = []
    gates = set()
    found = set()
    for number, line in enumerate(lines):
        words = line.split()
        weight = weights.get(words[0].lower()) if words else None
        if weight is None:
            continue
        found.add(words[0].lower())
        name = re.sub(r'\W', '_', words[0][1:].lower())

        # gate group: one flat source in series with the common gate
        if kind == 'gate':
            gates.add(words[2])
            words[2] = f'{words[2]}_{tag}'

        # resistor: a source that follows the resistor's own drop is a change of R
        elif kind == 'resistor':
            node, other = words[1], words[2]
            inner = re.sub(r'\W', '_', f'{node}_{name}_{tag}')
            words[1] = inner
            extra.append(f'b{name}_{tag} {node} {inner} v = {weight * value / 100:.9g}'
                         f' * (v({inner}) - v({other}))')

        # pnp: an Is error is a V_BE step of V_T ln(1 + error) at the emitter
        else:
            node = words[3]
            inner = re.sub(r'\W', '_', f'{node}_{name}_{tag}')
            words[3] = inner
            extra.append(f'b{name}_{tag} {node} {inner} v = -8.617333e-5 * (temper + {KELVIN})'
                         f' * ln(1 + {weight * value / 100:.9g})')
        lines[number] = ' '.join(words)
    missing = set(weights) - found
    if missing:
        raise SensitivityError(f'{label}: {", ".join(sorted(missing))} not found in the netlist')
    if kind == 'gate':
        if len(gates) != 1:
            raise SensitivityError(f'{label}: the devices do not share one gate')
        gate = gates.pop()
        extra.append(f'v{tag} {gate}_{tag} {gate} dc {value * 1e-3:.9g}')
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == '.ends')
    return '\n'.join(lines[:end] + extra + lines[end:]) + '\n'


def control():
    lines = ['set numdgt=12']
    for temperature in TEMPERATURES:
        lines += [f'option temp={temperature}',
                  'tran 0.5u 300u',
                  'let vref_end = v(vref)[length(v(vref)) - 1]',
                  'let tap_end = v(xdut.out_0v6)[length(v(vref)) - 1]',
                  'let vbe_end = v(xdut.xcore.a)[length(v(vref)) - 1]',
                  f'echo "point {temperature}"',
                  'print vref_end', 'print tap_end', 'print vbe_end',
                  'destroy all']
    return '\n'.join(lines)


def parse(output, name):
    """Return {temperature: (vref, tap, vbe)} from one run's output."""
    points = {}
    current = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == 'point':
            current = int(words[1])
            points[current] = {}
        elif current is not None and len(words) == 3 and words[1] == '=' and words[0].endswith('_end'):
            points[current][words[0]] = float(words[2])
    result = {}
    for temperature in TEMPERATURES:
        values = points.get(temperature, {})
        if set(values) != {'vref_end', 'tap_end', 'vbe_end'}:
            raise SensitivityError(f'{name}: no complete point at {temperature} C')
        vref = values['vref_end']
        if not WINDOW[0] < vref < WINDOW[1]:
            raise SensitivityError(f'{name}: vref {vref:.6f} V at {temperature} C, the core is not running')
        result[temperature] = (vref, values['tap_end'], values['vbe_end'])
    return result


def simulate(name, cells, header):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / '.spiceinit').write_text(SPICEINIT)
    netlist = folder / 'cells.spice'
    netlist.write_text(''.join(cells[cell] for cell in CELLS))
    text = ngspice.deck(header, netlist, 0, DEFAULT_CODE, control())
    try:
        output = ngspice.run(text, folder, name)
    except ngspice.SimulationError as failure:
        raise SensitivityError(str(failure)) from None
    result = parse(output, name)
    print(f'sensitivity: {name} ' + ' '.join(f'{t} C {v[0] * 1000:.4f} mV' for t, v in result.items()),
          file=sys.stderr)
    return result


def write_header():
    kit = Path(PDK_ROOT) / 'sky130A/libs.tech/combined'
    lines = ['* tt', '.param MC_MM_SWITCH=0', '.param MC_PR_SWITCH=0', '.param corner_factor=1',
             '.param process_mc_factor=1', '.param mismatch_factor=1']
    lines += [f'.include {kit / name}' for name in HEADER_FILES]
    lines += ['.option seed=1', '.temp 27', '.param vdd=1.8']
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / 'header.spice'
    path.write_text('\n'.join(lines) + '\n')
    return path


def check_repeats(runs, nominal, order):
    """Fail when a run repeats the nominal value or the value of the run before it."""
    previous = None
    for name, judged in order:
        for temperature in TEMPERATURES:
            value = runs[name][temperature][judged]
            if value == nominal[temperature][judged]:
                raise SensitivityError(f'{name}: repeats the nominal value at {temperature} C')
            if previous is not None and value == runs[previous][temperature][judged]:
                raise SensitivityError(f'{name}: repeats the value of {previous} at {temperature} C')
        previous = name


def fit_ptat_share(values):
    """Return the PTAT share at 27 C of a fit a + b T / T27 to three points."""
    kelvin = np.array(TEMPERATURES) + KELVIN
    basis = np.column_stack([np.ones(3), kelvin / (REFERENCE + KELVIN)])
    (flat, ptat), *_ = np.linalg.lstsq(basis, np.array(values), rcond=None)
    return ptat / (flat + ptat)


def shape(share, ctat_share):
    """Name the shape nearest a fitted PTAT share, along CTAT, flat, PTAT."""
    references = [('CTAT', ctat_share), ('flat', 0.0), ('PTAT', 1.0)]
    for name, value in references:
        if abs(share - value) <= 0.25:
            return name
    if share > 1.0:
        return 'steeper than PTAT'
    if share < ctat_share:
        return 'steeper than CTAT'
    lower = max((entry for entry in references if entry[1] < share), key=lambda entry: entry[1])
    upper = min((entry for entry in references if entry[1] > share), key=lambda entry: entry[1])
    return f'{lower[0]} to {upper[0]}'


def trimmed_slope(errors_mv):
    """Return the box slope in ppm/C that a one-point PTAT trim at 27 C leaves."""
    kelvin = np.array(TEMPERATURES) + KELVIN
    errors = np.array(errors_mv)
    residual = errors - errors[1] * kelvin / (REFERENCE + KELVIN)
    span = TEMPERATURES[-1] - TEMPERATURES[0]
    return (residual.max() - residual.min()) / 1000 / span * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--only', help='run only contributors whose label contains this text')
    arguments = parser.parse_args()

    selected = [entry for entry in contributors() if not arguments.only or arguments.only in entry[0]]
    cells = read_cells()
    header = write_header()

    # build one run for the nominal circuit and two for each contributor
    jobs = [('nominal', dict(cells))]
    for index, (label, cell, kind, devices) in enumerate(selected):
        for sign, suffix in ((1, 'up'), (-1, 'down')):
            changed = dict(cells)
            changed[cell] = perturb(cells[cell], f'p{index}', label, kind, devices, sign * STEP[kind])
            jobs.append((f'c{index:02d}_{suffix}', changed))

    # run two at a time
    print(f'sensitivity: {len(jobs)} runs at {", ".join(map(str, TEMPERATURES))} C, tt, 1.8 V',
          file=sys.stderr)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, name, changed, header) for name, changed in jobs}
        runs = {name: future.result() for name, future in futures.items()}

    nominal = runs['nominal']
    order = []
    for index, (label, *_rest) in enumerate(selected):
        judged = 1 if label == TAP else 0
        order += [(f'c{index:02d}_up', judged), (f'c{index:02d}_down', judged)]
    check_repeats(runs, nominal, order)

    ctat_share = fit_ptat_share([nominal[t][2] for t in TEMPERATURES])

    # table of sensitivities, sigma at the output and slope after trim
    rows = []
    total_sigma = total_slope = 0.0
    for index, (label, cell, kind, devices) in enumerate(selected):
        judged = 1 if label == TAP else 0
        up, down = runs[f'c{index:02d}_up'], runs[f'c{index:02d}_down']
        slopes = [(up[t][judged] - down[t][judged]) * 1000 / (2 * STEP[kind]) for t in TEMPERATURES]
        unit_sigma = sigma(label, cell, kind, devices)
        errors = [value * unit_sigma for value in slopes]
        share = fit_ptat_share(slopes)
        slope = trimmed_slope(errors) if judged == 0 else float('nan')
        output_sigma = abs(errors[1])
        if judged == 0:
            total_sigma = math.hypot(total_sigma, output_sigma)
            total_slope = math.hypot(total_slope, slope)
        rows.append((label + (' (0.600 V output)' if judged else ''), f'mV/{UNIT[kind]}',
                     *(f'{value:.3f}' for value in slopes), shape(share, ctat_share), f'{share:.2f}',
                     f'{unit_sigma:.4g} {UNIT[kind]}', f'{output_sigma:.2f}',
                     '' if judged else f'{slope:.1f}'))

    headings = ('Contributor', 'Unit', '-40 C', '27 C', '125 C', 'Shape', 'PTAT share',
                '1 sigma', 'Output sigma (mV)', 'Slope after trim (ppm/C)')
    rows.append(('Sum in quadrature (1.000 V)', '', '', '', '', '', '', '', f'{total_sigma:.2f}',
                 f'{total_slope:.1f}'))
    widths = [max(len(str(row[column])) for row in rows + [headings]) for column in range(len(headings))]
    rule = '  '.join('=' * width for width in widths)
    print(rule)
    print('  '.join(heading.ljust(width) for heading, width in zip(headings, widths)))
    print(rule)
    for row in rows:
        print('  '.join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(rule)
    print(f'CTAT reference: V_BE of Q1 in the nominal run, PTAT share {ctat_share:.2f}; '
          f'nominal vref {", ".join(f"{nominal[t][0] * 1000:.2f}" for t in TEMPERATURES)} mV')


if __name__ == '__main__':
    try:
        main()
    except SensitivityError as failure:
        sys.exit(f'sensitivity: {failure}')
