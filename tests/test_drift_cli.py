"""Drift command line"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_drift(path):
    result = subprocess.run([sys.executable, "-m", "bandgap.drift", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(f"{Path(path).name}: exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result


def test_known_answer():
    # Compute the expected TC for VREF = 1 + a * (T - 41)^2 with a < 0
    a = -2e-6
    v_max = 1.0 + a * 1.0**2
    v_min = 1.0 + a * 84.0**2
    v_ref = 1.0 + a * (0.6 * 16.0**2 + 0.4 * 11.0**2)
    expected = (v_max - v_min) / (v_ref * 165.0) * 1e6

    result = run_drift(CASES / "parabola_offset.txt")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert float(lines[0].split(" = ")[1]) == pytest.approx(expected, abs=5e-4)
    assert lines[1] == f"vref_min_v = {v_min:.6f} at 125 C"
    assert lines[2] == f"vref_max_v = {v_max:.6f} at 40 C"


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", r"garbled\.txt:23: .*timestep too small"),
    ("no_such_file.txt", r"no_such_file\.txt: cannot read sweep"),
    ("gap_10.txt", r"gap_10\.txt: step of 10 °C between 60 and 70 °C"),
    ("repeated.txt", r"repeated\.txt: voltage .* repeated at 65 and 70 °C"),
    ("stops_at_120.txt", r"stops_at_120\.txt: sweep ends at 120 °C"),
])
def test_refused_sweep(name, message):
    result = run_drift(CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(message, result.stderr)
