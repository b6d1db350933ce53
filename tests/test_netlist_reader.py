"""Netlist reader on multi-cell and extracted netlists."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests/cases'
sys.path.insert(0, str(ROOT / 'tools'))
import netlist  # noqa: E402


def test_two_cells_with_positional_nodes():
    print('reading an extracted core and a schematic trim cell from one file')
    cells = netlist.read_cells(CASES / 'netlist_two_cells.spice')
    assert sorted(cells) == ['bandgap_core', 'bandgap_trim']
    core = cells['bandgap_core']
    assert core.ports == ['vdd', 'vss', 'a', 's5']
    assert [device.name for device in core.devices] == ['0', '1', '2', '3', '4']
    assert core.capacitors == [('Cw0', 'a', 's5', pytest.approx(3.95025e-15))]

    # Fixed-width strips take their width from the model name, lengths keep their scale
    strip, _, _, generic, mos = core.devices
    assert strip.model == 'res_high_po_5p73'
    assert strip.nets == {'M': 'net_1_2_3', 'P': 'a', 'B': 'vss'}
    assert (strip.width, strip.length) == (5.73, 88.04)
    assert (generic.width, generic.length) == (1.46, 1050.6)
    assert mos.nets['G'] == 'vdd' and mos.number('W') == 20
    assert core.devices[1].nets['emitter'] == 'a'


def test_continued_line_and_quoted_parameters_round_trip():
    print('writing back a MOS with quoted expressions')
    trim = netlist.read_cells(CASES / 'netlist_two_cells.spice')['bandgap_trim']
    (switch,) = trim.devices
    assert switch.value('ad') == 'int((nf+1)/2) * W/nf * 0.29'
    line = switch.line(name='trim_M0', nodes=['x', 'y', 'z', 'vss'])
    assert line.startswith('Xtrim_M0 x y z vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ')
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in line


def test_unknown_element_stops_the_reader():
    print('reading a cell with a plain resistor')
    with pytest.raises(netlist.NetlistError, match="cannot read 'R1 a vss 1k' in bandgap_core"):
        netlist.read_cells(CASES / 'netlist_garbled.spice')


@pytest.mark.parametrize('text, value', [('1.0506k', 1050.6), ('20u', 20e-6), ('3meg', 3e6), ('4.7e-15', 4.7e-15),
                                         ("'2'", 2.0)])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


def test_expression_is_no_number():
    with pytest.raises(netlist.NetlistError, match='not a number'):
        netlist.spice_number('W/nf')
