#!/usr/bin/env python3
"""pnp units per emitter net, drawn against schematic"""

import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import NetlistError, read_cells  # noqa: E402


def units(path):
    """Return {(model, collector, base, emitter): count} over every pnp instance in a netlist."""
    try:
        cells = read_cells(path)
    except (NetlistError, FileNotFoundError) as error:
        raise SystemExit(f'error: {error}') from None
    counts = Counter()
    for cell in cells.values():
        for device in cell.devices:
            if device.model.lower().startswith('pnp'):
                nets = device.nets
                counts[(f'sky130_fd_pr__{device.model.lower()}', nets['collector'], nets['base'],
                        nets['emitter'])] += 1
    if not counts:
        raise SystemExit(f'error: no pnp instance in {path}')
    return counts


def main():
    if len(sys.argv) != 3:
        raise SystemExit('usage: pnp_count.py EXTRACTED SCHEMATIC')
    drawn, schematic = (units(path) for path in sys.argv[1:])

    # Set the dummies apart, every terminal on one net
    dummies = {key: count for key, count in drawn.items() if len(set(key[1:])) == 1}
    for key, count in dummies.items():
        print(f'pnp dummies {key[0]} on {key[1]}: {count}')

    # Compare every other terminal pattern
    differences = 0
    for key in sorted((set(drawn) - set(dummies)) | set(schematic)):
        model, collector, base, emitter = key
        same = drawn.get(key, 0) == schematic.get(key, 0)
        print(f'pnp {"units" if same else "units differ"} {model} c={collector} b={base} e={emitter}: '
              f'{drawn.get(key, 0)} drawn, {schematic.get(key, 0)} in the schematic')
        differences += not same
    if differences:
        raise SystemExit('error: the drawn pnp units differ from the schematic')
    print(f'pnp count: {sum(schematic.values())} units match')

if __name__ == '__main__':
    main()
