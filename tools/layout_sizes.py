#!/usr/bin/env python3
"""Core sizes for the layout script"""

import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402


def number(value):
    return str(int(value)) if float(value).is_integer() else str(value)


def one(devices, pattern, key):
    """Return the one value of a parameter that every device matching the pattern shares."""
    values = {device.number(key) for device in devices if re.fullmatch(pattern, device.name)}
    if len(values) != 1:
        raise SystemExit(f'error: devices {pattern} have {key} {sorted(values) or "none"}')
    return number(values.pop())


def count(devices, pattern):
    return sum(1 for device in devices if re.fullmatch(pattern, device.name))


def string_tap(devices):
    """Count the string units from vss up to out_0v6."""
    units = [device for device in devices if re.fullmatch(r'RS\[\d+\]', device.name)]
    node, steps = 'vss', 0
    while node != 'out_0v6':
        step = [device for device in units if device.nets['M'] == node]
        if len(step) != 1:
            raise SystemExit(f'error: the string does not run from vss to out_0v6 at {node}')
        node, steps = step[0].nets['P'], steps + 1
    return steps


def main():
    _, devices = netlist.read('bandgap_core')

    # Read strip sizes and counts
    strings = {re.fullmatch(r'R1ATH(\d+)\[\d+\]', device.name)[1] for device in devices
               if re.fullmatch(r'R1ATH\d+\[\d+\]', device.name)}
    sizes = [
        ('DEGENERATION_W', one(devices, r'RD[A-Z]+\d\[\d+\]', 'W')),
        ('DEGENERATION_L', one(devices, r'RD[A-Z]+\d\[\d+\]', 'L')),
        ('REPLICA_L', one(devices, r'RCR\[\d+\]', 'L')),
        ('R1_HIGH_W', one(devices, r'R1[AB][TB]H\d+\[\d+\]', 'W')),
        ('R1_HIGH_L', one(devices, r'R1[AB][TB]H\d+\[\d+\]', 'L')),
        ('R1_HIGH_STRIPS', count(devices, r'R1ATH1\[\d+\]')),
        ('R1_HIGH_STRINGS', len(strings)),
        ('R1_GENERIC_W', one(devices, r'R1[AB][TB]G\[\d+\]', 'W')),
        ('R1_GENERIC_L', one(devices, r'R1[AB][TB]G\[\d+\]', 'L')),
        ('R1_GENERIC_STRIPS', count(devices, r'R1ATG\[\d+\]')),
        ('UNIT_W', one(devices, r'(R0F?|RT\d|RS)(\[\d+\])?', 'W')),
        ('UNIT_L', one(devices, r'(R0F?|RT\d|RS)(\[\d+\])?', 'L')),
        ('R0_STRIPS', count(devices, r'R0\[\d+\]')),
        ('R0F_STRIPS', count(devices, r'R0F\[\d+\]')),
        ('STRING_STRIPS', count(devices, r'RS\[\d+\]')),
        ('STRING_TAP', string_tap(devices)),
        ('Q1_UNITS', count(devices, r'Q1\[\d+\]')),
    ]
    lines = ['# core sizes, read from the core netlist by tools/layout_sizes.py']
    lines += [f'set {name} {value}' for name, value in sizes]

    # Take every MOS size, mirror devices first, and the strips of each degeneration
    mos = [device for device in devices if 'fet' in device.model]
    mos.sort(key=lambda device: not device.name.startswith('MM'))
    legs = Counter()
    for device in mos:
        name = re.sub(r'\[(\d+)\]', r'\1', device.name)
        lines.append(f'set mos({name}) {{{number(device.number("W"))} {number(device.number("L"))}}}')
        match = re.fullmatch(r'MM([A-Z]+)\[\d+\]', device.name)
        if match:
            legs[match[1].lower()] += 1
    lines.append('set mirror_legs {' + ' '.join(f'{leg} {count}' for leg, count in legs.items()) + '}')
    strips = Counter()
    for device in devices:
        match = re.fullmatch(r'(RD[A-Z]+)(\d)\[(\d+)\]', device.name)
        if match:
            strips[f'{match[1]}{match[3]}'] += 1
        elif re.fullmatch(r'(RDSE|RCR)\[\d+\]', device.name):
            strips[device.name.split('[')[0]] += 1
    lines += [f'set strips({name}) {count}' for name, count in strips.items()]

    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text('\n'.join(lines) + '\n')
    print(f'wrote {output}: {len(lines) - 1} sizes', flush=True)


if __name__ == '__main__':
    main()
