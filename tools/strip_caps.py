#!/usr/bin/env python3
"""Generic poly strip capacitance for the extracted core"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

# area capacitance of the kit's p2ps model at the nominal corner, fF/um2
P2PS_FF_UM2 = 0.106
TAPS = ['tap_a', 'tap_b']



def estimate_ff():
    """Return the schematic's former estimate at each tap: half the generic strips of both
    halves that meet there, plus 40 fF of wire."""
    _, devices = netlist.read('bandgap_core')
    half = [device for device in devices if re.fullmatch(r'R1ATG\[\d+\]', device.name)]
    return 2 * sum(P2PS_FF_UM2 * device.number('W') * device.number('L') for device in half) / 2 + 40


def value(text):
    scale = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}
    match = re.fullmatch(r'([-+0-9.eE]+)([fpnum]?)', text)
    return float(match[1]) * scale.get(match[2], 1.0)


def parameters(fields):
    return {key.lower(): val for key, val in (field.split('=', 1) for field in fields if '=' in field)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('extracted', type=Path, help="Magic's extracted netlist")
    parser.add_argument('output', type=Path, help='netlist with the strip capacitance added')
    arguments = parser.parse_args()

    lines = arguments.extracted.read_text().splitlines()
    magic_ff = defaultdict(float)
    strips = []
    uses = defaultdict(int)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in 'Cc' and len(fields) >= 4:
            for node in fields[1:3]:
                magic_ff[node] += value(fields[3]) * 1e15
        elif fields[0][0] in 'Xx':
            for node in fields[1:-1]:
                if '=' not in node:
                    uses[node] += 1
            if 'sky130_fd_pr__res_generic_po' in fields and fields[1] != fields[2]:
                size = parameters(fields)
                strips.append((fields[1], fields[2], float(size['w']), float(size['l'])))

    if not strips:
        print(f'error: no res_generic_po strip in {arguments.extracted}', file=sys.stderr)
        return 1

    # A node between two strips of a series string is used by those two alone
    inner = {node for strip in strips for node in strip[:2] if uses[node] == 2}

    # Check on the inner strip ends that Magic gave the strip bodies nothing
    end_ff = max(magic_ff[node] for node in inner)
    body_ff = min(P2PS_FF_UM2 * width * length for plus, minus, width, length in strips)
    print(f'{len(strips)} generic strips; Magic puts at most {end_ff:.1f} fF on an inner strip end, '
          f'and a strip body is {body_ff:.1f} fF', flush=True)
    if end_ff > 0.5 * body_ff:
        print('error: Magic seems to count the generic strip bodies already', file=sys.stderr)
        return 1

    # Add half of each strip's p2ps capacitance at each end
    added = []
    strip_ff = defaultdict(float)
    for index, (plus, minus, width, length) in enumerate(strips):
        for end, node in (('p', plus), ('m', minus)):
            added.append(f'Xstrip{index}{end} {node} vss sky130_fd_pr__model__parasitic__cap_p2ps '
                         f'w={width:g} l={length / 2:g}')
            strip_ff[node] += P2PS_FF_UM2 * width * length / 2
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith('.ends')]
    lines[ends[-1]:ends[-1]] = ['* p2ps capacitance of the generic poly strips, half at each end'] + added
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text('\n'.join(lines) + '\n')
    print(f'wrote {arguments.output}: {len(added)} p2ps loads, '
          f'{sum(strip_ff.values()) / 1000:.1f} pF in all', flush=True)

    # Report the taps at the nominal corner, with the strips of the two halves that meet there
    estimate = estimate_ff()
    print(f'{"net":8} {"Magic":>9} {"strips":>9} {"total":>9} {"halves":>9} {"estimate":>9}   fF, nominal corner')
    for tap in TAPS:
        total = magic_ff[tap] + strip_ff[tap]
        print(f'{tap:8} {magic_ff[tap]:9.1f} {strip_ff[tap]:9.1f} {total:9.1f} '
              f'{halves_ff(tap, strips, inner):9.1f} {estimate:9.1f}')
    return 0


def halves_ff(tap, strips, inner):
    """Total p2ps capacitance of the generic strings that end on tap"""
    seen = set()
    nodes = [tap]
    while nodes:
        node = nodes.pop()
        for index, (plus, minus, width, length) in enumerate(strips):
            if index not in seen and node in (plus, minus):
                seen.add(index)
                other = minus if node == plus else plus
                if other in inner:
                    nodes.append(other)
    return sum(P2PS_FF_UM2 * strips[index][2] * strips[index][3] for index in seen)


if __name__ == '__main__':
    sys.exit(main())
