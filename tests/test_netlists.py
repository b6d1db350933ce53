"""Schematic netlist tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'tools'))
import netlist  # noqa: E402

PORTS = {
    'bandgap_core': 'vdd vss gate tap_a tap_b bias sense s0 s1 s2 s3 s4 s5 out_1v0 out_0v6',
    'bandgap_amp': 'vdd vss inp inn out bias',
    'bandgap_startup': 'vdd vss gate sense tap_a',
    'bandgap_trim': 'vss s0 s1 s2 s3 s4 s5 trim0 trim1 trim2 trim3 trim4',
    'bandgap_range': 'vdd vss range in_1v0 in_0v6 vref',
}
DEVICES = {'bandgap_core': 572, 'bandgap_amp': 64, 'bandgap_startup': 25, 'bandgap_trim': 5, 'bandgap_range': 6}


@pytest.fixture(scope='module')
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp('xschem')
    (Path.home() / '.xschem').mkdir(parents=True, exist_ok=True)
    for cell in netlist.CELLS:
        command = ['xschem', '-n', '-s', '-q', '-x', '-r', '--rcfile', str(ROOT / 'xschem/xschemrc'),
                   '--tcl', 'set top_is_subckt 1; set undo_type memory',
                   '-o', str(folder), '-N', f'{cell}.spice', str(ROOT / f'xschem/{cell}.sch')]
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        text = (folder / f'{cell}.spice').read_text()
        assert 'IS MISSING' not in text, f'{cell}: a symbol is missing'

        # A global vdd or vss would join the cell's supply to every node of that name in a bench
        assert '.GLOBAL' not in text.upper(), f'{cell}: a supply symbol made a global net'
        print(f'netlisted {cell}', flush=True)
    return {cell: netlist.read(cell, folder) for cell in netlist.CELLS}


@pytest.mark.parametrize('cell', netlist.CELLS)
def test_ports(netlists, cell):
    ports, _ = netlists[cell]
    assert ports == PORTS[cell].split()
    print(f'{cell}: {len(ports)} ports in order')


@pytest.mark.parametrize('cell', netlist.CELLS)
def test_units(netlists, cell):
    _, devices = netlists[cell]
    names = [device.name for device in devices]
    assert len(names) == len(set(names)), f'{cell}: a name is netlisted twice'
    assert len(devices) == DEVICES[cell]

    # Check that every unit is its own instance and every MOS has junction areas
    for device in devices:
        for key in ('m', 'mult', 'MF'):
            if key in device.parameters:
                assert device.number(key) == 1, f'{device.name} {key}'
        if 'fet' in device.model:
            assert all(key in device.parameters for key in ('ad', 'as', 'pd', 'ps')), device.name
    print(f'{cell}: {len(devices)} devices, each its own instance')
