#!/usr/bin/env python3
"""Leaf cell schematic type-out"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'tools'))
from cells import CELLS  # noqa: E402

SCHEMATICS = ROOT / 'xschem'
PDK_ROOT = os.environ.get('PDK_ROOT', '/opt/pdk')
KIT = Path(PDK_ROOT) / 'sky130A/libs.tech/xschem'
HEADER = 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}'
COLUMNS = 4
PITCH_X = 700
PITCH_Y = 300
STUB = 20

# label rotation and flip by stub direction
LABEL_ORIENTATION = {(-1, 0): '0 0', (1, 0): '0 1', (0, -1): '1 0', (0, 1): '3 0'}


def symbol_file(symbol):
    if symbol.endswith('.sym'):
        return symbol, SCHEMATICS / symbol
    reference = f'sky130_fd_pr/{symbol}.sym'
    return reference, KIT / reference


def read_symbol(path):
    text = path.read_text()

    # Read pin centres
    pins = {}
    for match in re.finditer(r'^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)', text, re.M):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)

    # Read template, one quoting level removed
    template = re.search(r'template="(.*?)(?<!\\)"', text, re.S)[1].replace('\\\\"', '"')
    return pins, dict(re.findall(r'(\w+)=("[^"]*"|\S+)', template))


def number(value):
    if isinstance(value, (int, float)) and float(value).is_integer():
        return str(int(value))
    return str(value)


def escape(text):
    return re.sub(r'([{}\\])', r'\\\1', text)


def schematic(cell):
    ports, devices = CELLS[cell]
    texts = ['T {Typed out by tools/typeout_schematics.py from tools/cells.py. '
             'Edit the tables there and type out again.} -400 -200 0 0 0.4 0.4 {}']
    wires = []

    # Place ports in table order, which xschem keeps on the .subckt line
    instances = [f'C {{iopin.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}'
                 for index, port in enumerate(ports)]

    # Place devices on a grid
    for index, (name, symbol, nets, parameters, reason) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        reference, path = symbol_file(symbol)
        pins, attributes = read_symbol(path)
        attributes['name'] = name
        attributes.update((key, number(value)) for key, value in parameters.items())
        body = '\n'.join(f'{key}={value}' for key, value in attributes.items())
        instances.append(f'C {{{reference}}} {x} {y} 0 0 {{{body}}}')

        # Stub every pin out to a net label
        for pin, net in nets.items():
            px, py = pins[pin]
            if abs(px) >= abs(py):
                direction = (1 if px > 0 else -1, 0)
            else:
                direction = (0, 1 if py > 0 else -1)
            start = (x + px, y + py)
            end = (start[0] + STUB * direction[0], start[1] + STUB * direction[1])
            ends = ' '.join(number(value) for value in min(start, end) + max(start, end))
            wires.append(f'N {ends} {{lab={net}}}')
            instances.append(f'C {{lab_pin.sym}} {number(end[0])} {number(end[1])} '
                             f'{LABEL_ORIENTATION[direction]} '
                             f'{{name=l{len(wires)} sig_type=std_logic lab={net}}}')

        # Add the reason beside the device
        text = escape('\n'.join(textwrap.wrap(reason, 40)))
        texts.append(f'T {{{text}}} {x + 170} {y - 40} 0 0 0.2 0.2 {{layer=8}}')

    # Keep the object order of an xschem save, so saving from the editor changes nothing
    return '\n'.join([HEADER] + texts + wires + instances) + '\n'


def type_out():
    for cell, (ports, devices) in CELLS.items():
        path = SCHEMATICS / f'{cell}.sch'
        path.write_text(schematic(cell))
        print(f'typed out {path.relative_to(ROOT)}: {len(ports)} ports, {len(devices)} devices', flush=True)


def netlist(outdir):
    if not shutil.which('xschem'):
        print('error: xschem is not on PATH', file=sys.stderr)
        return 1
    outdir.mkdir(parents=True, exist_ok=True)

    # Create ~/.xschem first, because without it some runs exit 1 and write no netlist
    (Path.home() / '.xschem').mkdir(parents=True, exist_ok=True)

    failures = 0
    for cell in CELLS:
        target = outdir / f'{cell}.spice'
        target.unlink(missing_ok=True)

        # Keep undo in memory, because runs started together can fail with undo on disk
        command = ['xschem', '-n', '-s', '-q', '-x', '-r',
                   '--rcfile', str(SCHEMATICS / 'xschemrc'),
                   '--tcl', 'set top_is_subckt 1; set undo_type memory',
                   '-o', str(outdir.resolve()), '-N', target.name,
                   str(SCHEMATICS / f'{cell}.sch')]
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                env=dict(os.environ, PDK_ROOT=PDK_ROOT), timeout=120)

        # Check the netlist itself, because xschem exits 0 even when a symbol is missing
        text = target.read_text() if target.exists() else ''
        if result.returncode != 0:
            problem = f'xschem exited {result.returncode}'
        elif not re.search(rf'^\.subckt {cell} ', text, re.M):
            problem = f'no .subckt {cell} line in {target}'
        elif 'IS MISSING' in text:
            problem = 'a symbol was not found'
        else:
            print(f'netlisted {cell} to {target}', flush=True)
            continue

        # Report and drop a bad netlist
        failures += 1
        target.unlink(missing_ok=True)
        print(f'error: netlisting {cell} failed, {problem}', file=sys.stderr)
        print(textwrap.indent((result.stdout + result.stderr).strip()[-2000:], '    '), file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--netlist', metavar='OUTDIR', type=Path,
                        help='netlist the schematics with xschem into OUTDIR instead of typing them out')
    arguments = parser.parse_args()
    if arguments.netlist:
        return netlist(arguments.netlist)
    type_out()
    return 0


if __name__ == '__main__':
    sys.exit(main())
