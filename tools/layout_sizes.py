#!/usr/bin/env python3
"""Core sizes for the layout script"""

import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cells  # noqa: E402

CONSTANTS = ['DEGENERATION_W', 'DEGENERATION_L', 'REPLICA_L', 'R1_HIGH_W', 'R1_HIGH_L', 'R1_HIGH_STRIPS', 'R1_HIGH_STRINGS',
             'R1_GENERIC_W', 'R1_GENERIC_L', 'R1_GENERIC_STRIPS', 'UNIT_W', 'UNIT_L', 'R0_STRIPS',
             'STRING_STRIPS', 'STRING_TAP']


def main():
    lines = ['# core sizes, typed out of tools/cells.py by tools/layout_sizes.py']
    lines += [f'set {name} {getattr(cells, name)}' for name in CONSTANTS]

    # Take every MOS size and every strip count from the device table
    strips = Counter()
    legs = Counter()
    for name, symbol, pins, parameters, reason in cells.core:
        if 'fet' in symbol:
            lines.append(f'set mos({name}) {{{parameters["W"]} {parameters["L"]}}}')
            match = re.fullmatch(r'MM([A-Z]+)\d+', name)
            if match:
                legs[match[1].lower()] += 1
        elif name.startswith(('RD', 'RCR')):
            strips[name.split('_')[0]] += 1
    lines.append('set mirror_legs {' + ' '.join(f'{leg} {count}' for leg, count in legs.items()) + '}')
    lines += [f'set strips({name}) {count}' for name, count in strips.items()]

    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text('\n'.join(lines) + '\n')
    print(f'wrote {output}: {len(lines) - 1} sizes', flush=True)


if __name__ == '__main__':
    main()
