"""pnp count after extraction"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests/cases/pnp'
SCRIPT = ROOT / 'tools/pnp_count.py'


def count(drawn, schematic=CASES / 'schematic.spice'):
    return subprocess.run([sys.executable, str(SCRIPT), str(drawn), str(schematic)],
                          capture_output=True, text=True, timeout=60)


def test_matching_array():
    result = count(CASES / 'drawn.spice')
    assert result.returncode == 0, result.stderr
    assert 'pnp count: 6 units match' in result.stdout
    assert 'on vss: 3' in result.stdout
    print('two Q1 and four Q2 units match, three dummies set apart')


@pytest.mark.parametrize('case', ['drawn_extra_q2', 'drawn_q1_on_s5'])
def test_wrong_units_fail(case):
    result = count(CASES / f'{case}.spice')
    assert result.returncode != 0
    assert 'differ' in result.stderr
    print(f'{case}: fails')


def test_missing_input_fails(tmp_path):
    assert count(CASES / 'no_pnp.spice').returncode != 0
    assert count(tmp_path / 'absent.spice').returncode != 0
    print('no pnp and a missing netlist both fail')


def test_planted_dummy_on_s5(tmp_path):
    """The corner dummy joined to s5 passes signoff's LVS, so the count must catch it."""
    for tool in ('magic', 'xschem', 'signoff', 'patch', 'make'):
        assert shutil.which(tool), f'{tool} is missing'
    copy = tmp_path / 'tree'
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns('build', '.git', '__pycache__'))
    patched = subprocess.run(['patch', '-p1', '-i', str(ROOT / 'tests/faults/dummy_pnp_on_s5.patch')],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    print('applied dummy_pnp_on_s5.patch to a copy; drawing and extracting it')
    built = subprocess.run(['make', 'build/extracted/bandgap_core.spice'], cwd=copy,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    output = built.stdout + built.stderr
    assert built.returncode != 0, output[-2000:]
    assert '129 drawn, 128 in the schematic' in output, output[-2000:]
    print('the count fails on 129 drawn Q2 units against 128')
