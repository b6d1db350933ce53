"""Schematic type-out and netlist tests."""

import shlex
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'tools'))
import typeout_schematics  # noqa: E402
from cells import CELLS  # noqa: E402

# pin order of each symbol as xschem netlists it
PIN_ORDER = {
    'res_high_po': ['M', 'P', 'B'],
    'res_generic_po': ['M', 'P'],
    'pnp_05v5': ['collector', 'base', 'emitter'],
    'cap_mim_m3_1': ['c0', 'c1'],
}
MOS_PINS = ['D', 'G', 'S', 'B']


def expected_model(symbol, parameters):
    return 'sky130_fd_pr__' + parameters.get('model', symbol)


def parse(path):
    # Join continuation lines before splitting, because xschem wraps long instance lines
    text = path.read_text().replace('\n+', ' ')
    header, devices = None, {}
    for line in text.splitlines():
        words = shlex.split(line)
        if not words:
            continue
        if words[0] == '.subckt':
            header = words[1:]
        elif words[0].startswith('X'):
            model = next(index for index, word in enumerate(words) if word.startswith('sky130_fd_pr__'))
            parameters = dict(word.split('=', 1) for word in words[model + 1:])
            assert words[0] not in devices, f'{words[0]} netlisted twice'
            devices[words[0]] = (words[1:model], words[model], parameters)
    return header, devices


@pytest.fixture(scope='module')
def netlists(tmp_path_factory):
    outdir = tmp_path_factory.mktemp('xschem')
    result = subprocess.run([sys.executable, str(ROOT / 'tools/typeout_schematics.py'), '--netlist', str(outdir)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    return {cell: parse(outdir / f'{cell}.spice') for cell in CELLS}


@pytest.mark.parametrize('cell', CELLS)
def test_ports(netlists, cell):
    header, _ = netlists[cell]
    ports, _ = CELLS[cell]
    assert header == [cell] + ports
    print(f'{cell}: {len(ports)} ports in table order')


@pytest.mark.parametrize('cell', CELLS)
def test_devices(netlists, cell):
    _, devices = netlists[cell]
    _, table = CELLS[cell]
    assert sorted(devices) == sorted(f'X{name}' for name, *_ in table)

    # Check model, nets in pin order and sizes
    for name, symbol, pins, parameters, _ in table:
        nets, model, values = devices[f'X{name}']
        order = MOS_PINS if 'fet' in symbol else PIN_ORDER[symbol]
        assert model == expected_model(symbol, parameters), name
        assert nets == [pins[pin] for pin in order], name
        for key, value in parameters.items():
            if key == 'model':
                continue
            # every format writes the multiplier as m, and some write w and l in lower case
            key = 'm' if key == 'mult' else key
            netlisted = values[key] if key in values else values[key.lower()]
            assert float(netlisted) == pytest.approx(value), f'{name} {key}'
    print(f'{cell}: {len(table)} devices match the table')


@pytest.mark.parametrize('cell', CELLS)
def test_schematic_current(cell):
    path = ROOT / 'xschem' / f'{cell}.sch'
    assert path.read_text() == typeout_schematics.schematic(cell), \
        f'{path.name} is stale, run python3 tools/typeout_schematics.py'
    print(f'{path.name} matches the tables')
